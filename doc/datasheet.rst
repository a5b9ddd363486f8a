=====================================
sutter-charge datasheet
=====================================

sutter-charge is a charge-sensitive preamplifier channel for the readout columns of an X-ray imaging sensor, built on SKY130 with the kit's 5 V devices (g5v0d10v5) for a 3.0 V to 3.6 V supply over -40 C to 85 C. The channel has two pin-selected charge gains, 10 mV/fC and 2.5 mV/fC, no trim, and drives the next stage's 1 pF sampling capacitor.

Figures in this datasheet come from three kinds of run, and each table says which.

- Extracted: ``signoff run signoff/sutter_charge.toml`` or ``signoff sim signoff/sutter_charge.toml BENCH``, on 2026-12-25, with the integrator, the bias loop and the range bank simulated from their Magic-extracted layouts and the bias tree and the buffer from their schematics with junction areas and estimated wire loads. The INT route between blocks is a 6 fF estimate (section 9).
- Model: the Python model of section 6, with its parameters fitted from the block testbenches of the same extracted run at the same corner.
- Corners are those of the specification: tt (tt, 3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, high resistors and capacitors) and fast_hot (ff, 3.6 V, 85 C, low resistors and capacitors).

1. Description
==============

The detector current enters the source of an NMOS regulated cascode (M2 with its booster) and is integrated open-loop on the range capacitance at its drain, the node INT. A PMOS regulated cascode (M3 and M4 with their booster) supplies the bias current into INT from above. Both cascodes give INT an incremental resistance of 0.7 to 2.8 TOhm, so INT behaves as a capacitor over the signal band. A slow source-follower loop senses INT and steers the gate G of the input sink M1. It holds the DC level of INT and absorbs the detector leakage, and its dominant pole (R_z and C_F) lies far below the signal band. The reset therefore follows the loop and not the spread of the cascodes' resistance. A source follower buffers INT to OUT.

