sutter-charge model: SOUT's baseline at trim codes 0, 32 and 63
* ---------------------------------------------------------------------------
* trim.sp   column's SOUT against the trim code
* ---------------------------------------------------------------------------

.param trim_code = 32

VDD   VDD   0 dc {vdd} pwl(0 0 100u {vdd})
VDVDD DVDD  0 dc {dvdd} pwl(0 0 100u {dvdd})
XFE   VDD IN RANGE IREF SOUT bench_frontend_ramp level=0 ileak=1n
XCODE DVDD C5 C4 C3 C2 C1 C0 bench_code code={trim_code}
XCO   VDD 0 DVDD IN RANGE IREF C5 C4 C3 C2 C1 C0 OUT SOUT sutter_column

.control
set num_threads=1
save v(sout)

* settled transient at code 32, against its operating point
tran 1u 2m 0 5u uic
meas tran sout_late avg v(sout) from=1.9m to=2m
op
let settle_error_mv = 1000 * abs(op1.v(sout) - tran1.sout_late)
let sout_code32 = v(sout)
print settle_error_mv sout_code32

* each end from its own operating point
alterparam trim_code = 0
reset
op
let sout_code0 = v(sout)
print sout_code0

alterparam trim_code = 63
reset
op
let sout_code63 = v(sout)
print sout_code63

* Code 32 once more after the resets. Its level must come back, because a
* reset that drew the mismatch afresh would leave the three codes on
* different samples.
alterparam trim_code = 32
reset
op
let sout_code32_again = v(sout)
print sout_code32_again
.endc
.end
