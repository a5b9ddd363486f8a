=====================================
sutter-charge design failures
=====================================

Each failure met while the channel was built and drawn is given with its cause and fix. Figures of sections 1 to 11 are from the schematic of the first channel at the corner named. Later sections say which netlist and run each figure comes from.

1. Junctions missing from every MOS
===================================

The first netlists wrote junction areas as ``ad=6p`` and perimeters as ``pd=21.2u``. The kit's model files set ``.option scale=1u``, so the values were scaled twice and the junctions vanished (an NMOS of W = 10 had the same drain capacitance with and without them). The values are now written in um^2 and um without suffix.

2. Loop follower gate on INT
============================

With a 16 um^2 loop follower, C_p read 58 fF and the high-range gain 7.8 mV/fC at tt. The follower's gate is not bootstrapped in band, because its source is held by R_z and C_F. The follower is now W = 1, L = 4.

3. Gate filter loading the lead network
=======================================

The first gate filter (330 kOhm and 3.6 pF behind the follower's source) put a pole near 16 kHz, because above f_z the source is driven through R_z alone. The loop margins were 43 and 44 degrees at tt. The filter is now R_z itself with 0.52 pF on G, which gives 70 and 50 degrees at tt.

4. M3 against its bias line
===========================

M3 was resized to W = 1, L = 20 for a V_ov near 0.5 V while the bias tree's PB3 diode was built for W = 2, L = 10, so I_B fell to 64 nA and INT to 1.58 V at tt. The PB3 diode units now have M3's section size.

5. Booster ringing on large pulses
==================================

The train testbench read 6.5% at tt: the low range's 80 fC pulse read +6.5% and its 4 fC pulse -3.2% against the 16 fC reference. A large pulse raised M2's current tenfold, the input booster loop rang, and M2 moved up to 15 fC more than the pulse from INT to IN for about 100 ns, so the peak at OUT overshot. Added capacitance at the booster output made it worse (the ratio fell to 3.53 with 150 fF). A short-channel booster load (W = 3, L = 0.5, about 46 uA) makes the booster fast enough, and the train error fell to 1.0% at tt. Power rose from 144 to 241 uW.

6. PMOS booster railed at slow_cold
===================================

At slow_cold the booster testbench found no crossover in the load loop. PX sat 50 mV above PREF and the pair's output was pinned at its tail, because M4 needed a 1.31 V V_SG with body effect. M4 now sits in its own n-well on PX and the pair is narrower (W = 2, L = 2), which leaves 200 mV between the pair's output and its tail.

7. Baseline sigma
=================

Three attempts were needed.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Sigma at tt, 30 seeds
   * - 1
     - First cut (M1 40 um^2, M3 20 um^2, buffer follower W = 8, L = 1)
     - 9.10 mV
   * - 2
     - Buffer follower L = 4 (32 um^2)
     - 8.19 mV
   * - 3
     - M1 four L = 20 sections, M3 two L = 20 sections
     - 5.92 mV, then 6.40 mV with M1 at W = 1 (failure 8)

A larger loop follower also lowered the sigma (7.1 mV with W = 2, L = 4) but added 14 fF to C_p and took the slow_cold gain to 8.03 mV/fC, so it was not kept.

8. Buffer sink out of saturation at fast_hot
============================================

After attempt 2 of failure 7, OUT sat at 0.48 V at fast_hot and the buffer's sink left saturation at the bottom of a full-scale high-range pulse, which read -5.5%. M1's sections were narrowed to W = 1, which lifts INT by about 0.2 V at every corner (1.74 V at fast_hot), and the train error at fast_hot fell to 1.2%.

9. Shot-noise resistor in the transient
=======================================

The noise testbench's settled check failed by 14.7 mV, because the coupling capacitor of the 52 MOhm shot-noise resistor charged through it during the transient and drew 13 nA from IN. The resistor is now 1e15 Ohm until the .noise run, where it is altered to 2kT/(qI).

10. NaN noise from the range inverter
=====================================

The kit gives the fully-on NMOS of the RANGE inverter, with no drain voltage, a negative thermal noise power, which ngspice writes as NaN. The noise post script drops such devices, names them in the log, and rebuilds the total from the rest. The dropped device changed the total by less than 0.1 e-.

11. Bias tree
=============

The NB line's narrow consumers (W = 1 and W = 2) carry 0.79 and 1.79 uA instead of 1 and 2 uA because of the narrow-width effect, so the PREF resistor was lengthened to 820 um for the smaller current. The constant-g_m cell first started from leakage at fast_hot before the reference arrived, which released the clamp early, so CLAMP's pull-down now also needs NB. The first cell resistor gave 0.52 nA in the follower sink, and it was lengthened from 5.7 mm to 8.4 mm.

12. Start-up clamp relaxation
=============================

In the gain testbench's first 400 us at tt (schematic, maximum step 20 ns), CLAMP fell through 0.6 V five times between 80 and 165 us, and each cycle swung INT between 0.8 and 3.1 V. The release pull-down (about 88 nA at the cell's full current) stood barely above the 25 to 80 nA pull-up, and each release cut a 1 uA start current, so the constant-g_m cell fell back, CLAMP rose and the cell was kicked again. Three attempts were needed, each run with the startup testbench's 0.1 us step (schematic).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result at tt
   * - 1
     - Latch on CLAMP (inverter and a microampere pull-down), release pull-down four times stronger
     - One release, but the cell collapsed to about 30 pA when the 1 uA start current stopped (NSF 0.27 V against 0.50 V) and crawled back over milliseconds
   * - 2
     - Start current cut to about 20 nA, release pull-down back to its first size
     - One release at every corner, but 2 of 30 mismatch samples took 10.3 and 10.9 ms to settle with the late reference, because the start current alone released CLAMP and the cell collapsed after it
   * - 3
     - The start current gets its own comparator node, START, which follows the cell and is never latched, so the start current returns whenever the cell falls short
     - One release in both cases at every corner and in 30 samples, settling within 1.59 to 1.66 ms

