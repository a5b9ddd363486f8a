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

4. Review of the drawn channel
==============================

Five cases were found in the review of the channel with its drawn blocks extracted, and a sixth (REV-12) in a later run at 3.6 V and -40 C. The table gives each with its fix and the run that covers it. "Extracted" has the meaning of section 3, and the figures are from the ``signoff run`` named in the README's results.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 30 20

   * - Case
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - REV-5
     - The gain from VDD to OUT is within 1 dB of 0 dB between 10 and 30 kHz at every corner, so every channel of a column follows the supply's ripple
     - High
     - The start pull-ups take their gate from IREF instead of NB, the constant-g_m cell is cascoded, the PB3 and PBN filter resistors sit on VDD with MIM units to VDD and their lines run over VDD, NB's and NSF's filters are larger (Design failures, sections 27 to 29)
     - Supply testbench at every corner, project row supply_out (at most -20 dB from 100 Hz to 10 MHz): -20.80, -21.66 and -20.02 dB at 56 kHz, extracted. The fast_hot margin is 0.02 dB, and more needs the integrator's PX node (section 31)
   * - REV-6
     - The deep n-wells of M2 (on IN) and of the loop follower (on G) sit on VDD, so supply noise enters IN as charge that no loop rejects
     - Medium
     - The loop follower's deep n-well is on G (4.2 to 0.44 fF from G to VDD, extracted). M2's stays on VDD, because moving it alone makes the supply rejection worse (Design failures, section 31)
     - Supply testbench prints supply_charge_e_mv at every corner: 39.8, 36.4 and 42.5 e- per mV at 1 MHz, extracted, against an aim of 5. Open
   * - REV-7
     - CI judges the baseline sigma only with the drawn blocks extracted, while the specification also asks for the schematic
     - Medium
     - A second models configuration (signoff/sutter_charge_schematic.toml) with every block from its schematic and one row, baseline_sigma_schematic
     - ``signoff run`` of that configuration in CI, 30 samples at tt: 7.08 mV on the schematic, beside 4.89 mV extracted
   * - REV-8
     - The README did not open with what the IP is and its block diagram
     - Low
     - The README opens with the column's description and block diagram, then its results
     - Read
   * - REV-9
     - The buffer's p-well to deep n-well capacitance was tied to VSS in the schematic, while the deep n-well is on VDD
     - Low
     - CWELL is tied to VDD
     - Supply testbench
   * - REV-12
     - At 3.6 V and -40 C the start branch stays on and carries VDD into NSF, so supply_out fails in the tens of kHz
     - Medium
     - Not done
     - Listed in signoff/pending as crossing_supply_out

5. Review of the column's plan
==============================

The plan of the column (shaper, trim DAC and trim register) was reviewed before design work. The table gives each finding with its fix and the run that covers it. The shaper and the trim DAC are simulated from their schematics, beside the three extracted channel blocks.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 30 20

   * - Case
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - COL-1
     - tau moves to about 120 ns at slow_cold and 80 ns at fast_hot, and SOUT peaks 140 to 155 ns after the charge pulse, outside 100 ns within 20%
     - High
     - The row is the shaper's own peaking time from a step at OUT, 70 to 130 ns, and the time to peak from the charge is printed beside it
     - Shaper testbench at every corner (row peaking_time): 100.8, 113.3 and 88.3 ns. Column gain testbench: SOUT peaks 134, 136 and 131 ns after the charge
   * - COL-2
     - With C_d = 0.3 pF and a current DAC at the summing node the ENC at SOUT is about 417 e-
     - High
     - C_d is 0.6 pF, and the trim DAC moves the amplifier's reference through a 2 MOhm, 4.7 pF filter (16 kHz). Its bit currents always end in the diode stack, so no code carries current into SUM
     - Column noise testbench at tt, codes 0, 32 and 63 (row enc_shaped, the worst of the three): 375.9, 376.0 and 376.0 e-, of which the shaper gives 160 e- and the DAC 22.4, 23.2 and 23.9 e-, listed by device
   * - COL-3
     - The channel gives -16 to -18 dB from VDD to OUT near 1 MHz, and the shaper lifts it
     - High
     - Two rows: the shaper's own path with OUT held (supply_shaper, at most -20 dB) and the column from VDD to SOUT (supply_sout, at most -15 dB)
     - Shaper testbench (-25.9, -25.5 and -25.8 dB) and column supply testbench (-18.9, -19.5 and -18.4 dB) at every corner, with the trim DAC
   * - COL-4
     - An amplifier of 13 MHz into the load lowers the gain by 10% at fast_hot
     - Medium
     - The amplifier's unity-gain frequency into about 1.15 pF is at least 30 MHz at every corner (29 uA tail)
     - Shaper loop testbench at every corner (rows shaper_ugf and shaper_margin): 37.0, 46.5 and 31.2 MHz, 99.8 to 107.6 degrees
   * - COL-5
     - R_f's own capacitance, lumped at its ends by the kit's card, hides the distributed line's error
     - Medium
     - R_f is a ladder of five res_high_po sections, each with its own end capacitance
     - Shaper testbench prints the step gain with the ladder and with one lumped card (1.100 and 1.088 at tt)

