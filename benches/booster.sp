sutter-charge booster: phase margins of both booster loops
* ---------------------------------------------------------------------------
* booster.sp   booster loops opened by Tian probes
* ---------------------------------------------------------------------------
* One channel has its probe in the IN to SENSE wire, the other in the PX to
* PSENSE wire, so every capacitive path of the loops stays in place. The
* detector is 1 pF, and 0.5 pF in a third channel for the fast and cold
* crossing. T is the return ratio, positive at DC.
.include frontend.sp

VDD   VDD 0 dc {vdd} pwl(0 0 100u {vdd})

* ---------------------------------------------------------------------------
* Input booster, probe between IN and SENSE
* ---------------------------------------------------------------------------
XFEI  VDD INI RNGI IREFI OUTI bench_frontend_ramp level=0 ileak=1n
XTRI  VDD 0 IREFI NBI PB3I PBNI NSFI CLAMPI             sutter_bias_tree
XINI  VDD 0 INI SNI INTI GI PXI PXI NBI PB3I PBNI       sutter_integrator
XLPI  VDD 0 INTI GI NSFI CLAMPI                         sutter_bias_loop
XBKI  VDD 0 INTI RNGI NBI                               sutter_range_bank
XBFI  VDD 0 INTI OUTI NBI                               sutter_buffer
CRTI  INTI 0 6f
VPRI  SNI INI dc 0 ac 0
IPRI  0 SNI dc 0 ac 0

* ---------------------------------------------------------------------------
* Input booster with a 0.5 pF detector, for the fast and cold crossing
* ---------------------------------------------------------------------------
XFES  VDD INS RNGS IREFS OUTS bench_frontend_ramp level=0 ileak=1n cdet=0.5p
XTRS  VDD 0 IREFS NBS PB3S PBNS NSFS CLAMPS             sutter_bias_tree
XINS  VDD 0 INS SNS INTS GS PXS PXS NBS PB3S PBNS       sutter_integrator
XLPS  VDD 0 INTS GS NSFS CLAMPS                         sutter_bias_loop
XBKS  VDD 0 INTS RNGS NBS                               sutter_range_bank
XBFS  VDD 0 INTS OUTS NBS                               sutter_buffer
CRTS  INTS 0 6f
VPRS  SNS INS dc 0 ac 0
IPRS  0 SNS dc 0 ac 0

* ---------------------------------------------------------------------------
* Load booster, probe between PX and PSENSE
* ---------------------------------------------------------------------------
XFEP  VDD INP RNGP IREFP OUTP bench_frontend_ramp level=0 ileak=1n
XTRP  VDD 0 IREFP NBP PB3P PBNP NSFP CLAMPP             sutter_bias_tree
XINP  VDD 0 INP INP INTP GP PXP PSP NBP PB3P PBNP       sutter_integrator
XLPP  VDD 0 INTP GP NSFP CLAMPP                         sutter_bias_loop
XBKP  VDD 0 INTP RNGP NBP                               sutter_range_bank
XBFP  VDD 0 INTP OUTP NBP                               sutter_buffer
CRTP  INTP 0 6f
VPRP  PSP PXP dc 0 ac 0
IPRP  0 PSP dc 0 ac 0

.control
set num_threads=1
save v(outi) v(outp) v(outs) v(sni) v(psp) v(sns) i(vpri) i(vprp) i(vprs)

* settled reference for the operating point
tran 1u 4m 0 5u uic
meas tran settledi avg v(outi) from=3.9m to=4m
meas tran settledp avg v(outp) from=3.9m to=4m
meas tran settleds avg v(outs) from=3.9m to=4m
op
let settle_error_mv = 1000 * max(max(abs(op1.v(outi) - tran1.settledi), abs(op1.v(outp) - tran1.settledp)), abs(op1.v(outs) - tran1.settleds))
print settle_error_mv

if settle_error_mv < 5
  alter vpri acmag=1
  alter vprp acmag=1
  alter vprs acmag=1
  ac dec 40 10 10g
  alter vpri acmag=0
  alter vprp acmag=0
  alter vprs acmag=0
  alter ipri acmag=1
  alter iprp acmag=1
  alter iprs acmag=1
  ac dec 40 10 10g

  let loop_in = -1 / (1 - 1 / (2 * (ac1.i(vpri) * ac2.v(sni) - ac1.v(sni) * ac2.i(vpri)) + ac1.v(sni) + ac2.i(vpri)))
  let loop_half = -1 / (1 - 1 / (2 * (ac1.i(vprs) * ac2.v(sns) - ac1.v(sns) * ac2.i(vprs)) + ac1.v(sns) + ac2.i(vprs)))
  let loop_load = -1 / (1 - 1 / (2 * (ac1.i(vprp) * ac2.v(psp) - ac1.v(psp) * ac2.i(vprp)) + ac1.v(psp) + ac2.i(vprp)))
  let mag_in = abs(loop_in)
  let mag_load = abs(loop_load)
  let mag_half = abs(loop_half)
  let phase_half = 180 / pi * cph(loop_half)
  let phase_in = 180 / pi * cph(loop_in)
  let phase_load = 180 / pi * cph(loop_load)
  let dc_gain_in = mag_in[0]
  let dc_gain_load = mag_load[0]
  meas ac crossover_input_hz when mag_in=1 fall=1
  meas ac crossover_load_hz when mag_load=1 fall=1
  meas ac phase_at_input find phase_in when mag_in=1 fall=1
  meas ac phase_at_load find phase_load when mag_load=1 fall=1
  meas ac phase_at_half find phase_half when mag_half=1 fall=1
  let pm_input_deg = 180 + phase_at_input
  let pm_load_deg = 180 + phase_at_load
  let pm_input_half_deg = 180 + phase_at_half
  print dc_gain_in dc_gain_load
  print pm_input_deg pm_load_deg pm_input_half_deg
end
.endc
.end
