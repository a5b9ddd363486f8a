=====================================
sutter-charge crossings
=====================================

The corners of the specification pair slow transistors with the low supply and cold, and fast ones with the high supply and heat. The crossings below pair them the other way and set the passives against the transistors. Each block's shortest testbench, the channel's gain, train and start-up testbenches, and the column's train at SOUT were run once at each crossing, outside CI, by ``make crossings`` on 2026-12-25, after the bias tree's supply repairs and with the shaper. That target runs ``signoff sim benches/crossings.toml BENCH --corner CROSSING --samples 0`` for every pair and keeps the logs in ``build/crossings``. The integrator, the bias loop and the range bank were simulated from their extracted layouts, the bias tree, the buffer, the shaper and the trim reference from their schematics. The trim DAC then took the reference's place, and the shaper's two testbenches, the column's train and the DAC's transfer and power-up testbenches were run again at each crossing by the same commands on 2026-12-25, with DVDD at 1.6 V for ss, 3.0 V, 85 C and for ff, 3.6 V, -40 C, 1.95 V for ff, 3.0 V, 85 C, and 1.8 V with typical transistors. The shaper's and the column train's figures below are those of the DAC's run, and they equal the reference's to the digits given. After the input's redesign (Design failures, section 51) the booster, loop, power, gain, train, start-up and column train testbenches, and the shaper's two testbenches with OUT from the new buffer's 8.2 kOhm and baselines, were run again at each crossing by the same commands on 2026-12-25, with the redrawn integrator extracted, and their rows in the table below are from that run.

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

The slow and cold crossing at the high supply (ss, 3.6 V, -40 C) is not among the five, and there the bias tree's start branch stays on and the supply row supply_out fails (datasheet, section 10).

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
     - 8.42
     - 11.23
     - 10.80
     - 8.62
     - 11.71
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
     - 91.9
     - 82.8
     - 91.0
     - 84.4
     - 84.0
   * - Booster: load margin (deg)
     - 68.0
     - 59.5
     - 61.9
     - 66.2
     - 61.2
   * - Booster: input margin, 0.5 pF (deg)
     - 87.8
     - 82.0
     - 88.2
     - 82.5
     - 82.8
   * - Booster: worst margin with 2.2 or 8 uA through M2 (deg)
     - 78.5
     - 41.0
     - 68.0
     - 60.5
     - 56.9
   * - Loop: margin, high range (deg)
     - 68.5
     - 62.2
     - 68.6
     - 64.8
     - 67.3
   * - Loop: margin, low range (deg)
     - 65.2
     - 69.1
     - 63.1
     - 68.7
     - 65.4
   * - Power: supply power (uW)
     - 260
     - 305
     - 269
     - 285
     - 285
   * - Power: INT and PX (V)
     - 1.956, 2.280
     - 2.031, 2.968
     - 1.808, 2.317
     - 1.977, 2.526
     - 1.994, 2.719
   * - Gain: gain_hi (mV/fC)
     - 8.88
     - 10.64
     - 10.71
     - 8.86
     - 10.69
   * - Gain: ratio
     - 4.008
     - 3.999
     - 4.021
     - 4.006
     - 4.007
   * - Gain: INT 10 to 90% transfer (ns)
     - 36
     - 18
     - 30
     - 28
     - 23
   * - Gain: ballistic deficit (%)
     - 2.12
     - 0.70
     - 1.57
     - 1.29
     - 1.04
   * - Train: worst height error (%)
     - 0.46
     - 0.57
     - 0.58
     - 0.46
     - 0.62
   * - Start-up: CLAMP releases, joint and late
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
   * - Start-up: settling (ms)
     - 1.83
     - 1.67
     - 1.76
     - 1.92
     - 1.64
   * - Shaper: peaking time, step at OUT (ns)
     - 123.8
     - 75.8
     - 86.8
     - 120.8
     - 78.8
   * - Shaper: step gain
     - 1.139
     - 1.117
     - 1.091
     - 1.146
     - 1.105
   * - Shaper: swing above the baseline (mV)
     - 685
     - 674
     - 657
     - 690
     - 666
   * - Shaper loop: margin (deg)
     - 103.5
     - 106.9
     - 108.3
     - 102.4
     - 107.3
   * - Shaper loop: unity-gain frequency into the load (MHz)
     - 30.5
     - 47.8
     - 30.8
     - 37.0
     - 36.8
   * - Column train at SOUT: worst height error (%)
     - 0.94
     - 1.03
     - 1.47
     - 0.75
     - 1.12

