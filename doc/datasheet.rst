=====================================
sutter-charge datasheet
=====================================

sutter-charge is the analog front end of one readout column of an X-ray imaging sensor, built on SKY130 with the kit's 5 V devices (g5v0d10v5) for a 3.0 V to 3.6 V supply over -40 C to 85 C. The column holds a charge-sensitive preamplifier channel with two pin-selected charge gains, 10 mV/fC and 2.5 mV/fC, and a CR-RC shaper of 100 ns peaking time that drives the next stage's 1 pF sampling capacitor from SOUT. The channel's own output OUT stays a pin. A six-bit trim DAC on each column sets SOUT's baseline from code bits at the 1.8 V logic supply DVDD. A serial trim register on sky130hd cells at DVDD holds the codes of a column's channels. Every testbench but the register's loading testbench drives the code bits from bench sources at DVDD levels, and figures are at code 32 (zero trim) unless a table names the trim.

Figures in this datasheet come from three kinds of run, and each table says which.

- Extracted: ``signoff run signoff/sutter_charge.toml`` or ``signoff sim signoff/sutter_charge.toml BENCH``, on 2026-12-25, with the integrator, the bias loop and the range bank simulated from their Magic-extracted layouts and the bias tree, the buffer, the shaper and the trim DAC from their schematics with junction areas and estimated wire loads. The INT route between blocks is a 6 fF estimate (section 10).
- Model: the Python model of section 6, with its parameters fitted from the block testbenches of the same extracted run at the same corner.
- Corners are those of the specification: tt (tt, 3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, high resistors and capacitors) and fast_hot (ff, 3.6 V, 85 C, low resistors and capacitors).

1. Description
==============

The detector current enters the source of an NMOS regulated cascode (M2 with its booster) and is integrated open-loop on the range capacitance at its drain, the node INT. A PMOS regulated cascode (M3 and M4 with their booster) supplies the bias current into INT from above. Both cascodes give INT an incremental resistance of 0.7 to 2.8 TOhm, so INT behaves as a capacitor over the signal band. A slow source-follower loop senses INT and steers the gate G of the input sink M1. It holds the DC level of INT and absorbs the detector leakage, and its dominant pole (R_z and C_F) lies far below the signal band. The reset therefore follows the loop and not the spread of the cascodes' resistance. A source follower buffers INT to OUT.

The input booster holds IN still while the charge moves to INT. Its input device and its load are both cascoded, so the booster integrates on BO, the gate of M2, with a gain of 300 to 450. A 16 fF MIM from BO to IN then sets the input's time constant, about C_M / g_m2 at rest (14 to 16 ns), and a 2 pF detector barely changes it. M2 is long and narrow (W/L = 1/4), so its g_m rises about sevenfold from rest to the peak current of a large pulse, and the loop stays damped there (Design failures, section 51). The cascodes' gates come from the bias lines inside the integrator: the input cascode's from a diode on VSS, the load cascode's from a PMOS diode on VDD, each filtered to its own rail.