13. Low-range loop margin
=========================

loop_pm_lo was 46.2 degrees at fast_hot (schematic), with the low range crossing over at 3.9 kHz just above the 3.3 kHz zero, and a full-scale low-range pulse was still 2% off its baseline 390 us later. The follower's g_m sets the crossover of both ranges, so the follower sink was tripled (three W = 4, L = 10 sinks, about 1 nA). Two sinks gave 57.2 degrees at fast_hot and 257 us of recovery there, three give 62.9 degrees and 166 us (schematic, loop and recovery testbenches). The high range loses about 3 degrees to the gate filter, and ENC rose from 344 to 346 e-.

14. Charge transfer
===================

INT's 10 to 90% fall after a 4 fC pulse takes 73 ns at tt (gain testbench, schematic), against an aim of 30 ns, and the 100 ns CR-RC loses 8.5% of the pulse. The transfer time constant is about C_det / (g_m2 (1 + A)) plus C_c / g_m2, where C_c is the booster input's gate-drain and M2's gate-source capacitance. Both terms are set by I_B, which the parallel noise holds at 0.2 uA, and by the booster gain A. Four changes were tried at tt on the schematic, none of them kept:

.. list-table::
   :header-rows: 1

   * - Change
     - INT 10 to 90%
     - Reason it was not kept
   * - Booster input W = 50 instead of 100
     - 59 ns
     - g_m and A fall with C_c, so the first term grows
   * - M2 W = 2, L = 0.5 instead of 4 by 1
     - 70 ns
     - C_p rose by 0.8 fF
   * - Booster load doubled
     - 67 ns
     - 46 uA more supply current for 6 ns
   * - Booster input W = 30
     - 57 ns
     - far from the aim, with more series noise

The aim needs a larger I_B (more parallel noise) or a higher booster gain (the ringing of section 5), so the transfer time and the ballistic deficit stayed listed as open, with their figures. None of these changes removed the booster input's overlap, which the loop multiplies on IN. The redesign of sections 51 to 58 did, and both rows are met.

15. Testbenches read before the channel settled
===============================================

At the crossing ss, 3.0 V, 85 C, the gain, loop, booster and power testbenches printed no figure (OUT drifted 48 to 64 mV over the last 200 us), and the train read 11.8%, because the channel settles 1.97 ms after the supply ramp there (startup testbench). Every testbench now measures from 3.5 ms after power-up, and the train starts at 3 ms. The crossing's figures then read normally (train 1.3%).

16. Range bank layout
=====================

