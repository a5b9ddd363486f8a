sutter-charge booster: phase margins of both booster loops
* ---------------------------------------------------------------------------
* booster.sp   booster loops opened by Tian probes
* ---------------------------------------------------------------------------
* One channel has its probe in the IN to SENSE wire, the other in the PX to
* PSENSE wire, so every capacitive path of the loops stays in place. The
* detector is 1 pF, and 0.5 pF in a third channel for the fast and cold
* crossing. Four more channels hold the input booster at the peak current
* of a pulse. T is the return ratio, positive at DC.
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
* Input booster at the peak current of a pulse
* ---------------------------------------------------------------------------
* Each case draws its current out of IN and pushes the same current into
* INT, so M2 carries it on top of I_B while M1 and the bias loop see no
* change. 2.2 uA and 8 uA are near the peaks of full-scale pulses in the two
* ranges (20 fC and 80 fC over 9 ns).
XFEA  VDD INA RNGA IREFA OUTA bench_frontend_ramp level=0 ileak=1n
XTRA  VDD 0 IREFA NBA PB3A PBNA NSFA CLAMPA             sutter_bias_tree
XINA  VDD 0 INA SNA INTA GA PXA PXA NBA PB3A PBNA       sutter_integrator
XLPA  VDD 0 INTA GA NSFA CLAMPA                         sutter_bias_loop
XBKA  VDD 0 INTA RNGA NBA                               sutter_range_bank
XBFA  VDD 0 INTA OUTA NBA                               sutter_buffer
CRTA  INTA 0 6f
VPRA  SNA INA dc 0 ac 0
IPRA  0 SNA dc 0 ac 0
IDNA  INA 0 dc 2.2u pwl(0 0 100u 2.2u)
IUPA  VDD INTA dc 2.2u pwl(0 0 100u 2.2u)

XFEB  VDD INB RNGB IREFB OUTB bench_frontend_ramp level=0 ileak=1n
XTRB  VDD 0 IREFB NBB PB3B PBNB NSFB CLAMPB             sutter_bias_tree
XINB  VDD 0 INB SNB INTB GB PXB PXB NBB PB3B PBNB       sutter_integrator
XLPB  VDD 0 INTB GB NSFB CLAMPB                         sutter_bias_loop
XBKB  VDD 0 INTB RNGB NBB                               sutter_range_bank
XBFB  VDD 0 INTB OUTB NBB                               sutter_buffer
CRTB  INTB 0 6f
VPRB  SNB INB dc 0 ac 0
IPRB  0 SNB dc 0 ac 0
IDNB  INB 0 dc 8u pwl(0 0 100u 8u)
IUPB  VDD INTB dc 8u pwl(0 0 100u 8u)

XFEC  VDD INC RNGC IREFC OUTC bench_frontend_ramp level=0 ileak=1n cdet=0.5p
XTRC  VDD 0 IREFC NBC PB3C PBNC NSFC CLAMPC             sutter_bias_tree
XINC  VDD 0 INC SNC INTC GC PXC PXC NBC PB3C PBNC       sutter_integrator
XLPC  VDD 0 INTC GC NSFC CLAMPC                         sutter_bias_loop
XBKC  VDD 0 INTC RNGC NBC                               sutter_range_bank
XBFC  VDD 0 INTC OUTC NBC                               sutter_buffer
CRTC  INTC 0 6f
VPRC  SNC INC dc 0 ac 0
IPRC  0 SNC dc 0 ac 0
IDNC  INC 0 dc 2.2u pwl(0 0 100u 2.2u)
IUPC  VDD INTC dc 2.2u pwl(0 0 100u 2.2u)

XFED  VDD IND RNGD IREFD OUTD bench_frontend_ramp level=0 ileak=1n cdet=0.5p
XTRD  VDD 0 IREFD NBD PB3D PBND NSFD CLAMPD             sutter_bias_tree
XIND  VDD 0 IND SND INTD GD PXD PXD NBD PB3D PBND       sutter_integrator
XLPD  VDD 0 INTD GD NSFD CLAMPD                         sutter_bias_loop
XBKD  VDD 0 INTD RNGD NBD                               sutter_range_bank
XBFD  VDD 0 INTD OUTD NBD                               sutter_buffer
CRTD  INTD 0 6f
VPRD  SND IND dc 0 ac 0
IPRD  0 SND dc 0 ac 0
IDND  IND 0 dc 8u pwl(0 0 100u 8u)
IUPD  VDD INTD dc 8u pwl(0 0 100u 8u)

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
save v(outa) v(outb) v(outc) v(outd) v(sna) v(snb) v(snc) v(snd) i(vpra) i(vprb) i(vprc) i(vprd)

