sutter-charge shaper_loop: phase margin of the shaper loop, OTA unity-gain frequency
* ---------------------------------------------------------------------------
* shaper_loop.sp   shaper loop opened at the OTA's inverting gate
* ---------------------------------------------------------------------------
.include frontend.sp

* The loop closes inside the block, from SOUT through R_f and C_f to SUM and
* XM2's gate. A copy of the block with that gate brought out as a port
* holds a Tian probe between SUM and the gate, so every load stays in place.
* T is the return ratio, positive at DC, and the margin is 180 degrees plus
* its phase where |T| falls through 1. The OTA's gain is SOUT over the gate
* in the voltage-injection run, into 1 pF and the feedback network.
* The block itself runs beside the copy, and no figure is printed unless
* both give the same transfer from OUT to SOUT.
.param out_dc = {vdd < 3.15 ? 1.143 : (vdd > 3.45 ? 0.980 : 1.061)}

* ---------------------------------------------------------------------------
* Shaper with XM2's gate as a port
* ---------------------------------------------------------------------------
* A copy of sutter_shaper. It must follow the block in every device.
.subckt bench_shaper_probed VDD VSS OUT SOUT TRIM NB SUM GATE
XCD   DIFF  OUT   sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
XRD   SUM   DIFF  VSS  sky130_fd_pr__res_high_po w=0.35 l=137
XCF   SUM   SOUT  sky130_fd_pr__cap_mim_m3_1 w=8.3 l=8.3
XRF1  SUM   RF1   VSS  sky130_fd_pr__res_high_po w=0.35 l=87
XRF2  RF1   RF2   VSS  sky130_fd_pr__res_high_po w=0.35 l=87
XRF3  RF2   RF3   VSS  sky130_fd_pr__res_high_po w=0.35 l=87
XRF4  RF3   RF4   VSS  sky130_fd_pr__res_high_po w=0.35 l=87
XRF5  RF4   SOUT  VSS  sky130_fd_pr__res_high_po w=0.35 l=87
XM1   MIR   TRIM  TAIL  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=60 as=60 pd=201.2 ps=201.2
XM2   SOUT  GATE  TAIL  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=60 as=60 pd=201.2 ps=201.2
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
.ends bench_shaper_probed

* ---------------------------------------------------------------------------
* Supply, reference and bias tree
* ---------------------------------------------------------------------------
VDD   VDD   0     dc {vdd}
IREF  VDD   IREF  dc 10u
RREF  VDD   IREF  100meg
XTREE VDD   0 IREF NB PB3 PBN NSF CLAMP             sutter_bias_tree
VDVDD DVDD  0     dc {dvdd}
XCODE DVDD C5 C4 C3 C2 C1 C0 bench_code code=32
XDAC  VDD   0 DVDD C5 C4 C3 C2 C1 C0 TRIMR NB     sutter_trim_dac

* ---------------------------------------------------------------------------
* Block and probed copy
* ---------------------------------------------------------------------------
* VINJ drives the block's TRIM for the OTA's noise gain.
XSHP  VDD   0 OUT SOUT TRIM NB                      sutter_shaper
VINJ  TRIM  TRIMR dc 0 ac 0
CLOAD SOUT  0     1p

XPRB  VDD   0 OUTP SOUTP TRIMR NB SUMP GATEP        bench_shaper_probed
VPR   GATEP SUMP  dc 0 ac 0
IPR   0     GATEP dc 0 ac 0
CLDP  SOUTP 0     1p

* OUT held at its baseline through the buffer's output impedance
VOUT  OUTS  0     dc {out_dc} ac 0
ROUT  OUTS  OUT   8.2k
ROUTP OUTS  OUTP  8.2k

.options sparse
.control
set num_threads=1
save v(sout) v(soutp) v(gatep) i(vpr)

* start from zero, the reference for the operating point
tran 20n 600u 0 100n uic
meas tran sout_early avg v(sout) from=500u to=550u
meas tran sout_late avg v(sout) from=550u to=600u
meas tran soutp_late avg v(soutp) from=550u to=600u
let drift_mv = 1000 * abs(sout_late - sout_early)
print drift_mv

op
let op_error_mv = 1000 * max(abs(op1.v(sout) - tran1.sout_late), abs(op1.v(soutp) - tran1.soutp_late))
print op_error_mv

if tran1.drift_mv < 0.1 and op_error_mv < 1
  * the copy against the block, OUT to SOUT
  alter vout acmag=1
  ac dec 40 10k 1g
  let copy_error = vecmax(abs(v(soutp) - v(sout)) / abs(v(sout)))
  print copy_error
  alter vout acmag=0

  * voltage injection, then current injection
  alter vpr acmag=1
  ac dec 40 10k 1g
  alter vpr acmag=0
  alter ipr acmag=1
  ac dec 40 10k 1g
  alter ipr acmag=0

  if ac1.copy_error < 1e-6
    let loop_return = -1 / (1 - 1 / (2 * (ac2.i(vpr) * ac3.v(gatep) - ac2.v(gatep) * ac3.i(vpr)) + ac2.v(gatep) + ac3.i(vpr)))
    let mag_loop = abs(loop_return)
    let phase_loop = 180 / pi * cph(loop_return)
    let mag_ota = abs(ac2.v(soutp) / ac2.v(gatep))
    meas ac crossover_hz when mag_loop=1 fall=1
    meas ac phase_at find phase_loop when mag_loop=1 fall=1
    meas ac ugf_hz when mag_ota=1 fall=1
    let dc_loop = mag_loop[0]
    let crossover_mhz = 1e-6 * crossover_hz
    let margin_deg = 180 + phase_at
    let ugf_mhz = 1e-6 * ugf_hz
    print dc_loop crossover_mhz margin_deg ugf_mhz

    * OTA input noise at 1 MHz, with every vector saved for the noise analysis
    delete all
    alter vinj acmag=1
    ac lin 1 1meg 1meg
    let noise_gain = abs(v(sout))
    noise v(sout) vinj lin 1 1meg 1meg 1
    let ota_sq = onoise.m.xshp.xm1.msky130_fd_pr__nfet_g5v0d10v5^2 + onoise.m.xshp.xm2.msky130_fd_pr__nfet_g5v0d10v5^2
    let ota_sq = ota_sq + onoise.m.xshp.xp1.msky130_fd_pr__pfet_g5v0d10v5^2 + onoise.m.xshp.xp2.msky130_fd_pr__pfet_g5v0d10v5^2
    let ota_sq = ota_sq + onoise.m.xshp.xmt.msky130_fd_pr__nfet_g5v0d10v5^2
    let ota_noise_nv = 1e9 * sqrt(ota_sq) / ac4.noise_gain
    print ota_noise_nv
  end
end
.endc
.end