- Contact centres fell on half-grid points and each edge was snapped on its own, which gave 0.165 um licon spacing in the tap rings. The centre is now snapped first.
- Magic's 0.76 um n-tap to p-tap rule, which the KLayout deck does not have, failed where the switch's n-well ring stood 0.61 um from the p-tap rings beside it. The gap was widened.
- Two met1 stubs (ON against a VDD ring stub, and the C_b gate bar against XPK's CB stub) stood 0.32 um apart. The ring tap was moved and gate-bar taps near other CB stubs are skipped.
- The first extraction gave 1.15 times 3 C_p with 36 non-MIM units, because CB carries about 40 fF of plate fringe and wiring. Twenty-nine units give 1.00 in the range bank testbench on the extracted layout.

17. Bias loop layout
====================

- Contact rows centred on half-grid points rounded to 0.165 and 0.175 um squares on R_z's heads (34 licon.2 and 86 licon.3 errors in both decks). Each row's first centre is now snapped to the 5 nm grid.
- The third follower sink did not fit beside the clamp, so the sink row moved under R_z, which was re-cut from 29 to 33 segments of 78.335 um.
- The follower's gate, contacted along its whole width with 0.44 um of poly past the diffusion, put 1.78 fF of wiring on INT and took the channel's tt ratio to 3.888. A single contact on a narrow poly tab brought INT's wiring to 1.01 fF.

18. Gain after extraction
=========================

With the range bank and bias loop extracted, gain_hi read 7.96 mV/fC at slow_cold against the 8.0 limit (8.87 at tt, 9.80 at fast_hot, gain testbench), because C_p rose to 46 fF and Magic counts about 84 aF/um^2 of met4 to met3 coupling over each MIM unit on top of the device itself. A 5.5 um unit for the whole array gave 10.00, 9.00 and 11.01 mV/fC at tt, slow_cold and fast_hot with the integrator still on its schematic, and 10.06, 9.14 and 11.10 with the integrator extracted. The unit is now 5.6 um, which gives 9.81, 8.92 and 10.84 mV/fC with the three blocks extracted (signoff run of the channel). It is below the 6 um of the plan, which raises the edge part of the MIM corner spread from 3.1% to 3.3%.

19. Integrator layout
=====================

- The li from a source column to its guard ring stopped 0.1 um inside the diffusion, and for some widths the column's li started higher, which left a 0.035 um gap between two pieces of one net (li.3 in both decks). The li now runs to the column's end contact.
- LVS counted 11 NMOS and 7 PMOS in the layout against 10 and 6 in the schematic, because netgen keeps end dummies whose gate is on a rail and whose sides are on a signal net. The four dummies of the booster pair and its mirror stand in the schematic as repeated instances, with their sides on PC so that they load the compensation node and not PD.

20. Input fit of the model
==========================

The model first described the input regulated cascode as g_m2 (1 + A / (1 + s tau)) + s C_in and fitted it to the current transfer from IN to INT between 300 kHz and 300 MHz. The fit found no booster gain at tt, because the cascode's input admittance has a negative imaginary part up to 10 MHz (an apparent -88 fF), and the booster's later poles turn its real part negative above 100 MHz. The model then took Y = g_in + s C_in fitted up to 10 MHz (37.7 uS and -88 fF at tt, 0.2% residual), which covers the transfer's own corner. Section 26 replaces it.

21. Buffer gate on INT
======================

The first model gave a transfer time of 53 ns at tt against 73 ns in the channel transient, and a ballistic deficit of 4.8% against 7.8%. The capacitance at INT with the loop held rises from 22 fF at 100 kHz to 91 fF at 100 MHz, because the buffer's 70 fF gate is bootstrapped only below the buffer's 9 MHz pole. The model now couples INT to OUT through the buffer's gate, fitted from the buffer testbench's input admittance with its measured gain, and gives 77 ns against 71 ns at tt.

22. Simulator tolerance in pulse heights
========================================

At the default tolerance (reltol = 1e-3) the gain testbench read 9.81 mV/fC at tt and the train testbench 1.24%, with 1 fC pulses 1.2% high and no order among the other heights. The simulator moves OUT by about 0.1 mV on its 0.9 V baseline at that tolerance, which is 0.25% of a 4 fC pulse and 1% of a 1 fC one. At reltol = 1e-5 the gain reads 9.74 mV/fC and the train 0.46% at tt, and the model agrees with the channel transient within 0.1% instead of 0.85%. The gain and train testbenches and the model's channel transient now run at reltol = 1e-5, which costs a few seconds each.

23. Operating-point check under mismatch
========================================

In the first 30-seed run of the model bench, sample 2 stopped because the buffer testbench's OUT sat 6.2 mV from the channel's. Each block testbench draws its own mismatch, so a 5 mV check against the channel transient of the same seed fails for ordinary offsets. The check stays at 5 mV without mismatch and widens to 50 mV, about seven times the baseline's sigma, under mismatch.

24. Follower cut-off in the model
=================================

The model first clipped the loop follower's current at its sink current and kept it linear above. Its shaped pulses then fell below zero 26% deeper than the transistors' after the peak, because a 40 mV pulse leaves about a third of the follower's current flowing, not none. The follower now follows the weak-inversion law I_0 exp(V_GS / n U_T), with I_0 the sink current and n U_T = I_0 / g_m from the loop testbench. The shaped undershoot is then 7% (high range) and 4% (low range) deeper than the transistors', and the recovery to 1% reads 119 and 199 us at tt against 117 and 198 us in the recovery testbench.

25. Input cascode as a linear conductance
=========================================

With the input cascode as a fixed conductance, the model's transfer time was 77 ns at tt against 71 ns in the channel transient. M2 runs in weak inversion at the PMOS source's 165 nA, and its booster multiplies IN's fall, so a 4 fC pulse on 1 pF drives it to about 2.5 times its small-signal current. The cascode now follows I exp(g_in V / I) about that current, and the transfer reads 71 ns at 1 pF.

26. Detector loading in the model
=================================

The detector testbench gave transfer times of 62, 70 and 89 ns with 0.5, 1 and 2 pF at tt, while the model of section 20 gave 51, 71 and 119 ns. The admittance that the model took from one detector was not the input's own, because part of the current that IN's fall draws through the booster input's Miller capacitance reaches INT and the rest does not. The node testbench now measures the transfer with 1 pF and with 2 pF, which separates the input's admittance (91.7 uS and 1.08 pF at tt) from its transfer to INT (91.7 uS less s 321 fF). The model then gives 60, 69 and 88 ns.

27. Start pull-ups on NB
========================

The supply testbench gave +0.6 dB from VDD to OUT near 22 kHz at every corner, with the integrator, bias loop and range bank extracted. With the supply split by block and by bias line at tt, the two 200 um pull-up chains of CLAMP and START carried their gates on NB, and their gate capacitance to a channel on VDD moved NB by 19 mV per volt of supply behind NB's 1 MOhm filter. NB sets the feeds of PB3 and PBN, so M3's current followed. The chains now take their gate from IREF, which equals NB at DC and is driven by the reference diode.

28. Constant-g_m cell on the supply
===================================

In the same split, NSF followed VDD at 0.14 V/V near 20 kHz. XN21's wide drain loaded the cell's mirror node, which then lagged VDD, and the lag reached NSF through the cell. A cascode (XN22, W = 4, L = 4, gate on IREF) now isolates XN21's drain, and NSF carries two 30 um MIM units to VSS.

29. Filter resistors of the PMOS lines on VSS
=============================================

PB3 and PBN must move with VDD as one node, because M3 and the booster load turn any difference into current on INT. Their 3 MOhm filter resistors had their bodies on VSS and their wiring estimate was 20 fF to VSS, which held the lines back against VDD. The resistor bodies are now on VDD (drawn over an n-well on VDD), each line has four 30 um MIM units to VDD, and the lines are to be routed over a met1 strip on VDD (estimate 15 fF to VDD and 5 fF to VSS). The worst gain from VDD to OUT is -20.8, -21.7 and -20.0 dB at tt, slow_cold and fast_hot (extracted, supply testbench). Six attempts are recorded among the attempt records on the supply rejection. The fast_hot figure holds with 0.02 dB to spare, and without the VDD strip under the lines it reads -19.6 dB, so the drawn bias tree must keep that routing.

30. Loop follower's deep n-well on VDD
======================================

The extracted bias loop had 4.2 fF from G to VDD, the follower's p-well (on G) over its deep n-well (on VDD). The deep n-well is now tied to G through its tap, and the extracted capacitance from G to VDD is 0.44 fF. The bias loop's own configuration ends SIGNOFF PASS with the change.

31. Integrator's PX node and input well (open)
==============================================

Above the loop's crossover the supply still reaches OUT through PX. About 6.6 fF from PX to VSS and NB (mostly M4's own n-well) is charged from INT through M4 as PX follows VDD. In a copy of the extracted netlist, moving that capacitance onto VDD gave -23.5 dB at tt. M2's deep n-well (3.6 fF from IN to VDD) partly cancels it, so moving that well alone to a quiet node made the channel worse (-17.2 dB at tt). The input-referred charge from the supply at 1 MHz is 40 e- per mV at tt, against an aim of 5. Both need a change of the drawn integrator, which was not made.

