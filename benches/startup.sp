sutter-charge startup: settling after power-up, reference on time and late
* ---------------------------------------------------------------------------
* startup.sp   power-up with a joint and with a late reference
* ---------------------------------------------------------------------------
.include ../blocks/sutter_channel.sp
.include frontend.sp

VDD   VDD 0 dc {vdd} pwl(0 0 100u {vdd})
XFEJ  VDD INJ RNGJ IREFJ OUTJ bench_frontend_ramp level=0 ileak=1n tref=0
XCHJ  VDD 0 INJ RNGJ IREFJ OUTJ sutter_channel
XFEL  VDD INL RNGL IREFL OUTL bench_frontend_ramp level=0 ileak=1n tref=1m
XCHL  VDD 0 INL RNGL IREFL OUTL sutter_channel

.control
set num_threads=1
set filetype=ascii
save v(outj) v(outl) v(xchj.clamp) v(xchl.clamp)

* operating point at full supply, the target of both transients
op
write startup_op.raw v(outj) v(outl)

* Fine steps over both releases, so that a relaxation of CLAMP shows. The
* 10 us step of the long run hides it.
tran 0.1u 1.6m 0 0.1u uic
write startup_release.raw v(outj) v(outl) v(xchj.clamp) v(xchl.clamp)

tran 1u 40m 0 10u uic
write startup.raw v(outj) v(outl) v(xchj.clamp) v(xchl.clamp)
.endc
.end