2.1 Trim DAC
------------

The table gives the trim DAC's figures at each crossing, schematic. The range ratio takes the untrimmed sigma of the 30 tt samples, 2.90 mV since the input's redesign redrew the fixed-seed mismatch, scaled from the 2.71 mV of the DAC's run. The power-up figures come from the testbench in which the late column's leakage follows its VDD (Design failures, section 46).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_3v0_85c
     - ff_3v6_m40c
     - ff_3v0_85c
     - tt_passives_high
     - tt_passives_low
   * - LSB (mV)
     - 0.859
     - 0.645
     - 0.818
     - 0.784
     - 0.733
   * - Smallest step (LSB)
     - 0.989
     - 0.993
     - 0.990
     - 0.995
     - 0.997
   * - Shorter side over four sigma
     - 2.29
     - 1.72
     - 2.19
     - 2.09
     - 1.95
   * - Code held without DVDD
     - 32
     - 32
     - 32
     - 32
     - 32
   * - Bits wrong after either power-up order
     - 0
     - 0
     - 0
     - 0
     - 0
   * - VDD current left after either order (nA)
     - 0.06
     - 0
     - 0
     - 0
     - 0

3. Findings
===========

Every locked row holds at every crossing. The narrowest figures are the load booster's margin at ff, 3.6 V, -40 C (59.5 degrees), and PX against INT at ss, 3.0 V, 85 C, where 324 mV separate them against the 150 mV that M4 needs.

Two project rows of the input miss at a crossing, and both are listed in signoff/pending. The transfer time reads 36 ns at ss, 3.0 V, 85 C against 30, with a ballistic deficit of 2.1% that still meets its 3%. M2's g_m at rest is lowest there, so tau1 = C_m / g_m2 is longest. The worst peak margin reads 41.0 degrees at ff, 3.6 V, -40 C against 45, with 8 uA through M2 and 1 pF, where M2's g_m at the peak is highest. The two pull C_m in opposite directions. A source resistor on M2 of 20 to 30 kOhm, which curbs its g_m at the peak and leaves it almost unchanged at rest, raised that margin by about 8 degrees in a copy of the booster's unit testbench on the schematic, but it lifts BO by 0.2 V more at an 80 fC peak, where BO already reaches 2.6 to 2.8 V on a 3.0 V supply. It was not taken into the design.

The shaper holds its own rows at every crossing, with its narrowest figures at ss, 3.0 V, 85 C: a peaking time of 123.8 ns against the 130 ns limit (slow resistors and capacitors at the heat) and a unity-gain frequency of 30.5 MHz against 30 MHz (low g_m at the heat). The column's train at SOUT reads 0.75% to 1.47% and meets its 2% row at every crossing. The trim DAC holds its rows at every crossing. Its narrowest figure is the range at ff, 3.6 V, -40 C, where the LSB is 0.645 mV and the shorter side still spans 1.72 times four sigma.

The gain and train figures of this record come from testbenches at reltol = 1e-5, while the first record ran them at the default tolerance (Design failures, section 22), so they are not comparable with it.

The first run at ss, 3.0 V, 85 C found that the channel needs up to 2 ms to settle after the supply ramp, so the gain, loop, booster and power testbenches refused their figures and the train read 11.8%. Every testbench now measures from 3.5 ms after power-up (Design failures, section 15), and this crossing needed no further row.
