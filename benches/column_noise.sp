sutter-charge column noise: ENC at SOUT from .noise
* ---------------------------------------------------------------------------
* column_noise.sp   output noise and transfer at SOUT, high range
* ---------------------------------------------------------------------------
.include ../blocks/sutter_channel.sp
.include ../blocks/sutter_column.sp
.include frontend.sp

VDD   VDD 0 dc {vdd} pwl(0 0 100u {vdd})
XFE   VDD IN RANGE IREF SOUT bench_frontend_ramp level=0 ileak=1n
XCO   VDD 0 IN RANGE IREF OUT SOUT sutter_column

* signal input for .ac and .noise, 1 A drawn out of IN
IIN   IN 0 dc 0 ac 1

* shot noise of the 1 nA leakage, set for .noise only (see noise.sp)
RSHOT IN SHOT 1e15
CSHOT SHOT 0 1u

.options sparse
.control
set num_threads=1
set filetype=ascii
save v(sout)

* settled reference for the operating point
tran 1u 4m 0 5u uic
meas tran sout_settled avg v(sout) from=3.9m to=4m
op
let settle_error_mv = 1000 * abs(op1.v(sout) - tran1.sout_settled)
print settle_error_mv

* transfer and noise only from a true operating point
if settle_error_mv < 5
  let shot_ohm = 2 * 1.380649e-23 * 300.15 / (1.602176634e-19 * 1e-9)
  alter rshot = $&shot_ohm
  ac dec 20 100 1g
  write ac.raw v(sout)
  save all
  noise v(sout) IIN dec 20 100 1g 1
  setplot noise1
  write noise.raw
end
.endc
.end
