sutter-charge baseline: OUT after power-up, checked against the operating point
* ---------------------------------------------------------------------------
* baseline.sp   output baseline after a supply ramp
* ---------------------------------------------------------------------------
.include ../blocks/sutter_channel.sp
.include frontend.sp

VDD   VDD 0 dc {vdd} pwl(0 0 100u {vdd})
XFE   VDD IN RANGE IREF OUT bench_frontend_ramp level=0 ileak=1n
XCH   VDD 0 IN RANGE IREF OUT sutter_channel

.control
set num_threads=1
save v(out)

* operating point at full supply, the reference for the settled check
op

* 2 ms from power-up, longer only if OUT is still moving
tran 1u 2m 0 5u uic
let out_op = op1.v(out)
let out_end = v(out)[length(v(out)) - 1]
meas tran out_late avg v(out) from=1.9m to=2m
if abs(out_end - out_op) > 5m or abs(out_end - out_late) > 0.5m
  tran 2u 25m 0 20u uic
  let out_op = op1.v(out)
  let out_end = v(out)[length(v(out)) - 1]
  meas tran out_late avg v(out) from=24m to=25m
end

* no figure unless OUT has settled onto the operating point
let settle_error_mv = 1000 * abs(out_end - out_op)
let drift_mv = 1000 * abs(out_end - out_late)
print settle_error_mv drift_mv
if settle_error_mv < 5 and drift_mv < 0.5
  let vout_mv = 1000 * out_end
  print vout_mv
end
.endc
.end
