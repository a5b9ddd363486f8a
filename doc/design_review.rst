=====================================
sutter-charge design review
=====================================

1. Findings on the plan
=======================

The plan of the channel was reviewed before design work by reviewers who saw only the specification and the plan. Each finding below is named by its id, with the failing case, its severity, the fix taken in the design and the run that covers it. The runs named in sections 1 and 2 were made on the first channel's schematic. Section 3 covers the review of that channel, with runs on the channel whose integrator, bias loop and range bank are extracted from their layouts.

.. list-table::
   :header-rows: 1
   :widths: 10 28 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - OP-1
     - Ratio 4 - 3 C_p / C_hi when C_b is three units equal to C_a, 3.38 with 20 fF of C_p
     - High
     - C_b is three C_a units plus switched MOS capacitance equal to 3 C_p (see case 2 below)
     - Gain testbench at every corner (schematic), which prints C_p. Extracted runs come with the layouts.
   * - LIM-1
     - Same ratio error at the corners
     - High
     - As OP-1
     - Gain testbench at slow_cold and fast_hot (schematic)
   * - BUD-1
     - C_p budget of 10 fF too small
     - High
     - C_p is budgeted and measured (37 fF at 3 MHz at tt, including the buffer's partial bootstrap)
     - Gain testbench, c_p_ff line
   * - OP-2
     - A 5% pulse 50 us after a full-scale one reads +700% against the DC baseline
     - High
     - Heights from the mean OUT over the last 1 us before each pulse, pulses 300 us apart, rising and falling order
     - Train testbench at every corner, and the step-on-a-ramp unit test
   * - LIM-3
     - Recovery slew and two-pole tail; start-up with a late reference leaves C_F high
     - High
     - As OP-2, and a start-up clamp that holds G and C_F at VSS until the constant-g_m cell runs
     - Train and start-up testbenches (joint and 1 ms late reference) at every corner
   * - BUD-4
     - Recovery time constants of 5 and 20 us in the plan were wrong by an order of magnitude
     - Medium
     - Pulse spacing of 300 us in the train
     - Train testbench
   * - OP-3
     - R_z of 2 MOhm unfiltered at G gives 265 e- alone; the sized poly cards make no noise
     - High
     - The gate filter is R_z with 0.52 pF on G (about 100 kHz), R_z is the generic res_high_po card
     - Noise testbench at tt, whose contribution list shows R_z (105 e-)
   * - BUD-2
     - ENC budget off by about 100 e-
     - Medium
     - Budget taken as 345 e-, measured 343 e- at tt
     - Noise testbench at tt. The one-resistor kT/C check deck is not built.
   * - BUD-3
     - An 80 MOhm pole resistor as poly is 70 mm long
     - High
     - The pole is the follower's own 1/g_m at 0.35 nA from a constant-g_m cell
     - Loop testbench at every corner, and at the crossing ff at 3.0 V and 85 C (the crossings record)
   * - OP-4
     - Cascaded bias mirrors push the baseline sigma to 6 to 7.7 mV
     - High
     - M3 taken in one step from a 200 um^2 diode, one weak-inversion stage to the follower sink, M1 of 80 um^2, M3 of 80 um^2, buffer follower of 32 um^2
     - Baseline testbench, 30 seeds at tt (6.4 mV). The per-device DC sensitivity listing is not built.
   * - LIM-5
     - A failed operating point falls back to a short transient and gives one false sample
     - High
     - Every baseline comes from a transient after power-up, and every testbench that uses an operating point compares it with a settled transient and prints no figure beyond 5 mV
     - Baseline, gain, noise, leakage, loop and booster testbenches
   * - LIM-2
     - At 3.0 V the range switch NMOS is off and the PMOS booster pair rails
     - High
     - Switch PMOS of W/L 8, pair on the substrate and narrow, M4 in its own n-well on PX
     - Train and booster testbenches at slow_cold, and at the crossings ss and ff at 3.0 V and 85 C (the crossings record)
   * - BUD-5
     - The two-pole rule reads 32 degrees at -40 C with 0.5 pF
     - Medium
     - Loops analysed with Tian probes in the wires, so every capacitive path stays
     - Booster testbench at every corner with 1 pF, and with 0.5 pF at the crossing ff, 3.6 V, -40 C (the crossings record)
   * - LIM-4
     - A bench that drives SENSE from a source reads a false margin
     - Medium
     - Tian probe in the IN to SENSE and PX to PSENSE wires
     - Booster testbench
   * - OP-5
     - Gain centred 2% high gives 11.93 mV/fC at fast_hot
     - Medium
     - C_a is one 6 um unit, gain 9.64 mV/fC at tt
     - Gain testbench at fast_hot (10.74) and slow_cold (8.57), schematic. Extracted runs come with the layouts.

2. Cases from the second review
===============================

Three more cases were found by reading the plan. The table gives each case with its status in the design.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 30 20

   * - Case
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - R2-1
     - Once the blocks are drawn, no netlist holds the INT route between them, so the extracted gain and ratio read 6% high
     - High
     - sutter_channel carries a 6 fF floorplan estimate of the INT route until an assembled layout is extracted
     - Gain testbench (in C_p). The assembled layout is listed in pending.
   * - R2-2
     - A fractional MIM unit balances C_p, which does not follow the MIM corner, so the ratio moves by nearly the whole tolerance
     - High
     - C_b is exactly three C_a units, and the rest of the switched capacitance (the switch and 36 MOS gate units) is non-MIM and equals 3 C_p within one unit
     - Gain testbench at every corner: ratio 3.956 to 4.048
   * - R2-3
     - The baseline at 2 ms can be a collapsed output, whose sigma is near zero
     - High
     - The baseline testbench prints no figure unless OUT is steady and within 5 mV of the sample's operating point, and runs to 25 ms when it is not settled at 2 ms
     - Baseline testbench, 30 seeds at tt

3. Review of the first channel
==============================

Four cases were found in the first channel's own testbenches and runs at tt. The table gives each with its fix and the run that covers it. "Extracted" means ``signoff run signoff/sutter_charge.toml`` with the integrator, bias loop and range bank simulated from their extracted layouts, and the bias tree and buffer from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 30 20

   * - Case
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - REV-1
     - In the gain testbench's first 400 us (20 ns step), CLAMP fell through 0.6 V five times and INT swung between 0.8 and 3.1 V, hidden by the startup testbench's 10 us step
     - High
     - CLAMP is latched once it falls (an inverter and a microampere pull-down against the 25 to 80 nA pull-up), the start current of about 20 nA has its own unlatched comparator node START, and the supply ramp lifts CLAMP through a 10 um MIM so the latch starts open (Design failures, section 12)
     - Startup testbench, 0.1 us step over the first 1.6 ms: one release in both cases at every corner (rows clamp_release_joint and clamp_release_late, extracted) and in 30 samples at tt (settling 1.59 to 1.66 ms, schematic)
   * - REV-2
     - loop_pm_lo of 46.2 degrees at fast_hot, and a low-range full-scale pulse still 2% off after 390 us
     - Medium
     - Three follower sinks instead of one, so the low range crosses over near three times f_z (Design failures, section 13)
     - Loop testbench: 61.6 to 67.1 degrees (high range) and 63.9 to 69.8 degrees (low range) over the corners, extracted. Recovery testbench: 109 to 118 us and 173 to 218 us, rows recovery_hi and recovery_lo, extracted
   * - REV-3
     - INT's 10 to 90% fall after 4 fC takes about 70 ns and the 100 ns CR-RC loses 8.4%, against an aim of 30 ns and 3%
     - Medium
     - None kept. Four booster changes were tried, and the aim needs a larger I_B or a higher booster gain (Design failures, section 14)
     - Gain testbench prints transfer_int_ns and ballistic_deficit_pct at every corner: 54 to 102 ns and 4.7 to 12.0%, extracted. Both rows are listed as open
   * - REV-4
     - gain_hi of 8.57 mV/fC at slow_cold on the schematic, and every drawn wire on INT lowers it
     - High
     - Every MIM unit of the range bank is 5.6 um, sized from the extracted C_p, and the bank has 29 non-MIM units sized on its extracted layout (Design failures, section 18)
     - Gain testbench, extracted: 9.81 mV/fC at tt, 8.92 at slow_cold, 10.84 at fast_hot, ratio 4.006 to 4.077
