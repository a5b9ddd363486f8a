sutter-charge column gain: shaped gain at SOUT in both ranges, overload recovery
* ---------------------------------------------------------------------------
* column_gain.sp   shaped gain, ratio and time to peak at SOUT
* ---------------------------------------------------------------------------
.include ../blocks/sutter_channel.sp
.include ../blocks/sutter_column.sp
.include frontend.sp

VDD   VDD 0 dc {vdd} pwl(0 0 100u {vdd})
VDVDD DVDD 0 dc {dvdd} pwl(0 0 100u {dvdd})
XCODE DVDD C5 C4 C3 C2 C1 C0 bench_code code=32

* ---------------------------------------------------------------------------
* High range, low range and overload columns
* ---------------------------------------------------------------------------
* The sampling capacitor moves from OUT to SOUT, so the front end's load
* hangs on SOUT and OUT carries only the shaper. 4 fC and 16 fC with 1 ns
* edges and 8 ns flat, 3.5 ms after power-up; the third column takes 60 fC,
* three times the high range's full scale.
XFEH  VDD INH RNGH IREFH SOUTH bench_frontend_ramp level=0 ileak=1n
XCOH  VDD 0 DVDD INH RNGH IREFH C5 C4 C3 C2 C1 C0 OUTH SOUTH sutter_column
IPH   INH 0 dc 0 pwl(0 0 3.499m 0 3.5m 0 3.500001m 0.4444u 3.500009m 0.4444u 3.50001m 0)

XFEL  VDD INL RNGL IREFL SOUTL bench_frontend_ramp level=1 ileak=1n
XCOL  VDD 0 DVDD INL RNGL IREFL C5 C4 C3 C2 C1 C0 OUTL SOUTL sutter_column
IPL   INL 0 dc 0 pwl(0 0 3.499m 0 3.5m 0 3.500001m 1.7778u 3.500009m 1.7778u 3.50001m 0)

XFEO  VDD INO RNGO IREFO SOUTO bench_frontend_ramp level=0 ileak=1n
XCOO  VDD 0 DVDD INO RNGO IREFO C5 C4 C3 C2 C1 C0 OUTO SOUTO sutter_column
IPO   INO 0 dc 0 pwl(0 0 3.499m 0 3.5m 0 3.500001m 6.6667u 3.500009m 6.6667u 3.50001m 0)

* ---------------------------------------------------------------------------
* High range with a 2 pF detector
* ---------------------------------------------------------------------------
XFED  VDD IND RNGD IREFD SOUTD bench_frontend_ramp level=0 ileak=1n cdet=2p
XCOD  VDD 0 DVDD IND RNGD IREFD C5 C4 C3 C2 C1 C0 OUTD SOUTD sutter_column
IPD   IND 0 dc 0 pwl(0 0 3.499m 0 3.5m 0 3.500001m 0.4444u 3.500009m 0.4444u 3.50001m 0)

.options reltol=1e-5

.control
set num_threads=1
set filetype=ascii
save v(south) v(soutl) v(souto) v(outh) v(soutd)
tran 2n 3.53m 0 2u uic
write column_gain.raw v(south) v(soutl) v(souto) v(outh)

meas tran baseh avg v(south) from=3.499m to=3.5m
meas tran earlyh avg v(south) from=3.45m to=3.46m
meas tran peakh max v(south) from=3.5m to=3.51m
meas tran basel avg v(soutl) from=3.499m to=3.5m
meas tran earlyl avg v(soutl) from=3.45m to=3.46m
meas tran peakl max v(soutl) from=3.5m to=3.51m
meas tran baseo avg v(souto) from=3.499m to=3.5m
meas tran earlyo avg v(souto) from=3.45m to=3.46m
meas tran peako max v(souto) from=3.5m to=3.51m
meas tran outh_base avg v(outh) from=3.499m to=3.5m
meas tran outh_peak min v(outh) from=3.5m to=3.51m
meas tran base_2pf avg v(soutd) from=3.499m to=3.5m
meas tran early_2pf avg v(soutd) from=3.45m to=3.46m
meas tran peak_2pf max v(soutd) from=3.5m to=3.51m

* figures only from columns that have settled
let drift_mv = 1000 * max(max(abs(baseh - earlyh), abs(basel - earlyl)), abs(baseo - earlyo))
print drift_mv
if drift_mv < 0.5
  let shaped_gain_hi_mv_fc = 1000 * (peakh - baseh) / 4
  let shaped_gain_lo_mv_fc = 1000 * (peakl - basel) / 16
  let shaped_ratio = shaped_gain_hi_mv_fc / shaped_gain_lo_mv_fc
  let out_gain_hi_mv_fc = 1000 * (outh_base - outh_peak) / 4
  print shaped_gain_hi_mv_fc shaped_gain_lo_mv_fc shaped_ratio out_gain_hi_mv_fc

  * time to peak from the start of the charge pulse
  meas tran t_peak max_at v(south) from=3.5m to=3.51m
  let time_to_peak_ns = 1e9 * (t_peak - 3.5m)
  print time_to_peak_ns

  * overload: SOUT back within 1% of its peak height
  let overload_height_mv = 1000 * (peako - baseo)
  let erro = abs(v(souto) - baseo) / (peako - baseo)
  meas tran back_o when erro=0.01 fall=last from=3.5m
  let last = length(erro) - 1
  let end_error = erro[last]
  print overload_height_mv end_error
  if end_error < 0.01
    let sout_recovery_us = 1e6 * (back_o - 3.5m)
    print sout_recovery_us
  end

  * 2 pF against 1 pF, only from a settled 2 pF column
  let drift_2pf_mv = 1000 * abs(base_2pf - early_2pf)
  print drift_2pf_mv
  if drift_2pf_mv < 0.5
    let shaped_gain_2pf_mv_fc = 1000 * (peak_2pf - base_2pf) / 4
    let detector_loading_pct = 100 * (1 - shaped_gain_2pf_mv_fc / shaped_gain_hi_mv_fc)
    print shaped_gain_2pf_mv_fc detector_loading_pct
  end
end
.endc
.end