The channel is unipolar: the detector collects electrons, current flows out of IN, and OUT falls by the charge times the gain. RANGE selects the high range (C_a on INT) or the low range (C_a with C_b, three times the high range's capacitance).

::

  IREF ──> [bias tree] ── NB, PB3, PBN, NSF, CLAMP ──> every block
                                   │
  IN ──> [integrator: M1 │ M2 + booster ── INT ── M4 + booster │ M3] ──INT──> [buffer] ──> OUT (1 pF)
          ^ G                          │
          │                      [range bank] <── RANGE
          └──── [bias loop: follower, R_z, C_F, clamp] <── INT

RANGE is a static pin decoded by a transistor inverter inside the range bank, so the channel has no logic.

The shaper turns OUT into SOUT. OUT drives C_d (0.6 pF) and R_d into the virtual ground of a five-transistor amplifier, whose feedback is R_f (five res_high_po sections, so that the resistor's own capacitance is spread along it) with C_f. The transfer is -(C_d / C_f) s tau / (1 + s tau)^2, so a step at OUT peaks after tau at (C_d / C_f) / e of its size, and SOUT rises for collected electrons. C_d blocks OUT's baseline, so SOUT's baseline is the amplifier's reference TRIM plus its input offset.

The trim DAC sets TRIM. Six equal PMOS sources of about 70 nA, mirrored from a degenerated NB sink, feed a stack of two weak-inversion NMOS diodes. Each bit's current is steered either straight into the stack or into a tap of a res_high_po string that stands on the stack, bit k entering 2^k sections up, so the string's top (LEVEL) sits above the stack by the code times one LSB. The stack's current does not change with the code, so neither does its level. LEVEL reaches TRIM through a 2 MOhm, 4.7 pF filter (16 kHz), which keeps the sources' noise and the code steps out of the shaper's band, and no DAC current flows into the summing node. Code 32 is zero trim.

The code bits arrive at DVDD levels. Each bit has a DVDD inverter of 1.8 V devices for its complement and a cross-coupled level shifter of 5 V devices on VDD, which draws no current once settled. A DVDD detector on VDD holds every shifter at code 32 while DVDD is absent, and releases them once DVDD passes about one NMOS threshold.

The code bits come from the trim register, a serial chain of six-bit stages, one a channel, that updates every channel's code at once on LOAD and resets to code 32 (section 8.2).

::

  OUT ──> C_d ── R_d ──┬── SUM ──> [amplifier, 29 uA tail from NB] ──┬──> SOUT (1 pF)
                       └──── R_f (five sections) ∥ C_f ───────────────┘

  CODE5..0 (DVDD) ──> [level shifters, DVDD detector] ──> current switches
  NB ──> [six 70 nA sources] ──> taps 1, 2, 4, 8, 16, 32 of the string ── LEVEL ── 2 MOhm, 4.7 pF ──> TRIM
                                 string and unused bits ──> [two diodes] ──> VSS

2. Pins
=======

The table lists the column's pins. The trim register of section 8.2 drives CODE5 to CODE0 of each channel, and its own pins are listed there.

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
     - falls by charge times gain, baseline near 1.06 V at tt; drives the shaper, or 1 pF in the unshaped sampling mode
   * - SOUT
     - output
     - rises by charge times the shaped gain, baseline near 1.62 V at tt (TRIM plus the amplifier's offset), into 1 pF
   * - DVDD
     - supply
     - logic supply of the code bits, 1.6 V to 1.95 V
   * - CODE5 to CODE0
     - input
     - trim code at DVDD levels, CODE5 the MSB; code 32 is zero trim and is held while DVDD is absent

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
   * - Logic supply DVDD
     - 1.8 V (1.6 V at slow_cold, 1.95 V at fast_hot)
     - ramped from 0 in 100 us with VDD, or 1 ms before or after it
   * - CODE5 to CODE0
     - 0 V or DVDD, static (code 32 unless named)
     - following DVDD, each through 1 kOhm
   * - Load on OUT
     - 1 pF (channel alone), the shaper (column)
     - capacitor, or the shaper's C_d
   * - Load on SOUT
     - 1 pF
     - capacitor
   * - Shaper for noise figures
     - ideal CR-RC, 100 ns peaking time
     - applied to OUT in post-processing

4. Electrical characteristics
=============================

The table gives the channel's figures at OUT at the three corners, extracted, from ``signoff run signoff/sutter_charge.toml`` on 2026-12-25 unless a row names another run (the schematic baseline from ``signoff run signoff/sutter_charge_schematic.toml``, and slow_cold and fast_hot power and rate limits from ``signoff sim`` and ``make model-runs`` the same day). Rows marked tt only are taken at the typical corner alone, as the specification sets them. Mismatch figures use 30 fixed seeds at tt. The column's figures at SOUT are in section 8.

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
     - 9.73
     - 8.80
     - 10.74
     - gain testbench, 4 fC
   * - Low-range charge gain (mV/fC)
     -
     - 2.429
     - 2.214
     - 2.669
     - gain testbench, 16 fC
   * - Gain ratio
     - 3.88 to 4.12
     - 4.006
     - 3.977
     - 4.025
     - gain testbench
   * - C_p on INT at 3 MHz (fF)
     -
     - 36.8
     - 37.3
     - 36.5
     - gain testbench
   * - Worst pulse-height error of the charge train (%)
     - at most 5
     - 0.53
     - 0.49
     - 0.55
     - train testbench, both ranges
   * - ENC, 1 pF, 1 nA, 100 ns CR-RC (e- rms)
     - at most 500
     - 329
     - 301
     - 351
     - noise testbench at tt, the model bench's noise testbench at slow_cold and fast_hot
   * - OUT baseline (V)
     -
     - 1.061
     - 1.143
     - 0.980
     - power testbench
   * - OUT baseline sigma, extracted (mV)
     - at most 8
     - 5.18
     -
     -
     - baseline testbench, tt only
   * - OUT baseline sigma, schematic (mV)
     - at most 8
     - 5.38
     -
     -
     - baseline testbench in the schematic configuration, tt only
   * - High-range gain sigma over mean
     - stretch, at most 0.01
     - 0.00058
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
     - 66.0
     - 62.4
     - 68.1
     - loop testbench
   * - Bias-loop phase margin, low range (deg)
     - at least 45
     - 67.4
     - 69.8
     - 63.9
     - loop testbench
   * - Bias-loop crossover, high and low range (kHz)
     -
     - 33.0, 9.2
     - 36.4, 10.4
     - 31.4, 8.8
     - loop testbench
   * - Input booster phase margin, 1 pF (deg)
     - at least 45
     - 84.2
     - 85.1
     - 87.3
     - booster testbench
   * - Input booster phase margin, 0.5 pF (deg)
     -
     - 82.7
     - 82.8
     - 85.5
     - booster testbench
   * - Load booster phase margin (deg)
     - at least 45
     - 63.9
     - 68.0
     - 61.0
     - booster testbench
   * - Supply power, reference included (uW)
     - at most 400 (tt)
     - 285
     - 243
     - 326
     - power testbench at tt, ``signoff sim ... power`` at slow_cold and fast_hot
   * - Start-up time to 5 mV of the operating point (ms)
     - at most 20
     - 1.78
     - 2.14
     - 1.54
     - startup testbench, the later of two ramps
   * - Recovery to 1% of a full-scale pulse, high range (us)
     - at most 250 (own row)
     - 119
     - 121
     - 110
     - recovery testbench, 20 fC
   * - Recovery to 1% of a full-scale pulse, low range (us)
     - at most 250 (own row)
     - 199
     - 220
     - 174
     - recovery testbench, 80 fC
   * - Overshoot after a full-scale pulse, high and low range (%)
     -
     - 6.6, 12.6
     - 6.1, 10.4
     - 7.5, 14.7
     - recovery testbench
   * - Pulse-rate limit, high and low range (kHz)
     -
     - 8.3, 5.0
     - 8.2, 4.5
     - 9.0, 5.7
     - model, the inverse of the recovery time
   * - Charge-transfer time, INT 10 to 90% after 4 fC (ns)
     - at most 30 (own row)
     - 25
     - 23
     - 27
     - gain testbench
   * - Ballistic deficit behind a 100 ns CR-RC (%)
     - at most 3 (own row)
     - 1.14
     - 0.89
     - 1.44
     - gain testbench
   * - Input booster margin with 2.2 or 8 uA more through M2, 0.5 or 1 pF (deg)
     - at least 45 (own row)
     - 58.7
     - 70.0
     - 49.8
     - booster testbench, worst of four cases
   * - Input conductance at 1 MHz, 1 pF (uS)
     - at least 115 (own row)
     - 897
     - 830
     - 620
     - input testbench
   * - Share of a 10 MHz input current that reaches INT
     -
     - 0.81
     - 0.83
     - 0.79
     - input testbench
   * - Gain from VDD to OUT at 1 kHz, 100 kHz, 1 MHz (dB)
     -
     - -38.3, -40.8, -29.5
     - -37.8, -37.7, -31.6
     - -39.1, -41.8, -28.6
     - supply testbench
   * - Worst gain from VDD to OUT, 100 Hz to 10 MHz (dB, at kHz)
     - at most -20 (own row)
     - -22.9 at 5000
     - -24.1 at 5000
     - -22.9 at 5000
     - supply testbench
   * - Supply charge into IN at 1 MHz (e- per mV)
     - aim 5 (not met)
     - 21.5
     - 18.6
     - 21.6
     - supply testbench, high range
   * - Supply charge into IN at 1 MHz, low range (e- per mV)
     -
     - 67.1
     - 58.7
     - 65.8
     - supply testbench, low range

The channel holds every limit of the specification at the three corners and in the 30-seed runs, and the ENC of 329 e- misses only the 300 e- stretch aim. The charge-transfer time, the ballistic deficit and the input's own rows are met at every corner.

At the three corners the supply rejection is weakest near 5 MHz, where the gain from VDD to OUT reaches -22.9 dB. At 1 kHz and 100 kHz it is -38 to -42 dB, where the first channel read -20 dB near 56 kHz. The bias lines of the PMOS sources follow VDD as one node (Design failures, sections 27 to 29), and the figures rely on PB3 and PBN being routed over VDD when the bias tree is drawn. At 3.6 V and -40 C the bias tree's start branch stays on and carries VDD into NSF, and the gain from VDD to OUT fails the -20 dB row in the tens of kHz (section 10).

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
     - 0.820 V
     - 0.953 V
     - 0.698 V
   * - INT
     - 1.985 V
     - 2.165 V
     - 1.812 V
   * - G
     - 1.393 V
     - 1.414 V
     - 1.357 V
   * - PX
     - 2.619 V
     - 2.363 V
     - 2.912 V
   * - OUT
     - 1.061 V
     - 1.143 V
     - 0.980 V
   * - TRIM, code 32
     - 1.621 V
     - 1.914 V
     - 1.363 V
   * - SOUT, code 32
     - 1.623 V
     - 1.913 V
     - 1.369 V

TRIM and SOUT come from the shaper testbench of ``signoff run signoff/sutter_charge.toml`` on 2026-12-25, with the trim DAC at code 32.

5. Power
========

The table breaks the supply power down by block, extracted, from the power testbench runs of section 4 (a second copy of the channel, wired as sutter_channel with each block's VDD through its own ammeter) and, for the shaper and the trim DAC, from the column power testbench (a second copy of the column with the shaper and the DAC on their own ammeters and DVDD). The reference is the 10 uA drawn from VDD through IREF. The column's total comes from the column power testbench (``signoff sim`` at slow_cold and fast_hot), and counts DVDD.

.. list-table::
   :header-rows: 1

   * - Block
     - tt (uW)
     - slow_cold (uW)
     - fast_hot (uW)
   * - Integrator (both boosters and cascodes)
     - 205.8
     - 171.0
     - 238.7
   * - Buffer
     - 33.1
     - 30.1
     - 36.1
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
     - 0.004
   * - Channel total
     - 285.3
     - 242.7
     - 326.1
   * - Shaper's amplifier
     - 95.0
     - 87.1
     - 102.5
   * - Trim DAC, VDD (DVDD draws under 0.1 nW)
     - 3.1
     - 2.2
     - 4.0
   * - Column total, VDD and DVDD (limit 400 at tt)
     - 383.4
     - 332.0
     - 432.6

The input booster's cascoded load (about 55 uA at tt) takes most of the integrator's share. It sets the booster's speed, which keeps the input loop damped at the peak of a full-scale pulse (Design failures, sections 51 and 58).

6. Channel model
================

The model (``sutter/model.py``) describes the channel by its node equations. Every parameter is fitted from block testbenches that the model bench runs at the same corner (``benches/model``, run through the command bench ``model`` of ``signoff/sutter_charge.toml``), with the drawn blocks extracted. One transient of the whole channel and one of the column give the transistor figures it is compared with.

6.1 Equations
-------------

- Charge gain: OUT falls by A_buf Q / C_hi at the peak, with C_hi = C_bank + C_rest in the high range and C_bank the switched bank in the low range. The peak is taken from the time response below, so the charge still on the detector and the reset's decay during the transfer are included.
- Time response: five nodes (IN, INT, G, the C_F plate, OUT) and the booster's lag. The input cascode loads IN with g_in / (1 + s tau_b) + s C_in + s C_M' / (1 + s tau_b), where tau_b is the booster's output pole and C_M' = C_M (1 + A) acts behind it, and it passes g_in / (1 + s tau_b) - s C_transfer of IN's fall on to INT. Its current follows I_B exp(g_in V_L / I_B) about the PMOS source's current I_B, with V_L IN's voltage behind the lag. The exponential reads M2's rise at the peak of a large pulse higher than M2 gives, which only moves that pulse's transfer sooner. INT carries C_hi and the cascodes' conductance 1/r_cc, and the buffer's gate couples INT to OUT, so INT carries its full capacitance until OUT follows the buffer's pole. The loop follower is I_0 exp(V_GS / n U_T) with n U_T = I_0 / g_m, so it is linear over a few tens of mV and cuts off on a larger pulse (the slew phase of the reset). G carries R_z to C_F, its own capacitance and M1's gate, and M1 returns g_m1 V_G to IN.
- Detector loading: the transfer from IN to INT has the time constant (C_det + C_in + C_M') / g_in, and C_M' is several times the detector, so the transfer time and the ballistic deficit grow only a little with the detector.
- Reset: the time until OUT stays within 1% of a full-scale pulse, from the same time response. The pulse-rate limit is its inverse.
- Leakage: the loop moves G by I_leak / g_m1, so OUT shifts by A_buf I_leak / (A_sf g_m1 + 1/r_cc). M1 runs out of current when the leakage equals the PMOS source current.
- Noise: the channel's input-referred current noise from the .noise run is fitted by i_n^2 + (2 pi f C)^2 (e_n^2 + A_f / f) over 160 kHz to 16 MHz, and ENC^2 = (e^2/8)(i_n^2 tau + e_n^2 C^2 / tau) + (e^2/2) A_f C^2 with C = C_det + C_in.
- Linearity: the INT fall that stores the charge on the measured C(V) of the bank and of the rest of INT, through the buffer's measured DC transfer.
- Shaper: SOUT's step response is -(C_d / C_f) (e^(-t / tau_d) - e^(-t / tau_f)) tau_d / (tau_d - tau_f) after a lag that stands for the amplifier, with tau_d = R_d C_d (the buffer's output resistance included) and tau_f = R_f C_f. Both time constants, the lag and the peak gain are fitted to a step at OUT in the shaper's own testbench, with a second copy of the shaper behind 100 kOhm more to separate tau_d from tau_f. Its output noise is the rms of its own .noise with OUT held.
- Column: the channel's equations with OUT loaded by the buffer's output resistance and capacitance and by C_d and R_d, in place of 1 pF, and SOUT's rise from the fitted shaper. OUT follows INT sooner into the shaper than into 1 pF, so the buffer's gate on INT is bootstrapped sooner and INT's own fall changes too.
- Baseline trim: SOUT's baseline moves with the trim code along two straight lines through its levels at codes 0, 32 and 63, which the model bench's trim testbench takes from operating points of the column. The step is the range below code 32 over 32 codes, and the range above it over 31. A baseline error e is trimmed by the code 32 - e / step, rounded and held within 0 to 63, which leaves at most half a step where the range suffices. The LSB is the end-point slope, (SOUT(63) - SOUT(0)) / 63.

6.2 Parameters
--------------

The table gives the fitted parameters, from the model bench of ``make model-runs`` (``signoff sim signoff/sutter_charge.toml model --corner CORNER``) on 2026-12-25, extracted, with the shaper and the trim DAC from their schematics. The trim rows come from the model bench's trim testbench, which runs the column at codes 0, 32 and 63.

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
     - 22.9
     - 23.4
     - 22.7
     - node
   * - C_p = C_hi - C_a (fF)
     - 36.6
     - 37.2
     - 36.1
     - bank and node
   * - r_cc at INT (GOhm)
     - 4517
     - 746
     - 6184
     - node
   * - g_in at IN (uS)
     - 905
     - 836
     - 624
     - node, two detectors
   * - C_in at IN (fF)
     - 788
     - 879
     - 828
     - node, two detectors
   * - C_transfer, IN to INT (fF)
     - 319
     - 186
     - 212
     - node, two detectors
   * - Booster output pole tau_b (ns)
     - 20.3
     - 15.1
     - 17.5
     - node
   * - C_M (1 + A) behind the pole (pF)
     - 10.39
     - 8.94
     - 7.41
     - node
   * - Input fit residual, 1 to 5 MHz (%)
     - 2.7
     - 1.6
     - 2.7
     - node
   * - g_m1 (nS)
     - 555
     - 656
     - 488
     - node
   * - M1 gate (fF)
     - 199
     - 200
     - 201
     - node
   * - Follower g_m (nS)
     - 16.98
     - 17.08
     - 17.72
     - loop
   * - Follower sink current I_0 (nA)
     - 1.012
     - 0.797
     - 1.233
     - loop
   * - R_z (MOhm)
     - 2.60
     - 2.78
     - 2.37
     - loop
   * - C_F (pF)
     - 20.95
     - 23.41
     - 18.62
     - loop
   * - Loop capacitance on G (fF)
     - 611
     - 685
     - 541
     - loop
   * - Buffer gain
     - 0.9966
     - 0.9970
     - 0.9961
     - buffer
   * - Buffer pole (MHz)
     - 18.5
     - 22.7
     - 16.0
     - buffer
   * - Buffer gate on INT (fF)
     - 18.1
     - 18.1
     - 18.0
     - buffer
   * - Buffer output resistance (kOhm)
     - 8.19
     - 6.66
     - 9.46
     - buffer
   * - Buffer output capacitance (fF)
     - 49.7
     - 50.6
     - 48.6
     - buffer
   * - PMOS source current (nA)
     - 165.2
     - 163.8
     - 163.6
     - node
   * - White parallel noise (fA/rtHz)
     - 122.5
     - 115.5
     - 128.6
     - noise
   * - White series noise (nV/rtHz)
     - 3.98
     - 3.19
     - 4.47
     - noise
   * - 1/f series noise at 1 MHz (nV/rtHz)
     - 8.92
     - 7.47
     - 9.42
     - noise
   * - Noise fit residual (%)
     - 3.7
     - 3.9
     - 3.3
     - noise
   * - Shaper tau_d (ns)
     - 83.9
     - 100.8
     - 68.8
     - shaper
   * - Shaper tau_f (ns)
     - 87.8
     - 100.0
     - 75.0
     - shaper
   * - Shaper lag (ns)
     - 9.4
     - 7.5
     - 10.8
     - shaper
   * - Shaper C_d / C_f
     - 3.005
     - 3.173
     - 2.840
     - shaper
   * - Shaper step peak gain
     - 1.131
     - 1.163
     - 1.090
     - shaper
   * - Shaper output noise, OUT held (uV rms)
     - 266
     - 229
     - 295
     - shaper
   * - Shaper fit residual (%)
     - 0.69
     - 0.44
     - 0.96
     - shaper
   * - Trim LSB (mV)
     - 0.761
     - 0.669
     - 0.826
     - trim
   * - Trim range below code 32 (mV)
     - 24.37
     - 21.44
     - 26.47
     - trim
   * - Trim range above code 32 (mV)
     - 23.55
     - 20.73
     - 25.58
     - trim

The node testbench measures the transfer from IN to INT with a 1 pF and a 2 pF detector, which separates the input's own admittance from its transfer to INT, and the model fits both from 1 to 5 MHz. C_M (1 + A), 7 to 10 pF, acts behind the booster's output pole, so the input's time constant grows by only a few percent with the detector. The noise terms are referred to C_det + C_in, the capacitance that the booster input's noise sees below that pole. C_p here is the capacitance that a charge pulse sees. The gain testbench's 3 MHz probe reads about 1 fF more, because the buffer's smaller gate is nearly bootstrapped there.

6.3 Agreement with the transistors
----------------------------------

The table compares the model with the transistor runs, extracted, from the model bench of ``make model-runs`` and the ``signoff run`` of section 4 (gain, recovery and leakage testbenches) on 2026-12-25. The model's high-range gain is compared with the model bench's own channel transient, which the locked row model_gain holds within 5% at tt, and the project row model_gain_aim aims at 2% at every corner. The shaped gain is compared with the model bench's column transient, and the project row model_shaped holds it within 2% at every corner. The transistors' ENC at SOUT comes from the column noise testbench (``signoff run`` at tt, ``signoff sim`` at slow_cold and fast_hot).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, model / transistors
     - slow_cold, model / transistors
     - fast_hot, model / transistors
   * - High-range gain (mV/fC)
     - 9.703 / 9.730
     - 8.786 / 8.803
     - 10.701 / 10.741
   * - Gain error (%)
     - 0.28
     - 0.20
     - 0.38
   * - Ratio
     - 3.995 / 4.006
     - 3.967 / 3.977
     - 4.009 / 4.025
   * - Transfer time (ns)
     - 17 / 25
     - 17 / 23
     - 20 / 27
   * - Ballistic deficit (%)
     - 0.78 / 1.14
     - 0.61 / 0.89
     - 1.05 / 1.44
   * - Recovery, high range (us)
     - 120 / 119
     - 122 / 121
     - 111 / 110
   * - Recovery, low range (us)
     - 200 / 199
     - 220 / 220
     - 174 / 174
   * - Baseline shift per nA (mV)
     - 1.80 / 1.80
     - 1.52 / 1.52
     - 2.04 / 2.04
   * - ENC at 1 pF, 100 ns (e- rms)
     - 330 / 329
     - 299 / 301
     - 355 / 351
   * - Shaped high-range gain at SOUT (mV/fC)
     - 10.891 / 10.872
     - 10.155 / 10.146
     - 11.540 / 11.505
   * - Shaped gain error (%)
     - 0.17
     - 0.08
     - 0.31
   * - Shaped low-range gain at SOUT (mV/fC)
     - 2.748 / 2.733
     - 2.572 / 2.564
     - 2.920 / 2.889
   * - SOUT's time to peak from the pulse (ns)
     - 110 / 116
     - 122 / 128
     - 100 / 107
   * - ENC at SOUT, 1 pF (e- rms)
     - 359 / 354
     - 332 / 334
     - 384 / 370

The model's gain row (model_gain_hi, 8 to 12 mV/fC) holds at every corner. The planted fault that shrinks C_a's unit by 30% takes the model's gain out of that window, and the faults check of the same run found it failing both gain_hi and the model's row.

The model reads the transfer 6 to 8 ns faster than the transistors and the ballistic deficit 0.3 to 0.4 points low. Its single lag has no second pole and its exponential M2 rises faster at the peak than the transistor, which leaves weak inversion there, so the pulse reaches INT sooner in the model. The gains are still within 0.38% at OUT and 0.31% at SOUT, because the whole charge reaches INT long before OUT's peak, and SOUT peaks 5 to 8 ns sooner in the model. Its ENC is within 1.2% of the transistors at OUT and within 4% at SOUT, where the shaper's own noise is referred through the model's gain. The three noise terms leave out the loop's parallel noise, which rises below 200 kHz (section 7.3). The model's ENC was compared with the transistors only at 100 ns, and at longer peaking times, where more of that noise falls in the shaper's band, it can be expected to read low.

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
     - 9.702 / 9.729
     - 18 / 25
     - 0.86
   * - tt, 1 pF
     - 9.703 / 9.729
     - 17 / 25
     - 0.78
   * - tt, 2 pF
     - 9.704 / 9.731
     - 17 / 24
     - 0.64
   * - slow_cold, 0.5 pF
     - 8.785 / 8.804
     - 17 / 23
     - 0.65
   * - slow_cold, 2 pF
     - 8.786 / 8.807
     - 17 / 23
     - 0.54
   * - fast_hot, 0.5 pF
     - 10.700 / 10.742
     - 20 / 28
     - 1.12
   * - fast_hot, 2 pF
     - 10.702 / 10.746
     - 20 / 27
     - 0.93

The gain moves by less than 0.05% over the detector range, because the charge reaches INT long before OUT's peak. The transfer time moves by a nanosecond or less from 0.5 to 2 pF, because C_M (1 + A) behind the booster's pole outweighs the detector, and the model's ballistic deficit even falls a little with the larger detector. The model reads the transfer 6 to 8 ns faster than the transistors (section 6.3).

The loop moves OUT by 1.80 mV per nA of leakage at tt (1.52 at slow_cold, 2.04 at fast_hot), which gives 36 mV at 20 nA. M1 runs out of current at 164 to 165 nA of leakage, the PMOS source's current, at every corner. These leakage figures come from the model alone, because the leakage testbench runs only 1 nA.

7. Typical curves
=================

7.1 Output pulse
----------------

.. image:: pulse.png

OUT after a 4 fC high-range pulse and a 16 fC low-range pulse at tt, extracted (model bench's channel transient, ``make model-runs``), with the model's response. The high range returns through the loop's two-pole tail within about 11 us and overshoots by about 3 mV. The low range, with four times the capacitance, returns more slowly.

7.2 Reset after a full-scale pulse
----------------------------------

.. image:: reset.png

OUT after 20 fC (high range) and 80 fC (low range) at tt, as a share of the pulse height, extracted (recovery testbench, ``make curves``), with the model. The tail overshoots the baseline by 6.6% and 12.6% of the pulse before it settles within 1%.

7.3 Noise spectrum
------------------

.. image:: noise.png

Input-referred noise current of the high range at tt, extracted (model bench's noise testbench, ``make model-runs``), with the four largest device contributions and the model's three-term fit over its band. Device names are those of the extracted netlists. Below 200 kHz the loop's parallel noise rises above the fit.

7.4 ENC against detector capacitance and peaking time
-----------------------------------------------------

.. image:: enc.png

ENC from the model at tt for peaking times of 50 ns to 400 ns and detectors of 0.5 pF to 2 pF, with the transistors' 329 e- at 1 pF and 100 ns (``make curves``). The model gives 287, 330 and 433 e- at 0.5, 1 and 2 pF for 100 ns. Behind the fitted shaper at SOUT it gives 318, 359 and 461 e- with the shaper's own noise and 279, 325 and 435 e- without it, against the transistors' 354 e- at SOUT with 1 pF (section 8). The curves away from 100 ns are not compared with the transistors (section 6.3).

7.5 Linearity
-------------

.. image:: linearity.png

Gain error against the gain at 20% of full scale, from the model at the three corners (``make linearity``), at OUT, behind an ideal 100 ns CR-RC and at SOUT behind the fitted shaper, with the eight heights of the train testbench at OUT run at each corner by the same target, extracted. The first table gives the model's figures at OUT.

.. list-table::
   :header-rows: 1

   * - Range, corner
     - 1%
     - 5%
     - 10%
     - 50%
     - 100%
   * - high, tt
     - -0.07
     - -0.07
     - -0.07
     - 0.22
     - 0.62
   * - high, slow_cold
     - -0.06
     - -0.06
     - -0.05
     - 0.17
     - 0.52
   * - high, fast_hot
     - -0.10
     - -0.09
     - -0.08
     - 0.24
     - 0.71
   * - low, tt
     - -0.09
     - -0.09
     - -0.08
     - -0.00
     - 1.21
   * - low, slow_cold
     - -0.08
     - -0.08
     - -0.08
     - -0.02
     - 1.17
   * - low, fast_hot
     - -0.16
     - -0.16
     - -0.16
     - -0.05
     - 0.35

The gain rises with the charge because the drain junctions on INT lose capacitance as INT falls. The model agrees with the train testbench within 0.2 points at every height but one. At 80 fC in the low range it reads 1.21% and 1.17% at tt and slow_cold against the transistors' 0.15% and 0.10% (0.35% against 0.17% at fast_hot). The model's exponential M2 overstates its g_m at that peak (section 6.3), and the cause of this difference was not looked into further.

The second table gives the model's figures at SOUT, behind the fitted shaper. The column train testbench reads 0.99%, 0.69% and 1.53% at its worst pulse at tt, slow_cold and fast_hot (section 8).

.. list-table::
   :header-rows: 1

   * - Range, corner
     - 1%
     - 5%
     - 10%
     - 50%
     - 100%
   * - high, tt
     - -0.38
     - -0.30
     - -0.21
     - 0.46
     - 0.95
   * - high, slow_cold
     - -0.23
     - -0.18
     - -0.13
     - 0.28
     - 0.59
   * - high, fast_hot
     - -0.72
     - -0.56
     - -0.37
     - 0.83
     - 1.18
   * - low, tt
     - -0.90
     - -0.58
     - -0.33
     - -0.23
     - -0.06
   * - low, slow_cold
     - -0.58
     - -0.36
     - -0.19
     - -0.13
     - 0.11
   * - low, fast_hot
     - -1.74
     - -1.18
     - -0.70
     - -0.33
     - 0.41

7.6 Pulse-height spectra
------------------------

.. image:: spectra.png

Spectra of a 4 fC line (high range) and a 16 fC line (low range) at 10 kHz and 100 kHz per channel, from the model at tt (``make spectra``): 20,000 Poisson pulses per spectrum, each through an ideal 100 ns CR-RC on OUT with the model's ENC (330 e-) added, and through the fitted shaper on the column's OUT with the model's ENC at SOUT (359 e- in the high range, 685 e- in the low range, where the shaper's own noise is referred through the smaller gain). Every pulse's response is superposed on the others. The table gives the figures.

.. list-table::
   :header-rows: 1

   * - Shaper
     - Range, rate
     - Centroid (fC)
     - FWHM (e-)
     - FWHM (%)
     - Above 3 sigma (%)
     - Below 3 sigma (%)
   * - ideal
     - high, 10 kHz
     - 3.996
     - 814
     - 3.3
     - 0.7
     - 1.9
   * - ideal
     - high, 100 kHz
     - 3.923
     - 1745
     - 7.1
     - 4.8
     - 1.3
   * - fitted
     - high, 10 kHz
     - 3.994
     - 883
     - 3.5
     - 0.6
     - 1.1
   * - fitted
     - high, 100 kHz
     - 3.931
     - 1576
     - 6.4
     - 4.3
     - 1.1
   * - ideal
     - low, 10 kHz
     - 15.99
     - 963
     - 1.0
     - 0.7
     - 5.9
   * - ideal
     - low, 100 kHz
     - 15.62
     - 3584
     - 3.7
     - 5.3
     - 0.8
   * - fitted
     - low, 10 kHz
     - 15.97
     - 1798
     - 1.8
     - 0.6
     - 0.5
   * - fitted
     - low, 100 kHz
     - 15.67
     - 3421
     - 3.5
     - 4.7
     - 0.5

At 100 kHz the pulses land on earlier pulses' tails, so the line widens and shifts down by 1.6% to 2.3%, and about 5% of the counts pile up above it. The fitted shaper widens the low range's line at 10 kHz from 1.0% to 1.8%, because its own noise does not scale with the range. The superposition is linear, so the slew of a large pile-up is not modelled. The target checks the model against the transistors: the shaped height per fC differs by 0.08% (high range) and 0.38% (low range) behind the ideal CR-RC and by 0.17% and 0.51% at SOUT against the column transient, and the model's undershoot is 1% to 7% deeper.

7.7 Channel spread
------------------

.. image:: spread.png

Gain and baseline of 10,000 channels from the model at tt (``make spread``). Each block quantity (the bank's and the rest's capacitance, the buffer's gain and V_GS, the G that M1 needs, the follower's V_GS) is drawn from a normal law with the mean and sigma of 30 fixed-seed mismatch runs of the block testbenches. The 30 channel transients of the same runs, extracted, are shown beside them. SOUT's untrimmed baseline is drawn in the same way from the 30 column transients at code 32, and each channel is then trimmed towards the nominal run's SOUT with the model's trim DAC at tt (section 6.1). The table gives the figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Model, 10,000 channels
     - Transistors, 30 seeds
   * - High-range gain, mean (mV/fC)
     - 9.704
     - 9.728
   * - High-range gain, sigma over mean
     - 0.00057
     - 0.00058
   * - OUT baseline, mean (V)
     - 1.062
     - 1.061
   * - OUT baseline, sigma (mV)
     - 7.4
     - 5.2
   * - SOUT baseline at code 32, sigma (mV)
     - 2.91
     - 2.90
   * - SOUT baseline trimmed, sigma (mV)
     - 0.218
     - 0.212 (trim search testbench)
   * - SOUT baseline trimmed, worst distance from nominal (mV)
     - 0.38
     - 0.45 (trim search testbench)

The model's baseline sigma reads 43% above the transistors' (7.4 against 5.2 mV). Before the bias tree's supply repairs the two read 7.6 and 6.9 mV. Each redesign adds devices, which redraws the fixed-seed mismatch, and a 30-seed sigma moves by about 13% with the seed set alone. The cause of the larger difference was not looked into. The model's 7.4 mV is the figure to plan with, and it holds the 8 mV limit with little room.

Every model channel lies within the trim's range, so the trimmed sigma is the quantisation of a 0.761 mV step, about LSB / sqrt(12). The trim search testbench (section 8.1) reads 0.212 mV over its own 30 samples, whose SOUT levels at code 32 are those of the column transients above. The model trims every channel with the one DAC of the nominal run, so each sample's own LSB and the DAC's nonlinearity are left out of its figure, and a 30-sample sigma moves by about 13% with the seed set. Which of the two makes up the difference was not checked.

7.8 Supply rejection
--------------------

.. image:: supply.png

Gain from VDD to OUT in the high range at the three corners, extracted (supply testbench, ``make curves``). The worst gain over 100 Hz to 10 MHz is -22.9, -24.1 and -22.9 dB near 5 MHz, which the project row supply_out holds at -20 dB at the three corners. It fails at 3.6 V and -40 C (section 10). The supply testbench also splits the charge that each range reads at IN at 1 MHz by the block whose supply pin carries it (README, section 2). In the low range the range switch's n-well and gates carry most of it.

7.9 Input transfer
------------------

.. image:: input.png

Share of an AC current drawn from IN that reaches INT, from 1 to 300 MHz at tt, with the 1 pF detector, extracted (input testbench, ``make input-plot``). The share is 0.81, 0.83 and 0.79 at 10 MHz at tt, slow_cold and fast_hot, where the first channel passed 0.45. The channel's input conductance at 1 MHz is 897, 830 and 620 uS, far above the 115 uS that a first-order input would need for a 30 ns transfer at fast_hot, because C_M (1 + A) sits behind the booster's output pole. Below that pole the input's admittance reads as a negative capacitance of 4 to 10 pF at 1 MHz.

7.10 Layout
-----------

The integrator, the bias loop and the range bank are drawn by one klayout.db script each in ``layout/`` (``make layout``), and each passes its own configuration (``signoff run signoff/CELL.toml``: the kit's KLayout and Magic DRC decks, LVS by netgen, one block row extracted). The pictures come from ``make plots``.

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um^2)
     - Matching
   * - sutter_integrator
     - 4407
     - booster pair and its mirror load each interdigitated with end dummies, M1's and M3's sections on one diffusion each, the input booster's cascode in the input device's ring and the load's cascode straight above it, so that BO is one short run
   * - sutter_bias_loop
     - 14940
     - C_F as eleven 30 um MIM units, R_z as 33 res_high_po segments
   * - sutter_range_bank
     - 2240
     - C_a and C_b's three 5.6 um units in common centroid inside a ring of 21 dummy units

.. image:: layout_sutter_integrator.png

.. image:: layout_sutter_bias_loop.png

.. image:: layout_sutter_range_bank.png

8. Column
=========

The column places the shaper behind the channel, and OUT then drives the shaper's C_d and R_d in place of 1 pF. The table gives the column's figures at SOUT with 1 pF on it, from ``signoff run signoff/sutter_charge.toml`` on 2026-12-25 (the three channel blocks extracted, the other blocks schematic). The shaper's own figures come from its testbench, in which OUT is driven through 8.2 kOhm (the buffer's output resistance at tt) from the channel's baseline of each corner, run by ``signoff sim`` on the same day.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Source
   * - High-range charge gain at SOUT (mV/fC)
     - 8 to 12 (own row)
     - 10.89
     - 10.15
     - 11.51
     - column gain testbench, 4 fC
   * - Low-range charge gain at SOUT (mV/fC)
     -
     - 2.737
     - 2.569
     - 2.894
     - column gain testbench, 16 fC
   * - Shaped ratio
     - 3.88 to 4.12 (own row)
     - 3.980
     - 3.952
     - 3.976
     - column gain testbench
   * - High-range gain at OUT in the column (mV/fC)
     -
     - 9.63
     - 8.70
     - 10.65
     - column gain testbench
   * - SOUT's time to peak from the charge pulse (ns)
     -
     - 119
     - 122
     - 112
     - column gain testbench
   * - The shaper's own peaking time, step at OUT (ns)
     - 70 to 130 (own row)
     - 98.3
     - 110.8
     - 86.8
     - shaper testbench
   * - Step gain at SOUT, R_f as a ladder / as one card
     -
     - 1.129 / 1.117
     - 1.156 / 1.142
     - 1.093 / 1.082
     - shaper testbench
   * - Amplifier's unity-gain frequency into the load (MHz)
     - at least 30 (own row)
     - 36.9
     - 46.5
     - 31.2
     - shaper loop testbench
   * - Shaper loop's phase margin (deg)
     - at least 45 (own row)
     - 105.2
     - 100.2
     - 108.3
     - shaper loop testbench
   * - Shaper loop's crossover (MHz)
     -
     - 13.5
     - 19.7
     - 9.2
     - shaper loop testbench
   * - Amplifier's input noise at 1 MHz (nV/rtHz)
     -
     - 15.3
     - 12.1
     - 18.2
     - shaper loop testbench
   * - ENC at SOUT, 1 pF, 1 nA, worst of codes 0, 32 and 63 (e- rms)
     - at most 400 at tt (own row)
     - 354.3
     - 333.8
     - 369.6
     - column noise testbench (``signoff sim`` at slow_cold and fast_hot)
   * - Shaper's share of that ENC (e- rms)
     -
     - 151
     - 140
     - 159
     - column noise testbench, code 32
   * - Trim DAC's share at codes 0, 32 and 63 (e- rms)
     -
     - 20.5, 21.2, 21.9
     - 19.1, 19.7, 20.3
     - 21.5, 22.2, 22.9
     - column noise testbench
   * - Worst pulse-height error of the charge train at SOUT (%)
     - at most 2 (own row)
     - 0.99
     - 0.69
     - 1.53
     - column train testbench, both ranges
   * - Untrimmed SOUT baseline sigma (mV)
     - at most 8 (own row)
     - 2.90
     -
     -
     - column baseline testbench, 30 seeds, tt only
   * - SOUT swing above its baseline for a 0.6 V step at OUT (mV)
     -
     - 680
     - 693
     - 659
     - shaper testbench
   * - SOUT after 60 fC (three times full scale), height and time back to 1% (mV, us)
     -
     - 669, 0.57
     - 623, 0.67
     - 707, 0.47
     - column gain testbench
   * - Worst gain from VDD to SOUT, OUT held, 1 kHz to 10 MHz (dB)
     - at most -20 (own row)
     - -25.8
     - -25.4
     - -25.6
     - shaper testbench
   * - Worst gain from VDD to SOUT through the column, 1 kHz to 10 MHz (dB)
     - at most -15 (own row)
     - -22.7
     - -24.6
     - -22.1
     - column supply testbench, at 6.3 MHz
   * - Column power, VDD and DVDD (uW)
     - at most 400 at tt (own row)
     - 383.4
     - 332.0
     - 432.6
     - column power testbench (``signoff sim`` at slow_cold and fast_hot)

The shaped gain is 10.2 to 11.5 mV/fC at SOUT, while OUT's gain spans 8.7 to 10.6 mV/fC, because the shaper's step gain is 1.09 to 1.16 and the ballistic deficit is small. SOUT peaks 112 to 122 ns after the charge pulse, 11 to 25 ns after the shaper's own peaking time, because OUT takes about 30 ns to fall. The shaper's noise is mostly R_d (94 e- at tt), the amplifier's pair and the five R_f sections, and it raises the channel's 329 e- to 354 e- at SOUT. A current trim at the summing node would have added its shot noise there, so the trim acts on TRIM through a 16 kHz filter. The DAC adds 20 to 22 e- at tt, mostly from that filter's resistor, and its share grows by less than 2 e- from code 0 to code 63.

The column's train at SOUT reads 0.69% to 1.53% and the shaped ratio 3.95 to 3.98, within their rows at every corner. The first channel's input took 49 to 93 ns to move the charge, so a 100 ns shaper read large pulses, which peak sooner, high (Design failures, sections 37 and 51). A 2 pF detector moves the shaped high-range gain by 0.2% or less (project row detector_loading).

.. image:: shaped.png

OUT and SOUT after the same 4 fC high-range pulse at tt (model bench's column transient, ``make model-runs``), with the model's SOUT.

8.1 Baseline trim
-----------------

SOUT's baseline follows TRIM one for one, because C_d leaves the amplifier a unity follower at DC. The table gives the trim DAC's transfer, schematic, from the trim transfer testbench (SOUT's baseline at all 64 codes, each from an operating point checked against a settled transient at code 32), ``signoff run signoff/sutter_charge.toml`` on 2026-12-25. The LSB is the end-point slope, and steps are given in LSB.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - LSB (mV)
     -
     - 0.761
     - 0.670
     - 0.826
   * - Code 0 and code 63 from code 32 (mV)
     -
     - -24.37, +23.55
     - -21.45, +20.73
     - -26.47, +25.58
   * - Smallest step (LSB)
     - at least 0.1 (own row trim_monotonic)
     - 0.986
     - 0.986
     - 0.993
   * - Largest step error, DNL (LSB)
     -
     - 0.039
     - 0.031
     - 0.053
   * - Largest deviation from the end-point line, INL (LSB)
     -
     - 0.039
     - 0.039
     - 0.043
   * - Shorter side over four untrimmed sigma of 2.90 mV
     - at least 1 (own row trim_range)
     - 2.03
     - 1.79
     - 2.21
   * - Trim DAC power from VDD (uW)
     -
     - 3.1
     - 2.2
     - 4.0

The range row takes the untrimmed sigma of the 30 tt samples at every corner. The trim search run with 30 samples at slow_cold and fast_hot (``signoff sim ... trim_search --corner CORNER --samples 30``, outside CI) gave 2.68 and 3.11 mV there, against which the shorter side still spans 1.93 and 2.06 times four sigma. The input's redesign added devices, which redraws the fixed-seed mismatch of every sample, so these spreads differ from the first column's (2.71 mV at tt).

The trim search finds each sample's code from operating points that keep the sample's mismatch. It takes the nominal level as SOUT at code 32 with the mismatch switched off in the same run, sets the bits from the MSB down while SOUT stays at or below that level, and then keeps the found code or the next one up, whichever lands closer. The code found at 27 C is then held at -40 C and 85 C. The table gives the spread of SOUT's baseline over the same 30 fixed seeds, schematic.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - Untrimmed sigma, code 32 (mV)
     - at most 8 (own row trim_untrimmed_sigma)
     - 2.90
     - 2.68
     - 3.11
   * - Trimmed sigma (mV)
     - at most 1 at tt (own row trimmed_sigma)
     - 0.212
     - 0.199
     - 0.231
   * - Trimmed sigma with the code held at -40 C (mV)
     - 1, stretch
     - 0.300
     -
     - 0.374
   * - Trimmed sigma with the code held at 85 C (mV)
     - 1, stretch
     - 0.281
     - 0.459
     -
   * - Codes found
     -
     - 24 to 42
     - 24 to 42
     - 24 to 42

The tt column comes from ``signoff run signoff/sutter_charge.toml`` (rows trimmed_sigma, trim_untrimmed_sigma, trimmed_sigma_cold and trimmed_sigma_hot), and the other two from ``signoff sim`` with 30 samples at that corner, outside CI, where the search runs at the corner's own temperature. A trimmed sigma near 0.21 mV is close to the quantisation of an LSB near 0.76 mV (0.22 mV). The level itself moves with temperature by about +240 mV at -40 C and -210 mV at 85 C (the diode stack's and the amplifier's V_GS), equally in every sample.

.. image:: trim.png

The trim transfer at each corner and SOUT's baseline of the 30 seeds at tt before and after trim (``make trim-records``, schematic).

The power-up testbench runs three columns with code 40 on their bits: one with VDD first and DVDD 1 ms later, one with DVDD first and VDD with its reference 1 ms later, and one with both together. The table gives its figures, from ``signoff run signoff/sutter_charge.toml`` at every corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - Code held with VDD up and DVDD absent
     - exactly 32 (own row trim_powerup_code)
     - 32
     - 32
     - 32
   * - Bits differing from code 40 once both supplies are up, both orders
     - 0 (own row trim_powerup_loaded)
     - 0
     - 0
     - 0
   * - VDD current left against the column powered in one step (nA)
     - at most 10 (own row trim_powerup_current)
     - 0
     - 0
     - 0
   * - SOUT against the column powered in one step (mV)
     - at most 0.5 (own row trim_powerup_sout)
     - 0
     - 0
     - 0
   * - DVDD current of a column (nA)
     -
     - 0.012
     - 0.010
     - 0.036

All three columns settle to the same state to the simulator's resolution, so no power-up order leaves a current or a baseline shift behind. The DVDD detector needs the bias current, so a reference that arrives after VDD while DVDD is still absent leaves the code undefined until it arrives. That case was not simulated.

8.2 Trim register
-----------------

The trim register holds the six-bit codes of a column's channels in a serial chain of six-bit stages, one stage a channel, in the DVDD domain on sky130hd cells (``rtl/sutter_trim_register.sv``, 16 channels in the flow). Bits shift in on SDI at SCLK's rising edge. A rising edge with LOAD high copies the whole chain into CODE at once and leaves the chain as it is, so each DAC's code changes in one step and never while a frame shifts. SDO is the chain's last bit, for readback or the next column's SDI. RST_N sets every stage and every code to 32 (zero trim) at once and needs no clock. The table lists the ports.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - SCLK
     - input
     - serial clock, 50 MHz at most; shift and load take place at its rising edge
   * - RST_N
     - input
     - asynchronous reset, active low; chain and CODE to 32 in every stage
   * - SDI
     - input
     - serial data, shifted in at SCLK's rising edge while LOAD is low
   * - LOAD
     - input
     - high at SCLK's rising edge: CODE takes the chain, which holds
   * - SDO
     - output
     - the chain's last bit, changes after SCLK's rising edge
   * - CODE[6N-1:0]
     - output
     - channel k's code on CODE[6k+5:6k], MSB first, to its DAC's CODE5 to CODE0

A frame is 6N bits with LOAD low, channel N-1's code first and MSB first, down to channel 0's LSB, followed by one rising edge with LOAD high. During a frame SDO returns the chain's earlier contents in the same order, so a second frame reads back the first. The table gives the interface timing for which the block is closed, referred to SCLK's rising edge at the block's pin. Each input budget equals the output budget of SDO, so columns can be chained.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Max
     - Unit
   * - SCLK frequency
     -
     - 50
     - MHz
   * - SDI, LOAD and RST_N's release, arrival after the edge
     - 0.5
     - 4.0
     - ns
   * - SDO valid after the edge, into 50 fF
     - 0.5
     - 4.0
     - ns
   * - CODE settled after the loading edge, into 5 fF
     -
     - 10
     - ns

The register was taken through the stock OpenROAD flow for sky130hd (``flow/run_flow.py``, ``make flow``) with the slow (ss, -40 C, 1.60 V) and fast (ff, 100 C, 1.95 V) Liberty corners, a 5% derate of cell and net delays early and late, 0.20 ns of setup and 0.05 ns of hold uncertainty, and a 0.1 ns hold margin in repair. After routing, each corner is timed on its own in OpenSTA on the final database and its extracted parasitics, with propagated clocks and RST_N's recovery and removal checks. The routed netlist then runs both of the register's testbenches in Icarus with the cells' functional models. The table gives the figures of the flow bench in ``signoff run signoff/sutter_charge.toml`` on 2026-12-25.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Value
   * - Standard cells, fill and tap cells excluded
     -
     - 526
   * - Cell area (um^2)
     -
     - 8238
   * - Die (um)
     -
     - 142.5 by 142.5
   * - Setup and hold slack, slow corner (ns)
     - at least 0 (rows flow_slack_slow)
     - 0.768 and 0.293
   * - Setup and hold slack, fast corner (ns)
     - at least 0 (rows flow_slack_fast)
     - 2.903 and 0.177
   * - Routing DRC, antenna, slew, load and fanout violations and KLayout DRC markers
     - 0 (row flow_violations)
     - 0
   * - Failed checks and unknown outputs after reset, routed netlist
     - 0 and 0 (own rows flow_gate_failures, flow_gate_reset_unknown)
     - 0 and 0

.. image:: layout_sutter_trim_register.png

The routed register (``make flow-plot``, from the flow's GDS, which is not committed).

The self-checking testbench drives 3,000 random operations (400 at 16 channels) from a fixed seed: whole frames with a load, partial shifts, loads alone, idle spans with SCLK still, and reset pulses at any point of the low phase, some held across clock edges. After every edge it compares SDO and every bit of CODE with a reference model of the chain written stage by stage in the same testbench. The reset test holds SCLK low and SDI and LOAD unknown, pulses RST_N and counts the outputs that are unknown or floating, both during and after the pulse. Both run at 1, 2 and 16 channels (``make logic``). The table gives their figures from the same run.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Limit
     - Value
   * - Random operations, checks made
     -
     - 2,489,503
   * - Random operations, failed checks
     - 0 (row logic_failures)
     - 0
   * - Reset test, outputs unknown or floating
     - 0 (row logic_reset_unknown)
     - 0

The loading testbench runs the register's RTL with two channels in Icarus through ngspice's d_cosim, beside three columns on transistors. VDD and DVDD ramp up in 100 us, and RST_N is pulsed low at 102 us. After 2 ms a 12-bit frame (code 21 for channel 1, code 52 for channel 0) is shifted in at 25 MHz and loaded on the 13th rising edge. The register's inputs pass an input bridge with one threshold at DVDD/2, and its outputs leave at 0 V and DVDD with 0.3 ns edges through 4.7 kOhm and 20 fF (a dfrtp_1 output and its route) into column A's code pins. Columns B and C hold codes 52 and 32 from sources, and their difference is the step that A must make. The baselines are taken over 20 us before the frame and 150 us after it, which is 16 time constants of the DAC's filter. The table gives the figures of the trim_load testbench in ``signoff run signoff/sutter_charge.toml``, schematic DAC and shaper.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - Code at column A after reset, after the load, channel 1's code
     -
     - 32, 52, 21
     - 32, 52, 21
     - 32, 52, 21
   * - SOUT's step when loaded (mV)
     -
     - 15.204
     - 13.383
     - 16.514
   * - Step of the static pair (mV)
     -
     - 15.204
     - 13.383
     - 16.514
   * - LSB of the static pair (mV)
     -
     - 0.760
     - 0.669
     - 0.826
   * - Loaded step against the static step (LSB)
     - at most 0.5 (own row trim_load_error)
     - 0.0001
     - 0.0003
     - 0.0001

9. Records made outside CI
==========================

The records of sections 6.4 and 7 take too long for CI. Each make target runs its testbenches through ``signoff sim`` and prints its figures into ``build/records``. The figures above come from ``make curves spectra linearity spread loading trim-records input-plot`` on 2026-12-25, after the input's redesign.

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
   * - ``make input-plot``
     - the input testbench at tt
     - input.png
   * - ``make unit-input_loop``
     - the input loop unit testbench at one corner
     - the damping tables of Design failures, section 51
   * - ``make flow-plot``
     - the trim register's flow
     - layout_sutter_trim_register.png
   * - ``make trim-records``
     - the trim transfer testbench at each corner and the trim search with 30 fixed seeds at tt
     - trim.png and its table

10. Not run and not met
=======================

The items below are open in ``signoff/pending``, which CI prints. None is a row of the specification. Their figures are extracted, from the ``signoff run`` of section 4 and the crossings' runs. The supply row at 3.6 V and -40 C comes from AC and transient runs of the channel outside both, under the conditions of section 3 with the same blocks extracted.

.. list-table::
   :header-rows: 1

   * - Item
     - Aim
     - Best figure
     - Reason
   * - booster_load_conductance
     - at most 0.6 uS from BO to VDD
     - 0.37 uS at fast_hot, 0.57 uS at tt, 1.8 uS at slow_cold (schematic operating point)
     - the load's cascode sits at the edge of saturation at -40 C, and the loads that meet the budget took the 8 uA margin below 45 degrees (Design failures, section 59)
   * - crossing_transfer_time
     - at most 30 ns at the crossings too
     - 36 ns at ss, 3.0 V, 85 C
     - M2's g_m at rest is lowest there, and a smaller C_m would take the peak margin at ff, 3.6 V, -40 C further below 45 degrees
   * - crossing_booster_pm_peak
     - at least 45 degrees at the crossings too
     - 41.0 degrees at ff, 3.6 V, -40 C (1 pF, 8 uA)
     - M2's g_m at the peak is highest there
   * - crossing_supply_out
     - at most -20 dB from VDD to OUT at the crossings too
     - fails in the tens of kHz at ss and tt, 3.6 V, -40 C
     - the start pull-up, gated from IREF, outgrows XN60 at the high supply and in the cold, so START stays up and XN30 feeds the constant-g_m cell
   * - supply_charge_in
     - 5 e- per mV (design review, case IN-4)
     - 21.5 e- per mV in the high range and 67 in the low range at tt, at 1 MHz
     - the range switch's n-well and gates and the buffer's drain reach INT straight from VDD, and the row comes when the buffer and the bias tree are drawn
   * - column_layout
     -
     -
     - the shaper, the trim DAC and the column are not drawn, and their figures come from schematics
   * - int_route
     -
     - 6 fF estimate
     - the INT route between the drawn blocks is an estimate until the assembled channel is laid out and extracted

The transfer time, the ballistic deficit, the shaped train and the shaped ratio were open with the first channel's input. They are met at every corner since its redesign (Design failures, sections 51 to 59), and the records of the earlier attempts stay in ``doc/attempts``. M2's deep n-well stays on VDD (Design failures, section 31).

The following were not run.

- The channel and the column are not laid out as a whole, so no extraction holds the wiring between blocks. The bias tree, the buffer, the shaper and the trim DAC are not drawn and stay schematic. The supply rejection at fast_hot relies on the estimate that PB3 and PBN run over VDD.
- The detector testbench has no row, so ``signoff run`` does not run it. Its figures come from ``make loading``.
- The supply testbench splits the supply charge into IN by block supply pin, with the integrator and its bias tree on one pin. Within the integrator the booster load, M2's well and PX are not separated, and the booster load's conductance to VDD comes from an operating point of the integrator's schematic outside the project's testbenches.
- The damping tables of the input (Design failures, section 51) come from the input loop unit testbench, which holds INT and draws M2's current with a bench source, not from a channel transient.
- The ENC at slow_cold and fast_hot comes from the model bench's noise testbench and ``signoff sim`` of the column noise testbench, not from a row, since the specification sets noise at tt.
- The level shifters' switching time is not measured in a project testbench. The loading testbench moves the code once after power-up and judges only the settled baseline.
- The trim register's timing uses one nominal parasitic extraction (OpenRCX) at both Liberty corners, with no minimum or maximum RC. Its layout is checked by the flow's routing and antenna checks and the flow's KLayout DRC deck, not by Magic, and no LVS of the register was run. The register is not placed in an assembled column layout.
- The fast corner is ff at 100 C and 1.95 V, as the specification sets. The ff corner at -40 C, which is often the harder one for hold, was not timed.
- The model leaves out the loop's parallel noise below 200 kHz, the slew of a large pile-up and any noise of the supply or the reference.
- ngspice has no periodic noise analysis and its devices are silent in transient, so the spectra take their noise from .noise through the model.