* Settled reference for the operating point. The transient gives only the
* settled level, so its step is limited to 20 us, not 5 us, to save time.
tran 1u 4m 0 20u uic
meas tran settledi avg v(outi) from=3.9m to=4m
meas tran settledp avg v(outp) from=3.9m to=4m
meas tran settleds avg v(outs) from=3.9m to=4m
meas tran settleda avg v(outa) from=3.9m to=4m
meas tran settledb avg v(outb) from=3.9m to=4m
meas tran settledc avg v(outc) from=3.9m to=4m
meas tran settledd avg v(outd) from=3.9m to=4m
op
let settle_error_mv = 1000 * max(max(abs(op1.v(outi) - tran1.settledi), abs(op1.v(outp) - tran1.settledp)), abs(op1.v(outs) - tran1.settleds))
print settle_error_mv
let settle_1pf_2p2ua_mv = 1000 * abs(op1.v(outa) - tran1.settleda)
let settle_1pf_8ua_mv = 1000 * abs(op1.v(outb) - tran1.settledb)
let settle_0p5pf_2p2ua_mv = 1000 * abs(op1.v(outc) - tran1.settledc)
let settle_0p5pf_8ua_mv = 1000 * abs(op1.v(outd) - tran1.settledd)
print settle_1pf_2p2ua_mv settle_1pf_8ua_mv settle_0p5pf_2p2ua_mv settle_0p5pf_8ua_mv

if settle_error_mv < 5
  foreach probe i p s a b c d
    alter vpr{$probe} acmag=1
  end
  ac dec 40 10 10g
  foreach probe i p s a b c d
    alter vpr{$probe} acmag=0
    alter ipr{$probe} acmag=1
  end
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

  * peak cases
  let loop_1pf_2p2ua = -1 / (1 - 1 / (2 * (ac1.i(vpra) * ac2.v(sna) - ac1.v(sna) * ac2.i(vpra)) + ac1.v(sna) + ac2.i(vpra)))
  let loop_1pf_8ua = -1 / (1 - 1 / (2 * (ac1.i(vprb) * ac2.v(snb) - ac1.v(snb) * ac2.i(vprb)) + ac1.v(snb) + ac2.i(vprb)))
  let loop_0p5pf_2p2ua = -1 / (1 - 1 / (2 * (ac1.i(vprc) * ac2.v(snc) - ac1.v(snc) * ac2.i(vprc)) + ac1.v(snc) + ac2.i(vprc)))
  let loop_0p5pf_8ua = -1 / (1 - 1 / (2 * (ac1.i(vprd) * ac2.v(snd) - ac1.v(snd) * ac2.i(vprd)) + ac1.v(snd) + ac2.i(vprd)))

  * A case is measured only where it settled and |T| falls through 1, because
  * a failed measure would void the whole run and the locked rows with it.
  let peak_cases = 0
  foreach case 1pf_2p2ua 1pf_8ua 0p5pf_2p2ua 0p5pf_8ua
    let mag_{$case} = abs(loop_{$case})
    let phase_{$case} = 180 / pi * cph(loop_{$case})
    let settle = op1.settle_{$case}_mv
    let dc_gain = mag_{$case}[0]
    let lowest = vecmin(mag_{$case})
    if settle < 5 and dc_gain > 1 and lowest < 1
      meas ac crossover_{$case}_hz when mag_{$case}=1 fall=1
      meas ac phase_at_{$case} find phase_{$case} when mag_{$case}=1 fall=1
      let pm_{$case}_deg = 180 + phase_at_{$case}
      print pm_{$case}_deg
      let peak_cases = peak_cases + 1
    end
  end
  if peak_cases = 4
    let pm_peak_deg = min(min(pm_1pf_2p2ua_deg, pm_1pf_8ua_deg), min(pm_0p5pf_2p2ua_deg, pm_0p5pf_8ua_deg))
    print pm_peak_deg
  end
end
.endc
.end