32. Shaper's first peaking time
===============================

The first shaper peaked at 120 ns with a step gain of 0.986 at tt. The amplifier's output device overlaps its gate (SUM) by about 31 fF, which adds to C_f, and the amplifier itself delays the step by about 8 ns. C_f's MIM unit was cut from 186 to 143 fF and both resistors shortened (R_d to 137 um, R_f to five sections of 87 um), which gives 101 ns and 1.100 at tt.

33. Trim reference spread
=========================

The first mid-scale reference was a current mirrored from a narrow NB sink into 1.3 MOhm and a diode, and TRIM's sigma over 30 samples was 22 mV, mostly the current's mismatch times its I R. The level now comes from two weak-inversion NMOS diodes, fed by a degenerated sink through a long PMOS mirror. TRIM's sigma is 1.4 mV and SOUT's 2.6 mV (shaper testbench, 30 samples at tt, schematic).

34. Amplifier bandwidth at fast_hot
===================================

With an L = 2 PMOS load the mirror pole cost 8% of the unity-gain frequency, which read 29.0 MHz into the load at fast_hot. The load is now L = 1.2 and the tail 29 uA, for 31.2 MHz at fast_hot and 98 uW at tt.

35. Shaper loop read from two node voltages
===========================================

The first loop testbench divided the voltages on both sides of a break and read a crossover of 23 MHz at tt. The pair's gate-source capacitance feeds the tail into SUM, which that reading misses. The loop is now opened with a Tian probe in a copy of the shaper held in the testbench, and reads 13.6 MHz. The testbench prints no figure unless its copy's transfer from OUT to SOUT equals the block's.

