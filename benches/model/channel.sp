sutter-charge model: transistor reference pulse of both ranges
* ---------------------------------------------------------------------------
* channel.sp   whole channel, 4 fC high range and 16 fC low range
* ---------------------------------------------------------------------------

VDD   VDD 0 dc {vdd} pwl(0 0 100u {vdd})

* 1 ns edges and 8 ns flat, 3.5 ms after power-up, as in the gain testbench
XFEH  VDD INH RNGH IREFH OUTH bench_frontend_ramp level=0 ileak=1n
XCHH  VDD 0 INH RNGH IREFH OUTH sutter_channel
IPH   INH 0 dc 0 pwl(0 0 3.499m 0 3.5m 0 3.500001m 0.4444u 3.500009m 0.4444u 3.50001m 0)

XFEL  VDD INL RNGL IREFL OUTL bench_frontend_ramp level=1 ileak=1n
XCHL  VDD 0 INL RNGL IREFL OUTL sutter_channel
IPL   INL 0 dc 0 pwl(0 0 3.499m 0 3.5m 0 3.500001m 1.7778u 3.500009m 1.7778u 3.50001m 0)

* The default tolerance moves OUT by about 0.1 mV on its 0.9 V baseline,
* which is 0.7% of a 4 fC pulse and more of a small one.
.options reltol=1e-5

.control
set num_threads=1
set filetype=ascii
save v(outh) v(outl) v(inh) v(xchh.int) v(xchh.g) v(xchl.int)
tran 2n 3.52m 0 2u uic

* operating point just before the pulses
meas tran out_base avg v(outh) from=3.49m to=3.5m
meas tran int_base avg v(xchh.int) from=3.49m to=3.5m
meas tran g_base avg v(xchh.g) from=3.49m to=3.5m
meas tran in_base avg v(inh) from=3.49m to=3.5m
meas tran out_early avg v(outh) from=3.45m to=3.46m
meas tran lo_base avg v(outl) from=3.49m to=3.5m
meas tran lo_early avg v(outl) from=3.45m to=3.46m
meas tran int_lo_base avg v(xchl.int) from=3.49m to=3.5m

* peaks
meas tran out_peak min v(outh) from=3.5m to=3.51m
meas tran int_peak min v(xchh.int) from=3.5m to=3.51m
meas tran lo_peak min v(outl) from=3.5m to=3.51m
let drift_mv = 1000 * max(abs(out_base - out_early), abs(lo_base - lo_early))
print drift_mv

* 10 to 90% of the fall at INT
let int_10 = int_base - 0.1 * (int_base - int_peak)
let int_90 = int_base - 0.9 * (int_base - int_peak)
meas tran t_int_10 when v(xchh.int)=$&int_10 fall=1 from=3.5m
meas tran t_int_90 when v(xchh.int)=$&int_90 fall=1 from=3.5m
let transfer_int_ns = 1e9 * (t_int_90 - t_int_10)
let gain_hi_mv_fc = 1000 * (out_base - out_peak) / 4
let gain_lo_mv_fc = 1000 * (lo_base - lo_peak) / 16
print out_base int_base g_base in_base int_lo_base
print gain_hi_mv_fc gain_lo_mv_fc transfer_int_ns
write channel.raw v(outh) v(outl) v(xchh.int)
.endc
.end
