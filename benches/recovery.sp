sutter-charge recovery: return of OUT to its baseline after a full-scale pulse
* ---------------------------------------------------------------------------
* recovery.sp   recovery to 1% of a full-scale pulse, both ranges
* ---------------------------------------------------------------------------
.include ../blocks/sutter_channel.sp
.include frontend.sp

VDD   VDD 0 dc {vdd} pwl(0 0 100u {vdd})

* 20 fC and 80 fC, 1 ns edges and 8 ns flat, 3.5 ms after power-up
XFEH  VDD INH RNGH IREFH OUTH bench_frontend_ramp level=0 ileak=1n
XCHH  VDD 0 INH RNGH IREFH OUTH sutter_channel
IPH   INH 0 dc 0 pwl(0 0 3.5m 0 3.500001m 2.2222u 3.500009m 2.2222u 3.50001m 0)

XFEL  VDD INL RNGL IREFL OUTL bench_frontend_ramp level=1 ileak=1n
XCHL  VDD 0 INL RNGL IREFL OUTL sutter_channel
IPL   INL 0 dc 0 pwl(0 0 3.5m 0 3.500001m 8.8889u 3.500009m 8.8889u 3.50001m 0)

.control
set num_threads=1
set filetype=ascii
save v(outh) v(outl)
tran 2n 4.2m 0 1u uic
write recovery.raw v(outh) v(outl)
meas tran baseh avg v(outh) from=3.49m to=3.5m
meas tran basel avg v(outl) from=3.49m to=3.5m
meas tran earlyh avg v(outh) from=3.44m to=3.45m
meas tran earlyl avg v(outl) from=3.44m to=3.45m
meas tran peakh min v(outh) from=3.5m to=3.51m
meas tran peakl min v(outl) from=3.5m to=3.51m

* distance from the baseline as a share of the pulse height
let errh = abs(v(outh) - baseh) / (baseh - peakh)
let errl = abs(v(outl) - basel) / (basel - peakl)
let last = length(errh) - 1
let end_error_h = errh[last]
let end_error_l = errl[last]
let drift_mv = 1000 * max(abs(baseh - earlyh), abs(basel - earlyl))
print drift_mv end_error_h end_error_l

* no figure while the baseline still drifts or the tail is not back
if drift_mv < 0.5 and end_error_h < 0.01 and end_error_l < 0.01
  meas tran back_h when errh=0.01 fall=last from=3.5m
  meas tran back_l when errl=0.01 fall=last from=3.5m
  meas tran overshoot_h max v(outh) from=3.5m to=4.2m
  meas tran overshoot_l max v(outl) from=3.5m to=4.2m
  let recovery_hi_us = 1e6 * (back_h - 3.5m)
  let recovery_lo_us = 1e6 * (back_l - 3.5m)
  let overshoot_hi_pct = 100 * (overshoot_h - baseh) / (baseh - peakh)
  let overshoot_lo_pct = 100 * (overshoot_l - basel) / (basel - peakl)
  print recovery_hi_us recovery_lo_us overshoot_hi_pct overshoot_lo_pct
end
.endc
.end