36. Shared nodes in a linearity check
=====================================

A first linearity check of the shaper drove four shapers with steps of 10 to 200 mV from one bias tree and one trim reference. The step gain rose by 3.5% from the smallest to the largest step, because the large steps kicked the shared NB and TRIM. With a bias tree and reference for each shaper the gain varies by 0.24% at fast_hot. Each column has its own reference, and NB's share was ruled out in the column (attempt record "the amplifier's tail bias filtered").

37. Shaped pulse heights depend on the charge
=============================================

The column's charge train at SOUT reads 2.03% at tt and 3.97% at fast_hot against a 2% limit, and the shaped ratio 3.79 to 3.90 against 3.88. The shaper is linear to 0.24%, but the channel's OUT reaches its peak sooner for large pulses (section 25), and a 100 ns shaper reads such pulses high. An ideal 100 ns CR-RC on the column's OUT reads +2.28% at fast_hot already. Three attempts at the shaper are recorded among the attempt records on the shaped train and ratio, and the rows were out of reach until the channel's charge transfer was faster (section 14). With the input of section 51 both rows are met.

38. A flat record read as a pulse
=================================

A known-answer test of the shaped train post script fed it falling pulses where it expects rising ones, and the height code returned 2e-16 V for each, a rounding residue that passed its check for a positive height, and read an error of 300%. A height must now exceed 1 uV.

39. Model's shaped gain from OUT's pulse into 1 pF
==================================================

The first shaped gain of the model passed its OUT pulse, fitted into 1 pF, through the fitted shaper, and read 1.4% low at tt. With the buffer's open-circuit output in place of OUT it still read 2.35% low at fast_hot, with SOUT's peak 9 to 12 ns late. Into the shaper OUT follows INT sooner than into 1 pF, so the buffer's 70 fF gate on INT is bootstrapped sooner and INT itself falls faster. The model now solves the channel's equations with OUT loaded by the buffer's output resistance and capacitance and by C_d and R_d (the column's matrix), and agrees with the column transient within 0.13% at every corner.

40. Shaper time constants from one step
=======================================

A step response with two time constants is symmetric in them, so one step at OUT cannot tell tau_d from tau_f, and the current into C_d was not one exponential either (12% misfit), because the virtual ground moves in the first tens of ns. The shaper's model testbench now runs a second shaper behind 100 kOhm more, which lengthens tau_d alone, and fits both responses together. Two poles alone missed the step by 2.3%, from the amplifier's delay and the first feedthrough, and a lag term brings the misfit to 0.4 to 0.9%.

41. Breakpoints of a pulse source
=================================

