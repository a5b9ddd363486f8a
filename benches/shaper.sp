sutter-charge shaper: peaking time, step gain, baseline, power and supply rejection
* ---------------------------------------------------------------------------
* shaper.sp   shaper and trim DAC on a held OUT
* ---------------------------------------------------------------------------
.include frontend.sp

* OUT is driven through 8.2 kOhm, the buffer's output impedance at tt, from
* the channel's OUT baseline of the corner (1.061, 1.143 and 0.980 V at tt,
* slow_cold and fast_hot). The corner is told apart by its supply.
.param out_dc = {vdd < 3.15 ? 1.143 : (vdd > 3.45 ? 0.980 : 1.061)}
.param step_small = 5m
.param step_large = 0.6

* ---------------------------------------------------------------------------
* Shaper with R_f as one lumped card
* ---------------------------------------------------------------------------
* A copy of sutter_shaper in which R_f is a single res_high_po of the
* ladder's total length. It must follow the block in every other device.
.subckt bench_shaper_lumped_rf VDD VSS OUT SOUT TRIM NB
XCD   DIFF  OUT   sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
XRD   SUM   DIFF  VSS  sky130_fd_pr__res_high_po w=0.35 l=137
XCF   SUM   SOUT  sky130_fd_pr__cap_mim_m3_1 w=8.3 l=8.3
XRF   SUM   SOUT  VSS  sky130_fd_pr__res_high_po w=0.35 l=435
XM1   MIR   TRIM  TAIL  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=60 as=60 pd=201.2 ps=201.2
XM2   SOUT  SUM   TAIL  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=60 as=60 pd=201.2 ps=201.2
XMT   TAIL  NB    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=29 l=4 ad=17.4 as=17.4 pd=59.2 ps=59.2
XP1   MIR   MIR   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1.2 ad=4.8 as=4.8 pd=17.2 ps=17.2
XP2   SOUT  MIR   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1.2 ad=4.8 as=4.8 pd=17.2 ps=17.2
CWOUT  OUT   VSS  25f
CWDIFF DIFF  VSS  5f
CWSUM  SUM   VSS  8f
CWSOUT SOUT  VSS  25f
CWTAIL TAIL  VSS  5f
CWMIR  MIR   VSS  5f
CWTRIM TRIM  VSS  5f
.ends bench_shaper_lumped_rf

* ---------------------------------------------------------------------------
* Supply, reference and bias tree
* ---------------------------------------------------------------------------
VDD   VDD   0     dc {vdd} ac 1
IREF  VDD   IREF  dc 10u
RREF  VDD   IREF  100meg
XTREE VDD   0 IREF NB PB3 PBN NSF CLAMP             sutter_bias_tree

* ---------------------------------------------------------------------------
* Shaper, trim DAC and lumped copy
* ---------------------------------------------------------------------------
* Each block's VDD comes through its own ammeter.
VASH  VDD   VDDSH dc 0
VARF  VDD   VDDRF dc 0
XSHP  VDDSH 0 OUT SOUT TRIM NB                      sutter_shaper
VDVDD DVDD  0     dc {dvdd}
XCODE DVDD C5 C4 C3 C2 C1 C0 bench_code code=32
XDAC  VDDRF 0 DVDD C5 C4 C3 C2 C1 C0 TRIM NB     sutter_trim_dac
CLOAD SOUT  0     1p

XLMP  VDD   0 OUTL SOUTL TRIM NB                    bench_shaper_lumped_rf
CLDL  SOUTL 0     1p

* A small OUT step for the peaking time and gain, then a large one for the
* swing, each with a 1 ns edge
VOUT  OUTS  0     dc {out_dc} pwl(0 {out_dc} 0.5u {out_dc} 0.501u {out_dc-step_small}
+                 1.5u {out_dc-step_small} 1.501u {out_dc-step_small-step_large})
ROUT  OUTS  OUT   8.2k
ROUTL OUTS  OUTL  8.2k

* The default tolerance moves SOUT's 1.6 V baseline by about 1.6 mV, a
* third of the small step's peak.
.options reltol=1e-5

.control
set num_threads=1
save v(sout) v(soutl) v(trim) v(outs) v(vdd) i(vash) i(varf)

* start from zero, the reference for the operating point
tran 20n 600u 0 100n uic
meas tran sout_early avg v(sout) from=500u to=550u
meas tran sout_late avg v(sout) from=550u to=600u
meas tran soutl_late avg v(soutl) from=550u to=600u
meas tran trim_early avg v(trim) from=500u to=550u
meas tran trim_late avg v(trim) from=550u to=600u
meas tran shaper_a avg i(vash) from=550u to=600u
meas tran reference_a avg i(varf) from=550u to=600u
let drift_mv = 1000 * max(abs(sout_late - sout_early), abs(trim_late - trim_early))
let power_w = (shaper_a + reference_a) * v(vdd)[length(v(vdd)) - 1]
print drift_mv

op
let op_error_mv = 1000 * max(abs(op1.v(sout) - tran1.sout_late), abs(op1.v(soutl) - tran1.soutl_late))
print op_error_mv

if tran1.drift_mv < 0.1 and op_error_mv < 1
  let sout_mv = 1000 * tran1.sout_late
  let trim_mv = 1000 * tran1.trim_late
  let shaper_uw = 1e6 * tran1.power_w
  print sout_mv trim_mv shaper_uw

  * steps at OUT, from the operating point
  tran 0.1n 4u 0 0.5n
  meas tran out_before avg v(outs) from=0.3u to=0.5u
  meas tran out_after avg v(outs) from=1u to=1.4u
  let out_mid = (out_before + out_after) / 2
  meas tran t_step when v(outs)=out_mid fall=1
  meas tran base avg v(sout) from=0.3u to=0.5u
  meas tran basel avg v(soutl) from=0.3u to=0.5u
  meas tran peak max v(sout) from=0.5u to=1.4u
  meas tran peakl max v(soutl) from=0.5u to=1.4u
  meas tran t_peak max_at v(sout) from=0.5u to=1.4u
  meas tran t_peakl max_at v(soutl) from=0.5u to=1.4u
  meas tran swing max v(sout) from=1.5u to=2.5u
  meas tran back avg v(sout) from=3.8u to=4u
  let step_error_mv = 1000 * max(abs(base - op1.v(sout)), abs(basel - op1.v(soutl)))
  print step_error_mv
  if step_error_mv < 0.1
    let out_step = out_before - out_after
    let peaking_ns = 1e9 * (t_peak - t_step)
    let step_gain = (peak - base) / out_step
    let peaking_lumped_ns = 1e9 * (t_peakl - t_step)
    let step_gain_lumped = (peakl - basel) / out_step
    print peaking_ns step_gain peaking_lumped_ns step_gain_lumped

    * swing from three full-scale pulses, and SOUT back on its baseline
    let swing_mv = 1000 * (swing - base)
    let return_mv = 1000 * abs(back - base)
    print swing_mv return_mv
  end

  * gain from VDD to SOUT with OUT held
  ac dec 20 1k 10meg
  meas ac supply_shaper_db max vdb(sout) from=1k to=10meg
  meas ac supply_shaper_hz max_at vdb(sout) from=1k to=10meg
end
.endc
.end
