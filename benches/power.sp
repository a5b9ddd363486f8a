sutter-charge power: supply power after power-up
* ---------------------------------------------------------------------------
* power.sp   supply power with the reference current drawn from VDD
* ---------------------------------------------------------------------------
.include ../blocks/sutter_channel.sp
.include frontend.sp

VDD   VDD 0 dc {vdd} pwl(0 0 100u {vdd})
XFE   VDD IN RANGE IREF OUT bench_frontend_ramp level=0 ileak=1n
XCH   VDD 0 IN RANGE IREF OUT sutter_channel

* ---------------------------------------------------------------------------
* Breakdown by block
* ---------------------------------------------------------------------------
* A second channel wired as sutter_channel, on its own supply, with each
* block's VDD through its own ammeter.
VDDS  VDDS 0 dc {vdd} pwl(0 0 100u {vdd})
XFES  VDDS INS RNGS IREFS OUTS bench_frontend_ramp level=0 ileak=1n
VATR  VDDS VDDTR dc 0
VAIN  VDDS VDDIN dc 0
VALP  VDDS VDDLP dc 0
VABK  VDDS VDDBK dc 0
VABF  VDDS VDDBF dc 0
XTRS  VDDTR 0 IREFS NBS PB3S PBNS NSFS CLAMPS         sutter_bias_tree
XINS  VDDIN 0 INS INS INTS GS PXS PXS NBS PB3S PBNS   sutter_integrator
XLPS  VDDLP 0 INTS GS NSFS CLAMPS                     sutter_bias_loop
XBKS  VDDBK 0 INTS RNGS NBS                           sutter_range_bank
XBFS  VDDBF 0 INTS OUTS NBS                           sutter_buffer
XRTS  INTS 0                                          sutter_int_route

.control
set num_threads=1
save v(out) v(vdd) i(vdd) v(in) v(xch.int) v(xch.px) v(xch.g)
save i(vatr) i(vain) i(valp) i(vabk) i(vabf) i(vdds)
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

  * supply power of each block; the reference current is the front end's
  meas tran tree_a avg i(vatr) from=3.9m to=4m
  meas tran integrator_a avg i(vain) from=3.9m to=4m
  meas tran loop_a avg i(valp) from=3.9m to=4m
  meas tran bank_a avg i(vabk) from=3.9m to=4m
  meas tran buffer_a avg i(vabf) from=3.9m to=4m
  meas tran split_a avg i(vdds) from=3.9m to=4m
  let supply = v(vdd)[last]
  let tree_uw = 1e6 * tree_a * supply
  let integrator_uw = 1e6 * integrator_a * supply
  let loop_uw = 1e6 * loop_a * supply
  let bank_uw = 1e6 * bank_a * supply
  let buffer_uw = 1e6 * buffer_a * supply
  let reference_uw = -1e6 * split_a * supply - tree_uw - integrator_uw - loop_uw - bank_uw - buffer_uw
  print tree_uw integrator_uw loop_uw bank_uw buffer_uw reference_uw
end
.endc
.end