In the column's model testbench ngspice set no breakpoints at the PULSE source's edges, and the time steps through SOUT's peak were too coarse for the time to peak. A zero-valued PWL source with breakpoints every 5 ns through the peak now sets them.

42. Binary-weighted trim sources
================================

The first trim DAC weighted its bits by the widths of PMOS sources (w = 0.5 to 16 um, two L = 20 sections each) into one 100 kOhm resistor. The trim transfer testbench at tt read 1.61 mV for code 1 in place of 0.78 mV, and steps back of up to 3 mV at codes 4, 8, 16 and 32, because the narrow 5 V PMOS carries up to twice its share of current per um. The six bits now have equal sources of w = 4, and each enters a tap string 2^k sections above the diode stack, so the weights come from the string's lengths.

43. End resistance of the tap string
====================================

With sections of 11, 11, 22, 44, 88 and 176 um, the taps of bits 2 to 5 read 2 to 7% below their share of the string, because every section carries its heads' resistance (about 1 um of body each). Each section is now 1 um shorter, and the transfer is linear to 0.05 LSB at every corner (trim transfer testbench).

44. Level shifter leakage from DVDD
===================================

With the DVDD inverters at L = 0.15, DVDD leaked 35 nA per shifter at fast_hot with code 63 through the off pfet_01v8. Both inverter devices are now L = 0.5, which leaves a few pA, and the slowest edge grew by about 0.5 ns (development testbench of the level shifters, not kept in the project).

45. Control-language traps in the trim testbenches
==================================================

Three testbench faults were met. A vector made before a reset is gone once the next operating point makes a new plot, so the search kept its values in control variables. A reset reloads the deck's own temperature, so the drift points change the temperature option between operating points without a reset. A file name written as ``ac_$code.raw`` is read as a variable called ``code.raw``, so the noise testbench writes ``ac_{$code}.raw``.

46. Detector leakage on an unpowered input
==========================================

The first power-up testbench drew the detector's 1 nA from IN from the start, also in the column whose VDD comes 1 ms late. With the channel unpowered, IN fell below ground until its junctions conducted, and the simulator took over 4,000 steps in the first 150 us. The run took 7 minutes at fast_hot and 15 minutes inside a sign-off run. That column's leakage now ramps with its own VDD, and the testbench takes about 30 s.

47. A load on the last shift edge
=================================

The first loading testbench raised LOAD at the 12th rising edge of SCLK, the one that was to shift the frame's last bit. That edge loaded the chain instead, one bit short, and column A took code 58 in place of 52 (an error of about 6 LSB). The register acts on the level of LOAD at each rising edge, so LOAD must hold a rising edge of its own after the frame. The testbench now changes SDI and LOAD at SCLK's falling edges and loads on the 13th rising edge, and the datasheet's protocol states the extra edge.

48. A clock doubled by the input bridge
=======================================

With an input bridge whose two thresholds left a band between them, SCLK's edges passed through an unknown state, and Icarus counted both the step from 0 to unknown and the step from unknown to 1 as rising edges. In a small test circuit, three clock edges shifted the chain six times. The bridge now has one threshold at DVDD/2.

49. Traps of the d_cosim testbench
==================================

Four traps were met in the loading testbench. A failed compile of the RTL does not stop ngspice, which runs on with the register's outputs at 0 and logs "Unable to open input file". signoff voids such a run on that message, but a run by hand must be read for it. An iverilog 12 in /usr/bin writes files that the vvp 13 under ngspice's bridge refuses, so CI now stops unless the iverilog on PATH is version 13. Measures keep six digits, 1 uV on a 1.6 V baseline, so the testbench measures SOUT in mV from a round level. At slow_cold the static column still drifted 0.1 mV 1 ms after power-up (0.14 LSB of error), so the frame starts at 2 ms, as the other column testbenches settle.

50. Port buffers from delay cells
=================================

Left to itself, the flow's port buffering put the delay cell clkdlybuf4s15_1 on every port of the trim register. On SDO it spent 1.1 ns of the 4 ns output budget at the slow corner, and the setup slack there was 0.235 ns. The configuration now names sky130_fd_sc_hd__buf_2 for the port buffers, which gives 0.768 ns and cuts the cell area from 8642 to 8238 um^2 (flow bench).

51. The input as a second-order loop
====================================

