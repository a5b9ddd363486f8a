sutter-charge power: supply power after power-up
* ---------------------------------------------------------------------------
* power.sp   supply power with the reference current drawn from VDD
* ---------------------------------------------------------------------------
.include ../blocks/sutter_channel.sp
.include frontend.sp

VDD   VDD 0 dc {vdd} pwl(0 0 100u {vdd})
XFE   VDD IN RANGE IREF OUT bench_frontend_ramp level=0 ileak=1n
XCH   VDD 0 IN RANGE IREF OUT sutter_channel

.control
set num_threads=1
save v(out) v(vdd) i(vdd) v(in) v(xch.int) v(xch.px) v(xch.g)
tran 1u 4m 0 5u uic
meas tran supply_a avg i(vdd) from=3.9m to=4m
meas tran out_early avg v(out) from=3.7m to=3.8m
meas tran out_late avg v(out) from=3.9m to=4m

* the reference source hangs on VDD, so VDD's current includes it
let drift_mv = 1000 * abs(out_late - out_early)
print drift_mv
if drift_mv < 0.5
  let last = length(v(out)) - 1
  let total_uw = -1e6 * supply_a * v(vdd)[last]
  print total_uw

  * operating point, for the record
  let in_mv = 1000 * v(in)[last]
  let int_mv = 1000 * v(xch.int)[last]
  let g_mv = 1000 * v(xch.g)[last]
  let px_mv = 1000 * v(xch.px)[last]
  let out_mv = 1000 * v(out)[last]
  print in_mv int_mv g_mv px_mv out_mv
end
.endc
.end