The channel is unipolar: the detector collects electrons, current flows out of IN, and OUT falls by the charge times the gain. RANGE selects the high range (C_a on INT) or the low range (C_a with C_b, three times the high range's capacitance).

::

  IREF ──> [bias tree] ── NB, PB3, PBN, NSF, CLAMP ──> every block
                                   │
  IN ──> [integrator: M1 │ M2 + booster ── INT ── M4 + booster │ M3] ──INT──> [buffer] ──> OUT (1 pF)
          ^ G                          │
          │                      [range bank] <── RANGE
          └──── [bias loop: follower, R_z, C_F, clamp] <── INT

The channel has no logic. RANGE is a static pin decoded by a transistor inverter inside the range bank.

2. Pins
=======

The table lists the channel's pins.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD
     - supply
     - 3.0 V to 3.6 V
   * - VSS
     - supply
     - ground
   * - IN
     - input
     - detector node, electrons collected (current out of IN)
   * - RANGE
     - input
     - low selects 10 mV/fC, high selects 2.5 mV/fC (static)
   * - IREF
     - input
     - 10 uA reference current into the chip
   * - OUT
     - output
     - falls by charge times gain, baseline near 0.89 V at tt

3. Operating conditions
=======================

The channel is specified under the conditions below. The testbenches apply them with a real source impedance and real edges.

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
     - Testbench source
   * - Supply VDD
     - 3.0 V to 3.6 V
     - ramped from 0 in 100 us, then static
   * - Temperature
     - -40 C to 85 C
     -
   * - Detector capacitance
     - 1 pF (0.5 pF to 2 pF in the model)
     - capacitor on IN
   * - Detector leakage
     - 1 nA (out of IN)
     - current source on IN
   * - Charge pulse
     - 1 ns edges, 8 ns flat
     - trapezoidal current out of IN
   * - Reference current IREF
     - 10 uA into the chip
     - current source with 100 MOhm in parallel
   * - RANGE
     - 0 V or VDD, static
     - through 10 kOhm
   * - Load on OUT
     - 1 pF
     - capacitor
   * - Shaper for noise figures
     - ideal CR-RC, 100 ns peaking time
     - applied to OUT in post-processing

4. Electrical characteristics
=============================

The table gives the channel's figures at the three corners, extracted, from ``signoff run signoff/sutter_charge.toml`` on 2026-12-25 unless a row names another run. Rows marked tt only are taken at the typical corner alone, as the specification sets them. Mismatch figures use 30 fixed seeds at tt.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Source
   * - High-range charge gain (mV/fC)
     - 8 to 12
     - 9.74
     - 8.83
     - 10.70
     - gain testbench, 4 fC
   * - Low-range charge gain (mV/fC)
     -
     - 2.427
     - 2.215
     - 2.660
     - gain testbench, 16 fC
   * - Gain ratio
     - 3.88 to 4.12
     - 4.012
     - 3.987
     - 4.022
     - gain testbench
   * - C_p on INT at 3 MHz (fF)
     -
     - 44.8
     - 42.6
     - 47.1
     - gain testbench
   * - Worst pulse-height error of the charge train (%)
     - at most 5
     - 0.46
     - 0.44
     - 0.27
     - train testbench, both ranges
   * - ENC, 1 pF, 1 nA, 100 ns CR-RC (e- rms)
     - at most 500
     - 341
     - 307
     - 372
     - noise testbench at tt, the model bench's noise testbench at slow_cold and fast_hot
   * - OUT baseline (V)
     -
     - 0.887
     - 1.010
     - 0.768
     - ``signoff sim ... power``
   * - OUT baseline sigma (mV)
     - at most 8
     - 6.90
     -
     -
     - baseline testbench, tt only
   * - High-range gain sigma over mean
     - stretch, at most 0.01
     - 0.00053
     -
     -
     - gain testbench, tt only
   * - Baseline shift from 0 to 1 nA leakage (mV)
     - at most 100
     - 1.80
     - 1.52
     - 2.04
     - leakage testbench
   * - Largest detector leakage (nA)
     -
     - 165
     - 164
     - 164
     - model (PMOS source current)
   * - Bias-loop phase margin, high range (deg)
     - at least 45
     - 65.2
     - 61.6
     - 67.1
     - loop testbench
   * - Bias-loop phase margin, low range (deg)
     - at least 45
     - 67.5
     - 69.8
     - 63.9
     - loop testbench
   * - Bias-loop crossover, high and low range (kHz)
     -
     - 33.8, 9.4
     - 37.4, 10.7
     - 31.9, 8.9
     - loop testbench
   * - Input booster phase margin, 1 pF (deg)
     - at least 45
     - 94.6
     - 93.4
     - 95.6
     - booster testbench
   * - Input booster phase margin, 0.5 pF (deg)
     -
     - 96.3
     - 95.4
     - 97.0
     - booster testbench
   * - Load booster phase margin (deg)
     - at least 45
     - 64.1
     - 68.2
     - 61.2
     - booster testbench
   * - Supply power, reference included (uW)
     - at most 400 (tt)
     - 242
     - 197
     - 291
     - power testbench at tt, ``signoff sim ... power`` at slow_cold and fast_hot
   * - Start-up time to 5 mV of the operating point (ms)
     - at most 20
     - 1.63
     - 1.91
     - 1.46
     - startup testbench, the later of two ramps
   * - Recovery to 1% of a full-scale pulse, high range (us)
     - at most 250 (own row)
     - 117
     - 118
     - 109
     - recovery testbench, 20 fC
   * - Recovery to 1% of a full-scale pulse, low range (us)
     - at most 250 (own row)
     - 198
     - 218
     - 173
     - recovery testbench, 80 fC
   * - Overshoot after a full-scale pulse, high and low range (%)
     -
     - 6.7, 12.6
     - 6.2, 10.3
     - 7.8, 14.7
     - recovery testbench
   * - Pulse-rate limit, high and low range (kHz)
     -
     - 8.4, 5.0
     - 8.4, 4.6
     - 9.1, 5.8
     - model, the inverse of the recovery time
   * - Charge-transfer time, INT 10 to 90% after 4 fC (ns)
     - aim 30 (not met)
     - 71
     - 49
     - 93
     - gain testbench
   * - Ballistic deficit behind a 100 ns CR-RC (%)
     - aim 3 (not met)
     - 7.4
     - 4.3
     - 10.9
     - gain testbench
   * - Gain from VDD to OUT at 1 kHz, 100 kHz, 1 MHz (dB)
     -
     - -25.0, -8.2, -16.9
     - -23.6, -8.7, -17.8
     - -27.0, -7.6, -16.1
     - supply testbench, ``make curves``
   * - Highest gain from VDD to OUT (dB, at kHz)
     -
     - +0.6 at 22
     - +0.6 at 25
     - +0.5 at 20
     - supply testbench, ``make curves``

The channel holds every limit of the specification at the three corners and in the 30-seed run, and the ENC of 341 e- misses only the 300 e- stretch aim. The charge-transfer time and the ballistic deficit miss the aims of their own rows (section 9).

The supply rejection is weakest near the bias loop's crossover, where the gain from VDD to OUT reaches about 0 dB. A supply ripple there moves the baseline one for one, so the supply must be kept quiet between 5 kHz and 100 kHz.

4.1 Operating point
-------------------

The table gives the node voltages after power-up, extracted, from ``signoff sim signoff/sutter_charge.toml power --corner CORNER`` on 2026-12-25.

.. list-table::
   :header-rows: 1

   * - Node
     - tt
     - slow_cold
     - fast_hot
   * - IN
     - 0.767 V
     - 0.897 V
     - 0.653 V
   * - INT
     - 1.986 V
     - 2.166 V
     - 1.814 V
   * - G
     - 1.393 V
     - 1.414 V
     - 1.358 V
   * - PX
     - 2.619 V
     - 2.363 V
     - 2.912 V
   * - OUT
     - 0.887 V
     - 1.010 V
     - 0.768 V

5. Power
========

The table breaks the supply power down by block, extracted, from the same power testbench runs (a second copy of the channel, wired as sutter_channel with each block's VDD through its own ammeter). The reference is the 10 uA drawn from VDD through IREF.

.. list-table::
   :header-rows: 1

   * - Block
     - tt (uW)
     - slow_cold (uW)
     - fast_hot (uW)
   * - Integrator (both boosters and cascodes)
     - 162.2
     - 125.3
     - 203.9
   * - Buffer
     - 33.0
     - 30.0
     - 35.9
   * - Reference current
     - 33.1
     - 30.1
     - 36.1
   * - Bias tree
     - 10.3
     - 9.4
     - 11.3
   * - Range bank (park bias)
     - 3.0
     - 2.2
     - 3.9
   * - Bias loop
     - 0.003
     - 0.002
     - 0.005
   * - Total
     - 241.6
     - 196.9
     - 291.1

The input booster's load (about 46 uA at tt) takes most of the integrator's share. It keeps the booster fast enough not to ring on a full-scale pulse (Design failures, section 5).

6. Channel model
================

The model (``sutter/model.py``) describes the channel by its node equations. Every parameter is fitted from block testbenches that the model bench runs at the same corner (``benches/model``, run through the command bench ``model`` of ``signoff/sutter_charge.toml``), with the drawn blocks extracted. One transient of the whole channel gives the transistor figures it is compared with.

6.1 Equations
-------------

- Charge gain: OUT falls by A_buf Q / C_hi at the peak, with C_hi = C_bank + C_rest in the high range and C_bank the switched bank in the low range. The peak is taken from the time response below, so the charge still on the detector and the reset's decay during the transfer are included.
- Time response: five nodes (IN, INT, G, the C_F plate, OUT). The input cascode loads IN with g_in + s C_in, where C_in holds the booster input's Miller capacitance, and passes g_in - s C_transfer of IN's fall on to INT. Its current follows I_B exp(g_in V_IN / I_B) about the PMOS source's current I_B, because M2 runs in weak inversion. INT carries C_hi and the cascodes' conductance 1/r_cc, and the buffer's gate couples INT to OUT, so INT carries its full capacitance until OUT follows the buffer's pole. The loop follower is I_0 exp(V_GS / n U_T) with n U_T = I_0 / g_m, so it is linear over a few tens of mV and cuts off on a larger pulse (the slew phase of the reset). G carries R_z to C_F, its own capacitance and M1's gate, and M1 returns g_m1 V_G to IN.
- Detector loading: the transfer from IN to INT has the time constant (C_det + C_in) / g_in, so the transfer time and the ballistic deficit grow with the detector, and more slowly than the detector alone would suggest.
- Reset: the time until OUT stays within 1% of a full-scale pulse, from the same time response. The pulse-rate limit is its inverse.
- Leakage: the loop moves G by I_leak / g_m1, so OUT shifts by A_buf I_leak / (A_sf g_m1 + 1/r_cc). M1 runs out of current when the leakage equals the PMOS source current.
- Noise: the channel's input-referred current noise from the .noise run is fitted by i_n^2 + (2 pi f C)^2 (e_n^2 + A_f / f) over 160 kHz to 16 MHz, and ENC^2 = (e^2/8)(i_n^2 tau + e_n^2 C^2 / tau) + (e^2/2) A_f C^2 with C = C_det + C_in.
- Linearity: the INT fall that stores the charge on the measured C(V) of the bank and of the rest of INT, through the buffer's measured DC transfer.

6.2 Parameters
--------------

The table gives the fitted parameters, from the model bench of ``make model-runs`` (``signoff sim signoff/sutter_charge.toml model --corner CORNER``) on 2026-12-25, extracted.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
     - Block testbench
   * - C_a, a lone 5.6 um unit (fF)
     - 66.1
     - 76.2
     - 56.9
     - bank
   * - Range bank on INT, high range (fF)
     - 79.8
     - 90.0
     - 70.4
     - bank
   * - Range bank on INT, low range (fF)
     - 387.7
     - 427.0
     - 350.9
     - bank
   * - Rest of INT at 100 kHz (fF)
     - 22.4
     - 22.8
     - 22.4
     - node
   * - C_p = C_hi - C_a (fF)
     - 36.0
     - 36.6
     - 35.8
     - bank and node
   * - r_cc at INT (GOhm)
     - 2758
     - 720
     - 1042
     - node
   * - g_in at IN (uS)
     - 91.6
     - 143.8
     - 63.0
     - node, two detectors
   * - C_in at IN (fF)
     - 1076
     - 1126
     - 1011
     - node, two detectors
   * - C_transfer, IN to INT (fF)
     - 321
     - 516
     - 212
     - node, two detectors
   * - g_m1 (nS)
     - 555
     - 656
     - 487
     - node
   * - M1 gate (fF)
     - 200
     - 200
     - 204
     - node
   * - Follower g_m (nS)
     - 17.4
     - 17.6
     - 18.1
     - loop
   * - Follower sink current I_0 (nA)
     - 1.04
     - 0.82
     - 1.26
     - loop
   * - R_z (MOhm)
     - 2.60
     - 2.78
     - 2.37
     - loop
   * - C_F (pF)
     - 20.9
     - 23.4
     - 18.6
     - loop
   * - Loop capacitance on G (fF)
     - 606
     - 681
     - 536
     - loop
   * - Buffer gain
     - 0.9964
     - 0.9974
     - 0.9945
     - buffer
   * - Buffer pole (MHz)
     - 8.9
     - 10.9
     - 7.8
     - buffer
   * - Buffer gate on INT (fF)
     - 70.1
     - 70.4
     - 69.8
     - buffer
   * - PMOS source current (nA)
     - 165
     - 164
     - 164
     - node
   * - White parallel noise (fA/rtHz)
     - 135
     - 122
     - 139
     - noise
   * - White series noise (nV/rtHz)
     - 6.5
     - 4.5
     - 8.3
     - noise
   * - 1/f series noise at 1 MHz (nV/rtHz)
     - 0.8
     - 4.2
     - 0
     - noise
   * - Noise fit residual (%)
     - 7.8
     - 4.5
     - 12.7
     - noise

The node testbench measures the transfer from IN to INT with a 1 pF and a 2 pF detector, which separates the input's own admittance from its transfer to INT. Most of C_in is the Miller capacitance of the booster's wide input device, so the input's time constant grows by only half as much as the detector. The noise terms are referred to C_det + C_in. C_p here is the capacitance that a charge pulse sees. The gain testbench's 3 MHz probe reads about 9 fF more, because the buffer's gate is only partly bootstrapped there.

6.3 Agreement with the transistors
----------------------------------

The table compares the model with the transistor runs, extracted, from the same ``signoff run`` (model bench, gain, recovery and leakage testbenches). The model's high-range gain is compared with the model bench's own channel transient, which the locked row model_gain holds within 5% at tt, and the project row model_gain_aim aims at 2% at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, model / transistors
     - slow_cold, model / transistors
     - fast_hot, model / transistors
   * - High-range gain (mV/fC)
     - 9.735 / 9.739
     - 8.832 / 8.833
     - 10.692 / 10.698
   * - Gain error (%)
     - 0.04
     - 0.01
     - 0.05
   * - Ratio
     - 4.008 / 4.012
     - 3.984 / 3.987
     - 4.016 / 4.022
   * - Transfer time (ns)
     - 69 / 71
     - 48 / 49
     - 92 / 93
   * - Ballistic deficit (%)
     - 7.3 / 7.4
     - 4.3 / 4.3
     - 10.8 / 10.9
   * - Recovery, high range (us)
     - 119 / 117
     - 120 / 118
     - 110 / 109
   * - Recovery, low range (us)
     - 199 / 198
     - 219 / 218
     - 174 / 173
   * - Baseline shift per nA (mV)
     - 1.80 / 1.80
     - 1.52 / 1.52
     - 2.05 / 2.04
   * - ENC at 1 pF, 100 ns (e- rms)
     - 363 / 341
     - 313 / 307
     - 414 / 372

The model's gain row (model_gain_hi, 8 to 12 mV/fC) holds at every corner. The planted fault that shrinks C_a's unit by 30% takes the model's gain out of that window, and the faults check of the same run found it failing both gain_hi and the model's row.

The model reads the transfer 1 to 2 ns faster than the transistors and the ballistic deficit within 0.1 points. Its ENC is 2% to 11% high. The three noise terms leave out the loop's parallel noise, which rises below 200 kHz and reaches 1.1 pA/rtHz at 100 Hz (section 7.3). The model's ENC was compared with the transistors only at 100 ns, and at longer peaking times, where more of that noise falls in the shaper's band, it can be expected to read low.

6.4 Detector loading and leakage
--------------------------------

The table gives the high range against the detector capacitance from the model, with the detector testbench (0.5, 1 and 2 pF, extracted) beside it, both from ``make loading`` on 2026-12-25.

.. list-table::
   :header-rows: 1

   * - Corner, C_det
     - Gain, model / transistors (mV/fC)
     - Transfer time, model / transistors (ns)
     - Ballistic deficit, model (%)
   * - tt, 0.5 pF
     - 9.736 / 9.747
     - 60 / 62
     - 6.4
   * - tt, 1 pF
     - 9.735 / 9.737
     - 69 / 70
     - 7.3
   * - tt, 2 pF
     - 9.730 / 9.720
     - 88 / 89
     - 9.7
   * - slow_cold, 0.5 pF
     - 8.832 / 8.836
     - 43 / 45
     - 3.9
   * - slow_cold, 2 pF
     - 8.830 / 8.825
     - 59 / 61
     - 5.4
   * - fast_hot, 0.5 pF
     - 10.695 / 10.712
     - 79 / 80
     - 9.2
   * - fast_hot, 2 pF
     - 10.681 / 10.663
     - 121 / 123
     - 14.7

The gain moves by less than 0.4% over the detector range, because the charge reaches INT long before OUT's peak. The transfer time and the ballistic deficit grow with the detector, and the deficit reaches 14.7% with 2 pF at fast_hot.

The loop moves OUT by 1.80 mV per nA of leakage at tt (1.52 at slow_cold, 2.05 at fast_hot), which gives 36 mV at 20 nA. M1 runs out of current at 165 nA of leakage, the PMOS source's current, at every corner. These leakage figures come from the model alone, because the leakage testbench runs only 1 nA.

7. Typical curves
=================

7.1 Output pulse
----------------

.. image:: pulse.png

OUT after a 4 fC high-range pulse and a 16 fC low-range pulse at tt, extracted (model bench's channel transient, ``make model-runs``), with the model's response. The high range returns through the loop's two-pole tail within about 11 us and overshoots by about 3 mV. The low range, with four times the capacitance, returns more slowly.

7.2 Reset after a full-scale pulse
----------------------------------

.. image:: reset.png

OUT after 20 fC (high range) and 80 fC (low range) at tt, as a share of the pulse height, extracted (recovery testbench, ``make curves``), with the model. The tail overshoots the baseline by 6.7% and 12.6% of the pulse before it settles within 1%.

7.3 Noise spectrum
------------------

.. image:: noise.png

Input-referred noise current of the high range at tt, extracted (model bench's noise testbench, ``make model-runs``), with the four largest device contributions and the model's three-term fit over its band. Device names are those of the extracted netlists. Below 200 kHz the loop's parallel noise rises above the fit.

7.4 ENC against detector capacitance and peaking time
-----------------------------------------------------

.. image:: enc.png

ENC from the model at tt for peaking times of 50 ns to 400 ns and detectors of 0.5 pF to 2 pF, with the transistors' 341 e- at 1 pF and 100 ns (``make curves``). The model gives 322, 363 and 459 e- at 0.5, 1 and 2 pF for 100 ns. The curves away from 100 ns are not compared with the transistors (section 6.3).

7.5 Linearity
-------------

.. image:: linearity.png

Gain error against the gain at 20% of full scale, from the model at the three corners (``make linearity``), with the eight heights of the train testbench run at each corner by the same target, extracted. The table gives the model's figures.

.. list-table::
   :header-rows: 1

   * - Range, corner
     - 1%
     - 5%
     - 10%
     - 50%
     - 100%
   * - high, tt
     - -0.09
     - -0.08
     - -0.07
     - 0.22
     - 0.57
   * - high, slow_cold
     - -0.08
     - -0.07
     - -0.06
     - 0.18
     - 0.52
   * - high, fast_hot
     - -0.10
     - -0.09
     - -0.07
     - 0.19
     - 0.37
   * - low, tt
     - -0.02
     - -0.02
     - -0.02
     - 0.05
     - 0.13
   * - low, slow_cold
     - -0.01
     - -0.01
     - -0.01
     - 0.03
     - 0.08
   * - low, fast_hot
     - -0.01
     - -0.01
     - -0.01
     - 0.03
     - 0.00

The gain rises with the charge because the drain junctions on INT lose capacitance as INT falls. The model agrees with the train testbench within 0.25 points at every height. The largest difference is at 5% of full scale in the high range, where the transistors read 0.09% to 0.14% and the model -0.07% to -0.09%.

7.6 Pulse-height spectra
------------------------

.. image:: spectra.png

Spectra of a 4 fC line (high range) and a 16 fC line (low range) at 10 kHz and 100 kHz per channel, from the model at tt (``make spectra``): 20,000 Poisson pulses per spectrum, each through an ideal 100 ns CR-RC with the model's ENC added, and every pulse's response superposed on the others. The table gives the figures.

.. list-table::
   :header-rows: 1

   * - Range, rate
     - Centroid (fC)
     - FWHM (e-)
     - FWHM (%)
     - Above 3 sigma (%)
     - Below 3 sigma (%)
   * - high, 10 kHz
     - 3.996
     - 885
     - 3.5
     - 0.7
     - 1.9
   * - high, 100 kHz
     - 3.918
     - 1897
     - 7.8
     - 5.0
     - 1.3
   * - low, 10 kHz
     - 15.99
     - 1058
     - 1.1
     - 0.7
     - 5.4
   * - low, 100 kHz
     - 15.60
     - 3792
     - 3.9
     - 5.5
     - 0.7

At 100 kHz the pulses land on earlier pulses' tails, so the line widens and shifts down by 2% to 2.5%, and 5% of the counts pile up above it. The superposition is linear, so the slew of a large pile-up is not modelled. The target checks the model against the channel transient: the shaped height per fC differs by 0.06% (high range) and -0.04% (low range), and the model's shaped undershoot is 6% (high range) and 2% (low range) deeper.

7.7 Channel spread
------------------

.. image:: spread.png

Gain and baseline of 10,000 channels from the model at tt (``make spread``). Each block quantity (the bank's and the rest's capacitance, the buffer's gain and V_GS, the G that M1 needs, the follower's V_GS) is drawn from a normal law with the mean and sigma of 30 fixed-seed mismatch runs of the block testbenches. The 30 channel transients of the same runs, extracted, are shown beside them. The table gives the figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Model, 10,000 channels
     - Transistors, 30 seeds
   * - High-range gain, mean (mV/fC)
     - 9.735
     - 9.739
   * - High-range gain, sigma over mean
     - 0.00062
     - 0.00053
   * - OUT baseline, mean (V)
     - 0.887
     - 0.885
   * - OUT baseline, sigma (mV)
     - 7.6
     - 6.9

7.8 Supply rejection
--------------------

.. image:: supply.png

Gain from VDD to OUT in the high range at the three corners, extracted (supply testbench, ``make curves``).

7.9 Layout
----------

The integrator, the bias loop and the range bank are drawn by one klayout.db script each in ``layout/`` (``make layout``), and each passes its own configuration (``signoff run signoff/CELL.toml``: the kit's KLayout and Magic DRC decks, LVS by netgen, one block row extracted). The pictures come from ``make plots``.

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um^2)
     - Matching
   * - sutter_integrator
     - 3902
     - booster pair and its mirror load each interdigitated with end dummies, M1's and M3's sections on one diffusion each
   * - sutter_bias_loop
     - 14940
     - C_F as eleven 30 um MIM units, R_z as 33 res_high_po segments
   * - sutter_range_bank
     - 2240
     - C_a and C_b's three 5.6 um units in common centroid inside a ring of 21 dummy units

.. image:: layout_sutter_integrator.png

.. image:: layout_sutter_bias_loop.png

.. image:: layout_sutter_range_bank.png

8. Records made outside CI
==========================

The records of sections 6.4 and 7 take too long for CI. Each make target runs its testbenches through ``signoff sim`` and prints its figures into ``build/records``. The figures above come from ``make curves spectra linearity spread loading`` on 2026-12-25.

.. list-table::
   :header-rows: 1

   * - Target
     - Runs
     - Output
   * - ``make model-runs``
     - the model bench and the train testbench at each corner, kept in build/model_runs
     - parameters.json of each corner
   * - ``make curves``
     - the supply testbench at each corner and the recovery testbench at tt
     - pulse, reset, noise, enc and supply plots
   * - ``make spectra``
     - the model at tt
     - spectra.png and its table
   * - ``make linearity``
     - the model and the train testbench at each corner
     - linearity.png and its table
   * - ``make spread``
     - the model bench with 30 fixed seeds at tt
     - spread.png and its table
   * - ``make loading``
     - the detector testbench at each corner
     - the table of section 6.4
   * - ``make crossings``
     - each block's shortest testbench at five crossings
     - doc/crossings.rst

9. Not run and not met
======================

The rows below are open in ``signoff/pending``, which CI prints. Their figures are extracted, from the ``signoff run`` of section 4.

.. list-table::
   :header-rows: 1

   * - Row
     - Aim
     - Best figure
     - Reason
   * - transfer_time
     - at most 30 ns
     - 49 ns (slow_cold), 71 ns at tt, 93 ns at fast_hot
     - out of reach of the booster at I_B = 0.2 uA after three recorded attempts (doc/attempts)
   * - ballistic_deficit
     - at most 3%
     - 4.3% (slow_cold), 7.4% at tt, 10.9% at fast_hot
     - follows the transfer time
   * - int_route
     -
     - 6 fF estimate
     - the INT route between the drawn blocks is an estimate until the assembled channel is laid out and extracted

The following were not run.

- The channel is not laid out as a whole, so no extraction holds the wiring between blocks. The bias tree and the buffer are not drawn and stay schematic.
- The supply and detector testbenches have no row, so ``signoff run`` does not run them. Their figures come from ``make curves`` and ``make loading``.
- The ENC at slow_cold and fast_hot comes from the model bench's noise testbench, not from a row of the specification, which sets noise at tt.
- The model leaves out the loop's parallel noise below 200 kHz, the slew of a large pile-up and any noise of the supply or the reference.
- ngspice has no periodic noise analysis and its devices are silent in transient, so the spectra take their noise from .noise through the model.
