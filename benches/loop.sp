sutter-charge loop: bias-loop phase margin in both ranges
* ---------------------------------------------------------------------------
* loop.sp   bias loop opened at G by a Tian probe
* ---------------------------------------------------------------------------
* The blocks are wired as in sutter_channel, with the probe between the
* loop's output (GL) and M1's gate (GI). T is the return ratio, positive at
* DC, and the margin is 180 degrees plus its phase where |T| falls through 1.
.include frontend.sp

VDD   VDD 0 dc {vdd} pwl(0 0 100u {vdd})

* ---------------------------------------------------------------------------
* High range
* ---------------------------------------------------------------------------
XFEH  VDD INH RNGH IREFH OUTH bench_frontend_ramp level=0 ileak=1n
XTRH  VDD 0 IREFH NBH PB3H PBNH NSFH CLAMPH         sutter_bias_tree
XINH  VDD 0 INH INH INTH GIH PXH PXH NBH PB3H PBNH  sutter_integrator
XLPH  VDD 0 INTH GLH NSFH CLAMPH                    sutter_bias_loop
XBKH  VDD 0 INTH RNGH NBH                           sutter_range_bank
XBFH  VDD 0 INTH OUTH NBH                           sutter_buffer
CRTH  INTH 0 6f
VPRH  GIH GLH dc 0 ac 0
IPRH  0 GIH dc 0 ac 0

* ---------------------------------------------------------------------------
* Low range
* ---------------------------------------------------------------------------
XFEL  VDD INL RNGL IREFL OUTL bench_frontend_ramp level=1 ileak=1n
XTRL  VDD 0 IREFL NBL PB3L PBNL NSFL CLAMPL         sutter_bias_tree
XINL  VDD 0 INL INL INTL GIL PXL PXL NBL PB3L PBNL  sutter_integrator
XLPL  VDD 0 INTL GLL NSFL CLAMPL                    sutter_bias_loop
XBKL  VDD 0 INTL RNGL NBL                           sutter_range_bank
XBFL  VDD 0 INTL OUTL NBL                           sutter_buffer
CRTL  INTL 0 6f
VPRL  GIL GLL dc 0 ac 0
IPRL  0 GIL dc 0 ac 0

.control
set num_threads=1
save v(outh) v(outl) v(gih) v(gil) i(vprh) i(vprl)

* settled reference for the operating point
tran 1u 4m 0 5u uic
meas tran settledh avg v(outh) from=3.9m to=4m
meas tran settledl avg v(outl) from=3.9m to=4m
op
let settle_error_mv = 1000 * max(abs(op1.v(outh) - tran1.settledh), abs(op1.v(outl) - tran1.settledl))
print settle_error_mv

if settle_error_mv < 5
  * voltage injection, then current injection
  alter vprh acmag=1
  alter vprl acmag=1
  ac dec 40 1 100meg
  alter vprh acmag=0
  alter vprl acmag=0
  alter iprh acmag=1
  alter iprl acmag=1
  ac dec 40 1 100meg

  let loop_hi = -1 / (1 - 1 / (2 * (ac1.i(vprh) * ac2.v(gih) - ac1.v(gih) * ac2.i(vprh)) + ac1.v(gih) + ac2.i(vprh)))
  let loop_lo = -1 / (1 - 1 / (2 * (ac1.i(vprl) * ac2.v(gil) - ac1.v(gil) * ac2.i(vprl)) + ac1.v(gil) + ac2.i(vprl)))
  let mag_hi = abs(loop_hi)
  let mag_lo = abs(loop_lo)
  let phase_hi = 180 / pi * cph(loop_hi)
  let phase_lo = 180 / pi * cph(loop_lo)
  let dc_gain_hi = mag_hi[0]
  let dc_gain_lo = mag_lo[0]
  meas ac crossover_hi_hz when mag_hi=1 fall=1
  meas ac crossover_lo_hz when mag_lo=1 fall=1
  meas ac phase_at_hi find phase_hi when mag_hi=1 fall=1
  meas ac phase_at_lo find phase_lo when mag_lo=1 fall=1
  let pm_hi_deg = 180 + phase_at_hi
  let pm_lo_deg = 180 + phase_at_lo
  print dc_gain_hi dc_gain_lo
  print pm_hi_deg pm_lo_deg
end
.endc
.end