The current that reaches INT after a detector pulse follows 1 / (1 + s tau1 + s^2 tau2), with tau1 = (C_m + C_IN / A0) / g_m2 and tau2 = C_IN / (A0 w_BO g_m2). C_m is all the capacitance between IN and BO, C_IN the rest of IN's, A0 the booster's gain and w_BO its output pole. The damping tau1 / (2 sqrt(tau2)) falls as one over the square root of g_m2, and g_m2 rises steeply with M2's current at the peak of a large pulse. The first channel was slow at rest because its booster input's overlap and M2's gate made C_m about 36 fF, which the loop multiplies by 1 + A0.

The input loop testbench (``make unit-input_loop CORNER=...``) holds INT, turns M1 off and draws M2's whole current from IN with a bench source, at rest (0.165 uA) and at the peak currents of 4, 20 and 80 fC pulses (0.45, 2.2 and 8.9 uA more). It reads tau1 and tau2 from the current reaching INT at 5 MHz against 10 kHz. The table gives the first channel's integrator, from its schematic, run by the same deck on 2026-12-25.

.. list-table::
   :header-rows: 1

   * - Corner
     - tau1 at rest (ns)
     - Damping at rest
     - 4 fC
     - 20 fC
     - 80 fC
   * - tt
     - 25.1
     - 1.55
     - 0.96
     - 0.57
     - 0.38
   * - slow_cold
     - 17.5
     - 1.31
     - 0.79
     - 0.47
     - 0.32
   * - fast_hot
     - 33.5
     - 1.80
     - 1.15
     - 0.69
     - 0.45

A 30 ns transfer at fast_hot, pulse width included, needs tau1 near 13 ns there, which is about 115 uS of input conductance with 1 pF in a first-order input. The cascode on the booster input takes the overlap out of C_m, but with nothing else changed the damping at the 80 fC peak falls below 0.2 (section 52). The window comes from three changes taken together. M2 at W/L = 1/4 leaves weak inversion at the peak, so its g_m rises about sevenfold from rest to 8.9 uA instead of twenty times. A 16 fF MIM sets C_m, so that tau1 is about C_m / g_m2 at rest and shrinks less than g_m2 grows at the peak, because M2's own gate to IN grows with its current. With both cascodes, A0 is 300 to 450, the booster integrates on BO, and C_IN / A0 stays below 4 fF, so a 2 pF detector barely moves tau1. The table gives the redrawn integrator, extracted, from the same deck.

.. list-table::
   :header-rows: 1

   * - Corner
     - tau1 at rest (ns)
     - Damping at rest
     - 4 fC
     - 20 fC
     - 80 fC
   * - tt
     - 14.8
     - 1.08
     - 0.84
     - 0.67
     - 0.63
   * - slow_cold
     - 13.7
     - 1.12
     - 0.90
     - 0.75
     - 1.32
   * - fast_hot
     - 16.0
     - 1.06
     - 0.82
     - 0.63
     - 0.53

At slow_cold and 3.0 V the 80 fC peak lifts BO to about 2.6 V, the load's cascode leaves saturation, and the loop's gain falls, which raises the damping. The booster testbench's 8 uA cases read about 97 degrees there for the same reason. The input's conductance at 1 MHz is 620 to 900 uS (input testbench), far above the first-order 115 uS, because C_m (1 + A0) now sits behind the booster's output pole. No row had to yield. The tightest are the transfer time at fast_hot (27 ns against 30), the peak margin at fast_hot (49.8 degrees against 45) and the column power at tt (383 uW against 400), from the runs named in the README.

52. A cascode alone rings at the peaks
======================================

The first cut cascoded the booster input (an NMOS of W = 20 on a diode-fed gate) and its load (a PMOS of W = 20), with M2 kept at W = 4, L = 1 and no capacitor between IN and BO. In a copy of the booster's unit testbench with 2.2 and 8 uA drawn through M2, run at tt on the schematic outside the project's testbenches, the input loop's margin was 36 to 42 degrees at rest, 7 to 8 degrees with 2.2 uA through M2 and -1 to 1 degree with 8 uA. M2's g_m rose from 3.7 to 79 uS, and the booster's gain of 690 put the loop's crossover on the booster's own pole. M2 at W = 1, L = 4 (g_m 2.4 to 17 uS), a 16 fF MIM from BO to IN and cascodes of W = 4 and W = 5, which leave about 20 fF of other capacitance on BO, raised the 8 uA case to 49.8 degrees at fast_hot, extracted.

53. A pole-setting resistor starved the booster
===============================================

