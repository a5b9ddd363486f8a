sutter-charge leakage: baseline shift from 0 to 1 nA of detector leakage
* ---------------------------------------------------------------------------
* leakage.sp   output baseline with and without detector leakage
* ---------------------------------------------------------------------------
.include ../blocks/sutter_channel.sp
.include frontend.sp

VDD   VDD 0 dc {vdd} pwl(0 0 100u {vdd})
XFE0  VDD IN0 RNG0 IREF0 OUT0 bench_frontend_ramp level=0 ileak=0
XCH0  VDD 0 IN0 RNG0 IREF0 OUT0 sutter_channel
XFE1  VDD IN1 RNG1 IREF1 OUT1 bench_frontend_ramp level=0 ileak=1n
XCH1  VDD 0 IN1 RNG1 IREF1 OUT1 sutter_channel

.control
set num_threads=1
save v(out0) v(out1)

* both baselines from a transient after power-up, each checked against
* its operating point
tran 1u 4m 0 5u uic
meas tran late0 avg v(out0) from=3.9m to=4m
meas tran late1 avg v(out1) from=3.9m to=4m
meas tran early0 avg v(out0) from=3.5m to=3.6m
meas tran early1 avg v(out1) from=3.5m to=3.6m
op
let settle_error_mv = 1000 * max(abs(op1.v(out0) - tran1.late0), abs(op1.v(out1) - tran1.late1))
let drift_mv = 1000 * max(abs(tran1.late0 - tran1.early0), abs(tran1.late1 - tran1.early1))
print settle_error_mv drift_mv
if settle_error_mv < 5 and drift_mv < 0.5
  let shift_mv = 1000 * abs(tran1.late1 - tran1.late0)
  print shift_mv
end
.endc
.end
