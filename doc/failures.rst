=====================================
sutter-charge design failures
=====================================

Each failure met while the first transistor channel was built is given with its cause and fix. Figures are from the schematic at the corner named.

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
