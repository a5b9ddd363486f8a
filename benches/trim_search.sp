sutter-charge trim search: the code that brings SOUT to its nominal level
* ---------------------------------------------------------------------------
* trim_search.sp   per-sample trim code, trimmed SOUT and its drift
* ---------------------------------------------------------------------------
.include ../blocks/sutter_channel.sp
.include ../blocks/sutter_column.sp
.include frontend.sp

.param trim_code = 32

VDD   VDD   0 dc {vdd} pwl(0 0 100u {vdd})
VDVDD DVDD  0 dc {dvdd} pwl(0 0 100u {dvdd})
XFE   VDD IN RANGE IREF SOUT bench_frontend_ramp level=0 ileak=1n
XCODE DVDD C5 C4 C3 C2 C1 C0 bench_code code={trim_code}
XCO   VDD 0 DVDD IN RANGE IREF C5 C4 C3 C2 C1 C0 OUT SOUT sutter_column

.control
set num_threads=1
save v(sout)

* untrimmed level, checked against a settled transient
tran 1u 2m 0 5u uic
meas tran sout_late avg v(sout) from=1.9m to=2m
op
let settle_error_mv = 1000 * abs(op1.v(sout) - tran1.sout_late)
let sout_untrimmed_mv = 1000 * op1.v(sout)
print settle_error_mv
set settle = "$&settle_error_mv"
set untrimmed = "$&sout_untrimmed_mv"

* nominal level: the same column without mismatch
alterparam mc_mm_switch = 0
reset
op
let target_mv = 1000 * v(sout)
set target = "$&target_mv"
alterparam mc_mm_switch = 1
reset
op
let mismatch_back_mv = 1000 * v(sout) - $untrimmed
print mismatch_back_mv
set back = "$&mismatch_back_mv"

* successive approximation, MSB first: keep a bit while SOUT stays at or
* below the nominal level
set code = 0
foreach weight 32 16 8 4 2 1
  let trial = $code + $weight
  set trial = "$&trial"
  alterparam trim_code = $trial
  reset
  op
  if 1000 * v(sout) <= $target
    set code = $trial
  end
end

* the code found or the next one up, whichever lands closer
alterparam trim_code = $code
reset
op
let below_mv = 1000 * v(sout)
set below = "$&below_mv"
set found = $code
if $code < 63
  let next = $code + 1
  set next = "$&next"
  alterparam trim_code = $next
  reset
  op
  if abs(1000 * v(sout) - $target) < abs($below - $target)
    set found = $next
  end
end

alterparam trim_code = $found
reset
op
let sout_trimmed_mv = 1000 * v(sout)
set trimmed = "$&sout_trimmed_mv"

* drift with the code held. A reset would bring back the deck's own
* temperature, so the option is changed between operating points.
option temp = -40
op
let sout_cold_mv = 1000 * v(sout)
set cold = "$&sout_cold_mv"
option temp = 85
op
let sout_hot_mv = 1000 * v(sout)
let sout_cold_mv = $cold
let sout_trimmed_mv = $trimmed
let trim_code = $found
let trim_error_mv = $trimmed - $target
let untrim_error_mv = $untrimmed - $target
let target_mv = $target
let sout_untrimmed_mv = $untrimmed

* figures only from a settled operating point whose mismatch came back
if $settle < 5 and abs($back) < 0.01
  print trim_code target_mv sout_untrimmed_mv sout_trimmed_mv untrim_error_mv trim_error_mv
  print sout_cold_mv sout_hot_mv
end
.endc
.end
