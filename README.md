# sutter-charge

sutter-charge is the analog front end of one readout column of an X-ray imaging sensor, on SKY130 with the kit's 5 V devices (g5v0d10v5) for a 3.0 V to 3.6 V supply over -40 C to 85 C. Each column holds a charge-sensitive preamplifier channel and a CR-RC shaper. The channel integrates the detector current open-loop on the drain of an NMOS regulated cascode (INT), which is reset by the incremental resistance of the NMOS and PMOS regulated cascodes and held at DC by a slow source-follower loop that steers the input sink M1, so the reset does not depend on the spread of the cascodes' resistance. A pin selects one of two charge gains, 10 mV/fC or 2.5 mV/fC, and a source follower drives OUT. The shaper (100 ns peaking time, inverting) turns OUT into SOUT, which drives the next stage's 1 pF sampling capacitor. A per-channel six-bit trim DAC sets the shaper's reference input TRIM, and so SOUT's baseline, from code bits at the 1.8 V logic supply DVDD through its own level shifters. A trim register in SystemVerilog on sky130hd cells at DVDD holds the codes of a column's channels in a serial chain, loads them all at once and resets to code 32 (zero trim). Its RTL runs in Icarus through ngspice's d_cosim in the column's loading testbench, and every other testbench drives the code bits from sources at DVDD levels.

The datasheet, `doc/datasheet.rst`, describes the column as a product: pins, operating conditions, electrical characteristics at the three corners, power by block, the channel model and its agreement with the transistors, typical curves, and what is not run or not met.

## 1. Block diagram

```
  IREF --> [bias tree] -- NB, PB3, PBN, NSF, CLAMP --> every block
                                  |
  IN --> [integrator: M1 | M2 + booster -- INT -- M4 + booster | M3] --INT--> [buffer] --OUT--+
          ^ G                         |                                                       |
          |                     [range bank] <-- RANGE                                        |
          +---- [bias loop: follower, R_z, C_F, clamp] <-- INT                                |
                                                                                              |
  +-------------------------------------------------------------------------------------------+
  |
  +--> [shaper: C_d, R_d | amplifier with R_f ladder, C_f] --SOUT--> 1 pF sampling capacitor
                               ^ TRIM
                               |
  SCLK, SDI, LOAD, RST_N --> [trim register, DVDD] --CODE5..0--> [trim DAC: level shifters, tap string, RC filter]
```

| block | file | drawn |
|-------|------|-------|
| bias tree      | blocks/sutter_bias_tree.sp      | no |
| integrator     | blocks/sutter_integrator.sp     | yes, layout/sutter_integrator.py |
| bias loop      | blocks/sutter_bias_loop.sp      | yes, layout/sutter_bias_loop.py |
| range bank     | blocks/sutter_range_bank.sp     | yes, layout/sutter_range_bank.py |
| buffer         | blocks/sutter_buffer.sp         | no |
| shaper         | blocks/sutter_shaper.sp         | no |
| trim DAC       | blocks/sutter_trim_dac.sp       | no |
| trim register  | rtl/sutter_trim_register.sv     | placed and routed by the stock OpenROAD flow, flow/run_flow.py |
| channel top    | blocks/sutter_channel.sp        | wiring only |
| column top     | blocks/sutter_column.sp         | wiring only |

## 2. Results

The integrator, the bias loop and the range bank are drawn, and the testbenches simulate them from their extracted layouts. The bias tree, the buffer, the shaper and the trim DAC are simulated from their schematics, with junction areas and estimated wire loads, and sutter_channel keeps a 6 fF estimate of the INT route between blocks. Every figure of the first four tables was made by `signoff run signoff/sutter_charge.toml` on 2026-12-25 ("extracted" below means this mix), and mismatch rows use 30 fixed seeds at tt. signoff's values file writes "schematic" in its netlist column for this configuration, while each run's cells.spice holds the three Magic-extracted blocks.

The specification's rows, judged at OUT:

