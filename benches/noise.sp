sutter-charge noise: ENC of the high range from .noise
* ---------------------------------------------------------------------------
* noise.sp   output noise and transfer of the high range
* ---------------------------------------------------------------------------
.include ../blocks/sutter_channel.sp
.include frontend.sp

VDD   VDD 0 dc {vdd} pwl(0 0 100u {vdd})
XFE   VDD IN RANGE IREF OUT bench_frontend_ramp level=0 ileak=1n
XCH   VDD 0 IN RANGE IREF OUT sutter_channel

* signal input for .ac and .noise, 1 A drawn out of IN
IIN   IN 0 dc 0 ac 1

* Shot noise of the 1 nA leakage: an ngspice current source is silent, so
* a resistor of 2kT/(qI) at 27 C, AC-coupled so that it draws no DC, adds
* the same 2qI density. It is set only for .noise, because the coupling
* capacitor would otherwise charge through it for seconds of the transient.
RSHOT IN SHOT 1e15
CSHOT SHOT 0 1u

.options sparse
.control
set num_threads=1
set filetype=ascii
save v(out)

* settled reference for the operating point
tran 1u 4m 0 5u uic
meas tran out_settled avg v(out) from=3.9m to=4m
op
let settle_error_mv = 1000 * abs(op1.v(out) - tran1.out_settled)
print settle_error_mv

* transfer and noise only from a true operating point
if settle_error_mv < 5
  let shot_ohm = 2 * 1.380649e-23 * 300.15 / (1.602176634e-19 * 1e-9)
  alter rshot = $&shot_ohm
  ac dec 20 100 1g
  write ac.raw v(out)
  save all
  noise v(out) IIN dec 20 100 1g 1
  setplot noise1
  write noise.raw
end
.endc
.end
