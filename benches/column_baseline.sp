sutter-charge column baseline: SOUT after power-up, checked against the operating point
* ---------------------------------------------------------------------------
* column_baseline.sp   untrimmed SOUT baseline after a supply ramp
* ---------------------------------------------------------------------------
.include ../blocks/sutter_channel.sp
.include ../blocks/sutter_column.sp
.include frontend.sp

VDD   VDD 0 dc {vdd} pwl(0 0 100u {vdd})
VDVDD DVDD 0 dc {dvdd} pwl(0 0 100u {dvdd})
XCODE DVDD C5 C4 C3 C2 C1 C0 bench_code code=32
XFE   VDD IN RANGE IREF SOUT bench_frontend_ramp level=0 ileak=1n
XCO   VDD 0 DVDD IN RANGE IREF C5 C4 C3 C2 C1 C0 OUT SOUT sutter_column

.control
set num_threads=1
save v(sout) v(out)

* operating point at full supply, the reference for the settled check
op

* 2 ms from power-up, longer only if SOUT is still moving
tran 1u 2m 0 5u uic
let sout_op = op1.v(sout)
let sout_end = v(sout)[length(v(sout)) - 1]
meas tran sout_late avg v(sout) from=1.9m to=2m
if abs(sout_end - sout_op) > 5m or abs(sout_end - sout_late) > 0.5m
  tran 2u 25m 0 20u uic
  let sout_op = op1.v(sout)
  let sout_end = v(sout)[length(v(sout)) - 1]
  meas tran sout_late avg v(sout) from=24m to=25m
end

* no figure unless SOUT has settled onto the operating point
let settle_error_mv = 1000 * abs(sout_end - sout_op)
let drift_mv = 1000 * abs(sout_end - sout_late)
print settle_error_mv drift_mv
if settle_error_mv < 5 and drift_mv < 0.5
  let sout_mv = 1000 * sout_end
  let out_mv = 1000 * v(out)[length(v(out)) - 1]
  print sout_mv out_mv
end
.endc
.end