Four more cases were found in the column's own runs (COL-6 to COL-9), and two concern the trim register's sequences (COL-10 and COL-11). The table gives them.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 30 20

   * - Case
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - COL-6
     - The column's charge train at SOUT reads 2.03% at tt and 3.97% at fast_hot against 2%, because the channel's OUT peaks sooner for large pulses
     - High
     - None kept. Three attempts at the shaper are recorded, and an ideal 100 ns CR-RC on the same OUT reads 2.28% at fast_hot (Design failures, section 37)
     - Column train testbench at every corner, row shaped_function, out of reach and pending
   * - COL-7
     - The shaped ratio reads 3.79 to 3.90 against 3.88, for the same reason
     - High
     - As COL-6
     - Column gain testbench at every corner, row shaped_ratio, out of reach and pending
   * - COL-8
     - Bit currents weighted by PMOS width step back by up to 3 mV at codes 4 to 32, because narrow 5 V PMOS carry up to twice their share (Design failures, section 42)
     - High
     - Six equal bit sources, weighted by the taps of a resistor string
     - Trim transfer testbench at every corner (rows trim_monotonic and trim_range)
   * - COL-9
     - With DVDD absent both inputs of a level shifter are low, so its latch and the code are left to the power-up race
     - Medium
     - A DVDD detector on VDD holds code 32 through one pull-down in each shifter until DVDD passes about one NMOS threshold. It needs the bias current, so a reference that arrives after VDD with DVDD still absent leaves the code undefined until then
     - Trim power-up testbench at every corner, both supply orders (rows trim_powerup_code, trim_powerup_loaded, trim_powerup_current, trim_powerup_sout)
   * - COL-10
     - A reset that waits for SCLK leaves every code unknown from power-up until the first clock, and the DACs take whatever the chain wakes up with
     - High
     - RST_N resets the chain and CODE asynchronously, with its release timed by recovery and removal in the flow
     - Reset test in Icarus with SCLK still and SDI and LOAD unknown, on the RTL (row logic_reset_unknown) and the routed netlist (row flow_gate_reset_unknown); a pytest case applies a clocked reset to a copy and counts every output unknown
   * - COL-11
     - A frame loaded on the edge that shifts its last bit leaves the chain one bit short, and a chain that shifts on the loading edge returns a readback one bit out
     - Medium
     - LOAD takes an edge of its own after the frame, and the chain holds on that edge
     - Random testbench against the reference chain (row logic_failures), the planted fault load_keeps_shifting, and the loading testbench with code 52, which reads 11 if a stage's bits were reversed and 58 if the load came one edge early (row trim_load_error)

6. Review of the input's charge transfer
========================================

The channel's review found two more cases in its input (REV-10 and REV-11), and the plan of the input's redesign was reviewed before work began (IN-1 to IN-4, architecture section 12). The table gives each with its fix and the run that covers it. "Extracted" has the meaning of section 3, and the figures are from the ``signoff run`` named in the README's results unless a testbench is named.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 30 20

   * - Case
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - REV-10
     - The booster input's gate-drain overlap and M2's gate to IN, multiplied by the booster's gain, put about 1.1 pF on IN at 10 MHz, and only 45% of a 10 MHz input current reached INT. INT's fall after 4 fC took 49 to 93 ns
     - High
     - The booster's input and load are cascoded, and a 16 fF MIM sets the capacitance between IN and BO (Design failures, section 51)
     - Input testbench at every corner: 81%, 83% and 79% of a 10 MHz input current reach INT (tt, slow_cold, fast_hot). Gain testbench, row transfer_time
   * - REV-11
     - The out-of-reach records of the transfer time and the shaped rows changed the sizes of MB, M2 and the booster load, and the shaper, but none removed the capacitance that the analysis named as the cause
     - Medium
     - An attempt at an out-of-reach row must change the cause that the analysis names. The redesign removed it and met all four rows, whose out-of-reach lists are gone, so a later miss fails CI
     - Rows transfer_time, ballistic_deficit, shaped_function and shaped_ratio at every corner
   * - IN-1
     - With the booster's input cascoded and nothing else changed, the damping is about 0.8 at rest and 0.15 to 0.25 at the peak currents of 20 and 80 fC pulses, so large pulses ring and M2 cuts off
     - High
     - M2 at W/L = 1/4, a sized C_m and cascodes of W = 4 and 5 on BO. The damping at the 80 fC peak is 0.53 to 0.63 where the loop keeps its gain (Design failures, sections 51 and 52)
     - Booster testbench at every corner with 2.2 and 8 uA through M2 and 0.5 or 1 pF, row booster_pm_peak. Input loop unit testbench for the damping
   * - IN-2
     - The booster load's gate line follows VDD, and a cascode that leaves the load as BO's whole conductance, or a cascode gate biased from VDD, raises the supply charge into IN
     - High
     - The load is cascoded, its cascode gate PCB comes from an NB sink and is filtered to VDD, and the input cascode's gate VCB is a diode on VSS fed from PBN and filtered to VSS. BO has no conductance of its own to VSS (Design failures, section 53). The load's conductance to VDD is 0.57 uS at tt and 0.37 uS at fast_hot but 1.8 uS at slow_cold, where its cascode sits at the edge of saturation (Design failures, section 59). Partly open
     - Supply testbench at every corner, row supply_out, and the charge per mV into IN by block in both ranges. The load's conductance at slow_cold is listed in signoff/pending
   * - IN-3
     - A first cut sized at tt lands near 42 ns at fast_hot, and a 2 pF detector doubles the time constant
     - High
     - The cut was sized at fast_hot and checked there with 1 and 2 pF and at slow_cold with 0.5 pF and the peak currents. C_IN / A0 stays below 4 fF, so the detector barely moves the transfer
     - Rows transfer_time and detector_loading at every corner
   * - IN-4
     - About 5.3 fF from INT straight to VDD outside the integrator (the buffer's drain overlap and the range switch) keep the supply charge into IN far from 5 e- per mV, and no one balance holds in both ranges
     - Medium
     - Not done. The supply testbench lists the charge per mV into IN in both ranges and by block. The wells of the buffer and the range switch stay on VDD until the buffer and the bias tree are drawn
     - Supply testbench (figures in the README). Listed in signoff/pending as supply_charge_in
