sutter-charge column power: supply power of the column after power-up
* ---------------------------------------------------------------------------
* column_power.sp   column power from VDD and DVDD, reference counted
* ---------------------------------------------------------------------------
.include ../blocks/sutter_channel.sp
.include ../blocks/sutter_column.sp
.include frontend.sp

VDD   VDD 0 dc {vdd} pwl(0 0 100u {vdd})
XFE   VDD IN RANGE IREF SOUT bench_frontend_ramp level=0 ileak=1n
XCO   VDD 0 DVDD IN RANGE IREF C5 C4 C3 C2 C1 C0 OUT SOUT sutter_column

VDVDD DVDD 0 dc {dvdd} pwl(0 0 100u {dvdd})
XCODE DVDD C5 C4 C3 C2 C1 C0 bench_code code=32

* ---------------------------------------------------------------------------
* Breakdown
* ---------------------------------------------------------------------------
* A second column wired as sutter_column, with the shaper and the trim DAC
* on their own ammeters and DVDD.
VDDS  VDDS 0 dc {vdd} pwl(0 0 100u {vdd})
XFES  VDDS INS RNGS IREFS SOUTS bench_frontend_ramp level=0 ileak=1n
VASH  VDDS VDDSH dc 0
XTRS  VDDS 0 IREFS NBS PB3S PBNS NSFS CLAMPS         sutter_bias_tree
XINS  VDDS 0 INS INS INTS GS PXS PXS NBS PB3S PBNS   sutter_integrator
XLPS  VDDS 0 INTS GS NSFS CLAMPS                     sutter_bias_loop
XBKS  VDDS 0 INTS RNGS NBS                           sutter_range_bank
XBFS  VDDS 0 INTS OUTS NBS                           sutter_buffer
XRTS  INTS 0                                         sutter_int_route
VADA  VDDS VDDDA dc 0
VDVS  DVDDS 0 dc {dvdd} pwl(0 0 100u {dvdd})
XCODS DVDDS S5 S4 S3 S2 S1 S0 bench_code code=32
XSHS  VDDSH 0 OUTS SOUTS TRIMS NBS                   sutter_shaper
XDAS  VDDDA 0 DVDDS S5 S4 S3 S2 S1 S0 TRIMS NBS      sutter_trim_dac

.control
set num_threads=1
save v(sout) v(vdd) i(vdd) v(dvdd) i(vdvdd) i(vash) i(vada) i(vdvs)
tran 1u 4m 0 5u uic
meas tran supply_a avg i(vdd) from=3.9m to=4m
meas tran logic_a avg i(vdvdd) from=3.9m to=4m
meas tran shaper_a avg i(vash) from=3.9m to=4m
meas tran dac_a avg i(vada) from=3.9m to=4m
meas tran dac_logic_a avg i(vdvs) from=3.9m to=4m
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
  let dac_uw = 1e6 * dac_a * v(vdd)[last] - 1e6 * dac_logic_a * v(dvdd)[last]
  let channel_uw = analog_uw - shaper_uw - 1e6 * dac_a * v(vdd)[last]
  print column_uw analog_uw logic_uw shaper_uw dac_uw channel_uw
end
.endc
.end