| row | limit | netlist | tt | slow_cold | fast_hot | status |
|-----|-------|---------|----|-----------|----------|--------|
| gain_hi (mV/fC)               | 8 to 12       | extracted | 9.75   | 8.84   | 10.71  | met |
| gain_ratio                    | 3.88 to 4.12  | extracted | 4.013  | 3.988  | 4.023  | met |
| baseline_sigma (mV)           | at most 8     | extracted | 4.89   |        |        | met (tt only) |
| baseline_sigma_schematic (mV) | at most 8     | schematic | 7.08   |        |        | met (tt only) |
| enc (e- rms)                  | at most 500   | extracted | 341    |        |        | met (tt only) |
| baseline_shift (mV)           | at most 100   | extracted | 1.80   | 1.52   | 2.04   | met |
| loop_pm_hi (deg)              | at least 45   | extracted | 65.7   | 62.2   | 67.6   | met |
| loop_pm_lo (deg)              | at least 45   | extracted | 67.3   | 69.8   | 63.7   | met |
| power (uW)                    | at most 400   | extracted | 242    |        |        | met (tt only) |
| function_tt (%)               | at most 5     | extracted | 0.47   |        |        | met (tt only) |
| function (%)                  | at most 5     | extracted | 0.47   | 0.44   | 0.28   | met |
| booster_pm_input (deg)        | at least 45   | extracted | 94.6   | 93.4   | 95.6   | met |
| booster_pm_load (deg)         | at least 45   | extracted | 64.1   | 68.2   | 61.3   | met |
| startup (ms)                  | at most 20    | extracted | 1.78   | 2.12   | 1.50   | met |
| model_gain (%)                | at most 5     | model against extracted | 0.03 | | | met (tt only) |
| enc_stretch (e- rms), stretch | at most 300   | extracted | 341    |        |        | missed, gates nothing |
| gain_sigma, stretch           | at most 0.01  | extracted | 0.00052 |       |        | met |

baseline_sigma_schematic comes from `signoff run signoff/sutter_charge_schematic.toml` on 2026-12-25, a models configuration that simulates every block from its schematic. The baseline sigma fell from 6.90 to 4.89 mV extracted with the bias tree's supply repairs, which add devices and so redraw the fixed-seed mismatch. No part of that drop is claimed as an improvement.

The channel's own project rows:

