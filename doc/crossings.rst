=====================================
sutter-charge crossings
=====================================

The corners of the specification pair slow transistors with the low supply and cold, and fast ones with the high supply and heat. The crossings below pair them the other way and set the passives against the transistors. Each block's shortest testbench, and the channel's gain, train and start-up testbenches, were run once at each crossing, outside CI, by ``make crossings`` on 2026-12-25. That target runs ``signoff sim benches/crossings.toml BENCH --corner CROSSING --samples 0`` for every pair and keeps the logs in ``build/crossings``. The integrator, the bias loop and the range bank were simulated from their extracted layouts, the bias tree and the buffer from their schematics.

1. Crossings
============

The table lists the crossings.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_3v0_85c
     - ss
     - 3.0 V
     - 85 C
     - high
   * - ff_3v6_m40c
     - ff
     - 3.6 V
     - -40 C
     - low
   * - ff_3v0_85c
     - ff
     - 3.0 V
     - 85 C
     - low
   * - tt_passives_high
     - tt
     - 3.3 V
     - 27 C
     - high
   * - tt_passives_low
     - tt
     - 3.3 V
     - 27 C
     - low

2. Figures
==========

The table gives the figures of each testbench at each crossing, in the order of the crossings above. The booster testbench's third figure is the input booster's margin with a 0.5 pF detector. The range bank testbench takes the INT level of each crossing as a parameter (1.9 V, 1.6 V, 1.5 V, 1.85 V, 1.85 V).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - ss_3v0_85c
     - ff_3v6_m40c
     - ff_3v0_85c
     - tt_passives_high
     - tt_passives_low
   * - Bias tree: constant-g_m cell current (nA)
     - 8.55
     - 11.59
     - 10.99
     - 8.82
     - 11.99
   * - Range bank: ratio of C_lo to C_hi
     - 3.993
     - 4.008
     - 4.006
     - 4.004
     - 4.005
   * - Range bank: switched non-MIM over 3 C_p
     - 0.992
     - 1.007
     - 1.005
     - 1.004
     - 1.004
   * - Range bank: switch time constant, 100 fC pulse (ns)
     - 0.55
     - 0.18
     - 0.35
     - 0.34
     - 0.29
   * - Booster: input margin, 1 pF (deg)
     - 94.3
     - 95.0
     - 95.5
     - 94.6
     - 94.7
   * - Booster: load margin (deg)
     - 68.1
     - 59.7
     - 62.0
     - 66.4
     - 61.4
   * - Booster: input margin, 0.5 pF (deg)
     - 95.9
     - 96.8
     - 96.9
     - 96.3
     - 96.4
   * - Loop: margin, high range (deg)
     - 67.8
     - 61.1
     - 67.8
     - 64.0
     - 66.4
   * - Loop: margin, low range (deg)
     - 65.3
     - 69.1
     - 63.1
     - 68.7
     - 65.6
   * - Power: supply power (uW)
     - 209
     - 280
     - 231
     - 242
     - 242
   * - Power: INT and PX (V)
     - 1.958, 2.280
     - 2.033, 2.968
     - 1.809, 2.317
     - 1.978, 2.526
     - 1.996, 2.719
   * - Gain: gain_hi (mV/fC)
     - 9.00
     - 10.77
     - 10.82
     - 8.93
     - 10.79
   * - Gain: ratio
     - 4.059
     - 4.035
     - 4.074
     - 4.025
     - 4.032
   * - Gain: INT 10 to 90% transfer (ns)
     - 86
     - 61
     - 103
     - 69
     - 77
   * - Gain: ballistic deficit (%)
     - 10.6
     - 5.6
     - 12.2
     - 7.4
     - 8.3
   * - Train: worst height error (%)
     - 1.38
     - 0.82
     - 1.05
     - 1.43
     - 1.01
   * - Start-up: CLAMP releases, joint and late
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
   * - Start-up: settling (ms)
     - 1.71
     - 1.56
     - 1.44
     - 1.77
     - 1.52

3. Findings
===========

Every locked row holds at every crossing. The narrowest figures are the load booster's margin at ff, 3.6 V, -40 C (59.7 degrees), and PX against INT at ss, 3.0 V, 85 C, where 322 mV separate them against the 150 mV that M4 needs. The transfer time and the ballistic deficit miss their aims at the crossings as they do at the corners.

The first run at ss, 3.0 V, 85 C found that the channel needs up to 2 ms to settle after the supply ramp, so the gain, loop, booster and power testbenches refused their figures and the train read 11.8%. Every testbench now measures from 3.5 ms after power-up (Design failures, section 15), and this crossing needed no further row.
