sutter-charge column noise: ENC at SOUT from .noise
* ---------------------------------------------------------------------------
* column_noise.sp   output noise and transfer at SOUT, three trim codes
* ---------------------------------------------------------------------------
.include ../blocks/sutter_channel.sp
.include ../blocks/sutter_column.sp
.include frontend.sp

.param trim_code = 32

VDD   VDD 0 dc {vdd} pwl(0 0 100u {vdd})
VDVDD DVDD 0 dc {dvdd} pwl(0 0 100u {dvdd})
XCODE DVDD C5 C4 C3 C2 C1 C0 bench_code code={trim_code}
XFE   VDD IN RANGE IREF SOUT bench_frontend_ramp level=0 ileak=1n
XCO   VDD 0 DVDD IN RANGE IREF C5 C4 C3 C2 C1 C0 OUT SOUT sutter_column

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

* transfer and noise only from a true operating point, at mid-scale and at
* both ends of the trim. A reset drops the shot resistor's value, so it is
* set again each time.
if settle_error_mv < 5
  let shot_ohm = 2 * 1.380649e-23 * 300.15 / (1.602176634e-19 * 1e-9)
  set shot = "$&shot_ohm"
  foreach code 0 32 63
    alterparam trim_code = $code
    reset
    alter rshot = $shot
    ac dec 20 100 1g
    write ac_{$code}.raw v(sout)
    save all
    noise v(sout) IIN dec 20 100 1g 1
    setplot previous
    write noise_{$code}.raw
    save v(sout)
  end
end
.endc
.end