A resistor from BO to VSS was tried to set the booster's gain and pole, in the same unit testbench copy at tt. The booster load is a current source, so the resistor took BO / R of its current from the input device: with 100 kOhm MB fell from 51 to 36 uA, and with 30 kOhm to 4 uA and a gain of 2. The booster now has no conductance of its own on BO. It integrates on C_m and BO's capacitance, and its gain is set by the two cascodes.

54. A higher load cascode gate starved the booster load
=======================================================

With the load cascode's gate line from a PMOS diode of W = 1, L = 8, PCB sat near VDD - 1.9 V, the cascode's source rose to within 0.2 V of VDD, and the booster load left saturation. MB's current fell from 54 to 34 uA at slow_cold in the unit testbench copy, and the peak margins with it. The diode is now W = 0.42, L = 20, which keeps PCB near VDD - 2.5 V. The load then stays in saturation at rest, and at an 80 fC peak at slow_cold the cascode leaves saturation first (section 51).

55. INT behind the buffer's gate
================================

With the new input, the charge reached M2's drain within 18 ns (10 to 90% of M2's excess charge in a channel transient at tt on the schematic, outside the project's testbenches), but INT's fall took 55 ns. The buffer's 70 fF follower gate (W = 8, L = 4) is bootstrapped only below its pole of about 9 MHz into 1 pF, so during the transfer INT carried that gate as well, and then lost charge to it as OUT caught up. The follower is now W = 8, L = 1, with a gate near 17 fF and a pole near 20 MHz, and INT's fall took 23 ns at tt in the gain testbench with the integrator from its schematic. The follower's V_T mismatch doubles, and the baseline sigma went from 4.89 to 5.18 mV extracted (30 samples at tt).

56. Range ratio after M2's narrower drain
=========================================

M2's narrower drain and the shorter follower took about 3 fF off INT, and the range ratio rose to 4.125 at fast_hot on the schematic, against 4.12. One 2 fF MOS unit on INT, the range bank's own unit, placed in the buffer's schematic, brings it to 4.056 on the schematic and 4.025 extracted.

57. The model's input fit
=========================

The model bench's input fit of Y = g + sC read a residual of 12.8% at fast_hot and stopped. Below the booster's output pole the new input's admittance holds C_m (1 + A0) behind that pole, which reads as a negative capacitance of 4 to 10 pF at 1 MHz. The model now places the cascode's current and C_m (1 + A0) behind one lag, IN's voltage through tau_booster, and fits T = g_in / (1 + s tau_booster) - s c_transfer first and then the rest of Y. Fitted from 300 kHz to 3 MHz, the extracted integrator still read 6.0% at tt, because below 1 MHz the booster's finite gain adds a slow doublet. From 1 to 5 MHz, about the input's own time constant, the fit holds and the model's gains agree with the channel within 0.38% (model bench at all three corners).

58. Column power at 399 uW
==========================

With the booster load at W = 12, L = 1 (about 62 uA at tt, extracted) the column drew 398.8 uW at tt, against 400. The load is now W = 11, which gives 383 uW and costs the peak margin about 2 degrees at fast_hot.

59. The booster load's conductance at slow_cold
===============================================

The review's budget for the conductance from BO to VDD is 0.6 uS. From the operating point of the integrator's schematic (outside the project's testbenches), the cascoded load gives 0.57 uS at tt and 0.37 uS at fast_hot, but 1.8 uS at slow_cold. PCB comes from a weak diode whose V_SG grows at -40 C, so PCB sits near 0.55 V there, BO at rest (1.95 V) is above PCB plus the cascode's threshold, and the cascode works at the edge of saturation. Three loads were tried in the booster's unit testbench copy. A shorter diode (L = 12 to 16) brought slow_cold to 0.8 to 1.2 uS. A cascode of W = 8 to 16 with it reached 0.5 uS. A load of W = 26, L = 2 with the L = 12 diode gave 0.15 to 0.45 uS at every corner. Each took 4 to 8 degrees off the 8 uA margin at fast_hot (38 degrees for the last, schematic), because at an 8 uA peak BO rises about 0.7 V, the cascode of today's load leaves saturation, and the load's conductance then damps the loop. The pole-setting conductance that the plan puts on VSS instead slowed the input at rest (section 53 and, with 200 to 400 kOhm to VCB, a booster gain of 28 to 48). The load stays as it is, and the conductance at slow_cold is listed in signoff/pending. Its share of the supply charge into IN is in the README.