| row | limit | tt | slow_cold | fast_hot | status |
|-----|-------|----|-----------|----------|--------|
| clamp_release_joint (releases of CLAMP, joint ramp)     | exactly 1     | 1      | 1      | 1      | met |
| clamp_release_late (releases of CLAMP, late reference)  | exactly 1     | 1      | 1      | 1      | met |
| recovery_hi (us to 1% of a full-scale pulse)             | at most 250   | 119    | 121    | 110    | met |
| recovery_lo (us to 1% of a full-scale pulse)             | at most 250   | 199    | 220    | 174    | met |
| supply_out (dB, worst from VDD to OUT, 100 Hz to 10 MHz) | at most -20   | -20.80 | -21.66 | -20.02 | met, at 56 kHz |
| model_gain_hi (model's high-range gain, mV/fC)           | 8 to 12       | 9.74   | 8.84   | 10.70  | met |
| transfer_time (ns, INT 10 to 90% after 4 fC)             | at most 30    | 70     | 49     | 93     | out of reach (pending) |
| ballistic_deficit (%, 100 ns CR-RC)                      | at most 3     | 7.4    | 4.3    | 10.9   | out of reach (pending) |
| model_gain_aim (% model against transistors), stretch    | at most 2     | 0.03   | 0.005  | 0.04   | met |
| loop_pm_hi_aim (deg), stretch                            | at least 55   | 65.7   | 62.2   | 67.6   | met |
| loop_pm_lo_aim (deg), stretch                            | at least 55   | 67.3   | 69.8   | 63.7   | met |

The column's rows, at SOUT with 1 pF on it:

| row | limit | tt | slow_cold | fast_hot | status |
|-----|-------|----|-----------|----------|--------|
| shaped_gain_hi (mV/fC)                                    | 8 to 12       | 10.05  | 9.73   | 9.98   | met |
| shaped_ratio                                              | 3.88 to 4.12  | 3.858  | 3.896  | 3.787  | out of reach (pending) |
| peaking_time (ns, the shaper's own, step at OUT)          | 70 to 130     | 100.8  | 113.3  | 88.3   | met |
| shaper_margin (deg)                                       | at least 45   | 104.5  | 99.8   | 107.6  | met |
| shaper_ugf (MHz, into the load)                           | at least 30   | 37.0   | 46.5   | 31.2   | met |
| enc_shaped (e- rms, at SOUT, worst of codes 0, 32, 63)    | at most 400   | 376.0  |        |        | met (tt only) |
| shaped_function (%, train at SOUT)                        | at most 2     | 2.03   | 1.01   | 3.97   | out of reach (pending) |
| column_power (uW, VDD and DVDD)                           | at most 400   | 340    |        |        | met (tt only) |
| sout_baseline_sigma (mV, untrimmed)                       | at most 8     | 2.71   |        |        | met (tt only) |
| supply_shaper (dB, OUT held, 1 kHz to 10 MHz)             | at most -20   | -25.9  | -25.5  | -25.8  | met |
| supply_sout (dB, VDD to SOUT, 1 kHz to 10 MHz)            | at most -15   | -18.9  | -19.5  | -18.4  | met |
| model_shaped (% model against the column transient)       | at most 2     | 0.12   | 0.13   | 0.001  | met |

The trim DAC's rows, schematic, from the same run:

| row | limit | tt | slow_cold | fast_hot | status |
|-----|-------|----|-----------|----------|--------|
| trim_monotonic (LSB, smallest step from one code to the next) | at least 0.1  | 0.986  | 0.986  | 0.993  | met |
| trim_range (shorter side from code 32 over four times 2.71 mV) | at least 1    | 2.17   | 1.91   | 2.36   | met |
| trimmed_sigma (mV, each sample at its own code)            | at most 1     | 0.255  |        |        | met (tt only) |
| trim_untrimmed_sigma (mV, the same samples at code 32)     | at most 8     | 2.71   |        |        | met (tt only) |
| trimmed_sigma_cold (mV, codes of 27 C held at -40 C), stretch | at most 1  | 0.330  |        |        | met |
| trimmed_sigma_hot (mV, codes of 27 C held at 85 C), stretch | at most 1    | 0.350  |        |        | met |
| trim_powerup_code (code held with DVDD absent)             | exactly 32    | 32     | 32     | 32     | met |
| trim_powerup_loaded (bits wrong after either supply order) | at most 0     | 0      | 0      | 0      | met |
| trim_powerup_current (nA left after either supply order)   | at most 10    | 0      | 0      | 0      | met |
| trim_powerup_sout (mV of SOUT after either supply order)   | at most 0.5   | 0      | 0      | 0      | met |

The DAC's LSB is 0.761, 0.670 and 0.826 mV at tt, slow_cold and fast_hot, and it draws 3.1 uW from VDD at tt. The range row takes the untrimmed sigma of the 30 tt samples at every corner, and a 30-sample trim search run at slow_cold and fast_hot outside CI found 2.51 and 2.91 mV there (datasheet, section 8.1).

The trim register's rows, from the same run. The logic rows come from its Icarus testbenches on the RTL (bench `logic`), and the flow rows from the stock OpenROAD flow with 16 channels, timed one Liberty corner at a time after routing with a 5% derate (bench `flow`). These rows have no corner of their own and are printed in the tt column. trim_load_error comes from the loading testbench, where the RTL runs in Icarus through d_cosim beside the column's transistors (schematic DAC and shaper).

| row | limit | tt | slow_cold | fast_hot | status |
|-----|-------|----|-----------|----------|--------|
| logic_failures (failed checks against the reference chain, RTL) | at most 0 | 0 | | | met |
| logic_reset_unknown (outputs unknown after reset, RTL)     | at most 0     | 0      |        |        | met |
| flow_violations (routing, antenna, DRC and electrical)     | at most 0     | 0      |        |        | met |
| flow_slack_slow (ns, worst of setup and hold, ss -40 C 1.60 V) | at least 0 | 0.293 |       |        | met |
| flow_slack_fast (ns, worst of setup and hold, ff 100 C 1.95 V) | at least 0 | 0.177 |       |        | met |
| flow_gate_failures (failed checks, routed netlist)         | at most 0     | 0      |        |        | met |
| flow_gate_reset_unknown (outputs unknown after reset, routed netlist) | at most 0 | 0 |     |        | met |
| trim_load_error (LSB, loaded step against the static step) | at most 0.5   | 0.0001 | 0.0003 | 0.0001 | met |

The routed register holds 526 cells and 8238 um^2 of cell area (datasheet, section 8.2).

The model's rows come from the command bench `model`, which runs the block testbenches of `benches/model` at each corner with the drawn blocks extracted, fits the model of `sutter/model.py` (the shaper's two time constants, lag, peak gain and output noise among them), and compares its gains with one transient of the channel and one of the column. The transfer time and the ballistic deficit stay open because the booster at I_B = 0.2 uA cannot reach the aim without more parallel noise or ringing (design failures, section 14). The same charge transfer makes large pulses peak sooner than small ones at OUT, so the 100 ns shaper reads them high, which keeps shaped_function and shaped_ratio out of reach after three recorded attempts at the shaper (design failures, section 37). The records of all these attempts are in `doc/attempts`. The rows not yet met or not yet built are listed in `signoff/pending`, which CI prints.

Each drawn block also has a configuration of kind analog, which runs the kit's KLayout DRC deck, Magic's DRC, LVS by netgen and extraction, and holds one row on the block alone, simulated from its extracted layout. The table gives the figures of `signoff run signoff/CELL.toml` on 2026-12-25. All three ended SIGNOFF PASS.

| block | area (um^2) | row | limit | tt | slow_cold | fast_hot |
|-------|-------------|-----|-------|----|-----------|----------|
| sutter_integrator | 3902  | booster_margin, input booster with 1 pF (deg)        | at least 45    | 93.6  | 92.0  | 94.7  |
| sutter_bias_loop  | 14940 | lead_zero, 1/(2 pi R_z C_F) (kHz)                    | 2.0 to 4.5     | 2.92  | 2.44  | 3.60  |
| sutter_range_bank | 2240  | bank_switched_ratio, switched non-MIM over 3 C_p     | 0.97 to 1.03   | 1.004 | 0.996 | 1.004 |

The planted faults of `signoff/sutter_charge.toml` (the range switch's gates swapped, C_a's unit 30% smaller, INT as a long strap in the range bank's layout, the shaper's feedback resistor cut to one section, the trim DAC's top string section copied from the one below, the trim register's chain shifting on the loading edge) were each caught by the faults check of the same run. The smaller C_a unit fails both gain_hi and the model's row model_gain_hi. Each block's shortest testbench, the shaper's two testbenches, the column's train and the trim DAC's transfer and power-up testbenches were also run once at the crossings of the specification's ranges, outside CI (`doc/crossings.rst`). Every locked row holds there, and the shaper's and the trim DAC's rows too, with 125.8 ns of peaking time and 30.6 MHz at ss, 3.0 V, 85 C as the narrowest.

## 3. Running

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice (with its XSPICE code models and Icarus bridge), Icarus Verilog 13, Magic, netgen, KLayout, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT`, Python 3, make and patch. Only a run whose last line is SIGNOFF PASS is signed off. The three configurations of the drawn blocks and the schematic baseline configuration (`signoff/sutter_charge_schematic.toml`) end SIGNOFF PASS. While the rows of `signoff/pending` stay open, the channel's configuration ends SIGNOFF OPEN, so the column is not signed off.

The test command, which CI runs on every landing, builds the Python environment and the layouts, runs `signoff run` on every configuration in `signoff/` and runs the pytest suite:

    bash .ci/run

One testbench at one corner, a drawn block's own testbench, the crossings, the records of the datasheet, and the tests alone:

    make gain CORNER=tt
    make column_train CORNER=fast_hot
    make baseline-schematic
    make unit-range_bank CORNER=slow_cold
    make trim_load CORNER=fast_hot
    make logic flow flow-plot
    make crossings
    make curves spectra linearity spread trim-records
    make test

The Python packages are numpy, pytest, klayout (for the layout scripts and pictures) and matplotlib (for the datasheet's plots), installed from PyPI into `.venv` in the checkout. The measurement code and the model need no scipy, so it is not installed.

## 4. Files

| folder | contents |
|--------|----------|
| blocks/   | one subcircuit a block, and the two tops sutter_channel.sp and sutter_column.sp |
| benches/  | ngspice testbenches, the detector and reference models (frontend.sp), the model's block testbenches in model/, block testbenches in unit/, the trim register's Icarus testbenches in logic/, the crossings configuration |
| layout/   | one klayout.db script a drawn block |
| rtl/      | the trim register in SystemVerilog |
| flow/     | the trim register's OpenROAD flow: configuration, SDC and the script that runs and times it |
| sutter/   | pulse heights, CR-RC noise weighting, raw-file reader, post scripts, the channel model and its bench, spectra, linearity, spread, curves, layout pictures |
| signoff/  | the channel's sign-off configuration, the schematic baseline configuration, one analog configuration a drawn block, the copied limits, pending |
| tests/    | pytest, with own inputs in tests/cases/ and planted-fault patches in tests/faults/ |
| doc/      | datasheet, design review table, design failures, crossings, records of the attempts on open rows, plots |
