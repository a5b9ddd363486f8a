sutter-charge column power: supply power of the column after power-up
* ---------------------------------------------------------------------------
* column_power.sp   column power from VDD and DVDD, reference counted
* ---------------------------------------------------------------------------
.include ../blocks/sutter_channel.sp
.include ../blocks/sutter_column.sp
.include frontend.sp

VDD   VDD 0 dc {vdd} pwl(0 0 100u {vdd})
XFE   VDD IN RANGE IREF SOUT bench_frontend_ramp level=0 ileak=1n
XCO   VDD 0 IN RANGE IREF OUT SOUT sutter_column

* The column has no DVDD load until the trim DAC is placed; the supply is
* counted all the same.
VDVDD DVDD 0 dc {dvdd} pwl(0 0 100u {dvdd})

* ---------------------------------------------------------------------------
* Breakdown
* ---------------------------------------------------------------------------
* A second column wired as sutter_column, with the shaper and its reference
* on their own ammeter.
VDDS  VDDS 0 dc {vdd} pwl(0 0 100u {vdd})
XFES  VDDS INS RNGS IREFS SOUTS bench_frontend_ramp level=0 ileak=1n
VASH  VDDS VDDSH dc 0
XTRS  VDDS 0 IREFS NBS PB3S PBNS NSFS CLAMPS         sutter_bias_tree
XINS  VDDS 0 INS INS INTS GS PXS PXS NBS PB3S PBNS   sutter_integrator
XLPS  VDDS 0 INTS GS NSFS CLAMPS                     sutter_bias_loop
XBKS  VDDS 0 INTS RNGS NBS                           sutter_range_bank
XBFS  VDDS 0 INTS OUTS NBS                           sutter_buffer
XRTS  INTS 0                                         sutter_int_route
XSHS  VDDSH 0 OUTS SOUTS TRIMS NBS                   sutter_shaper
XRFS  VDDSH 0 TRIMS NBS                              sutter_trim_reference

.control
set num_threads=1
save v(sout) v(vdd) i(vdd) v(dvdd) i(vdvdd) i(vash)
tran 1u 4m 0 5u uic
meas tran supply_a avg i(vdd) from=3.9m to=4m
meas tran logic_a avg i(vdvdd) from=3.9m to=4m
meas tran shaper_a avg i(vash) from=3.9m to=4m
meas tran sout_early avg v(sout) from=3.7m to=3.8m
meas tran sout_late avg v(sout) from=3.9m to=4m

* VDD's current includes the reference source that hangs on it
let drift_mv = 1000 * abs(sout_late - sout_early)
print drift_mv
if drift_mv < 0.5
  let last = length(v(sout)) - 1
  let analog_uw = -1e6 * supply_a * v(vdd)[last]
  let logic_uw = -1e6 * logic_a * v(dvdd)[last]
  let column_uw = analog_uw + logic_uw
  let shaper_uw = 1e6 * shaper_a * v(vdd)[last]
  let channel_uw = analog_uw - shaper_uw
  print column_uw analog_uw logic_uw shaper_uw channel_uw
end
.endc
.end
