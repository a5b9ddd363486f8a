# sutter-charge

sutter-charge is the analog front end of one readout column of an X-ray imaging sensor, on SKY130 with the kit's 5 V devices (g5v0d10v5) for a 3.0 V to 3.6 V supply over -40 C to 85 C. Each column holds a charge-sensitive preamplifier channel and a CR-RC shaper. The channel integrates the detector current open-loop on the drain of an NMOS regulated cascode (INT), which is reset by the incremental resistance of the NMOS and PMOS regulated cascodes and held at DC by a slow source-follower loop that steers the input sink M1, so the reset does not depend on the spread of the cascodes' resistance. The input booster's device and load are cascoded, so it integrates on M2's gate, and a 16 fF capacitor from there to IN sets the input's time constant, so the detector's charge reaches INT within 23 to 27 ns whatever the detector's capacitance. A pin selects one of two charge gains, 10 mV/fC or 2.5 mV/fC, and a source follower drives OUT. The shaper (100 ns peaking time, inverting) turns OUT into SOUT, which drives the next stage's 1 pF sampling capacitor. A per-channel six-bit trim DAC sets the shaper's reference input TRIM, and so SOUT's baseline, from code bits at the 1.8 V logic supply DVDD through its own level shifters. A trim register in SystemVerilog on sky130hd cells at DVDD holds the codes of a column's channels in a serial chain, loads them all at once and resets to code 32 (zero trim). Its RTL runs in Icarus through ngspice's d_cosim in the column's loading testbench, and every other testbench drives the code bits from sources at DVDD levels.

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
| gain_hi (mV/fC)               | 8 to 12       | extracted | 9.73   | 8.80   | 10.74  | met |
| gain_ratio                    | 3.88 to 4.12  | extracted | 4.006  | 3.977  | 4.025  | met |
| baseline_sigma (mV)           | at most 8     | extracted | 5.18   |        |        | met (tt only) |
| baseline_sigma_schematic (mV) | at most 8     | schematic | 5.38   |        |        | met (tt only) |
| enc (e- rms)                  | at most 500   | extracted | 329    |        |        | met (tt only) |
| baseline_shift (mV)           | at most 100   | extracted | 1.80   | 1.52   | 2.04   | met |
| loop_pm_hi (deg)              | at least 45   | extracted | 66.0   | 62.4   | 68.1   | met |
| loop_pm_lo (deg)              | at least 45   | extracted | 67.4   | 69.8   | 63.9   | met |
| power (uW)                    | at most 400   | extracted | 285    |        |        | met (tt only) |
| function_tt (%)               | at most 5     | extracted | 0.53   |        |        | met (tt only) |
| function (%)                  | at most 5     | extracted | 0.53   | 0.49   | 0.55   | met |
| booster_pm_input (deg)        | at least 45   | extracted | 84.2   | 85.1   | 87.3   | met |
| booster_pm_load (deg)         | at least 45   | extracted | 63.9   | 68.0   | 61.0   | met |
| startup (ms)                  | at most 20    | extracted | 1.78   | 2.14   | 1.54   | met |
| model_gain (%)                | at most 5     | model against extracted | 0.28 | | | met (tt only) |
| enc_stretch (e- rms), stretch | at most 300   | extracted | 329    |        |        | missed, gates nothing |
| gain_sigma, stretch           | at most 0.01  | extracted | 0.00058 |       |        | met |

baseline_sigma_schematic comes from `signoff run signoff/sutter_charge_schematic.toml` on 2026-12-25, a models configuration that simulates every block from its schematic. The baseline sigma rose from 4.89 to 5.18 mV extracted when the buffer's follower went from L = 4 to L = 1 (design failures, section 55). The redrawn integrator's new devices also redraw the fixed-seed mismatch, which moved the schematic figure from 7.08 to 5.38 mV. No part of that drop is claimed as an improvement.

The channel's own project rows:

| row | limit | tt | slow_cold | fast_hot | status |
|-----|-------|----|-----------|----------|--------|
| clamp_release_joint (releases of CLAMP, joint ramp)     | exactly 1     | 1      | 1      | 1      | met |
| clamp_release_late (releases of CLAMP, late reference)  | exactly 1     | 1      | 1      | 1      | met |
| recovery_hi (us to 1% of a full-scale pulse)             | at most 250   | 119    | 121    | 110    | met |
| recovery_lo (us to 1% of a full-scale pulse)             | at most 250   | 199    | 220    | 174    | met |
| supply_out (dB, worst from VDD to OUT, 100 Hz to 10 MHz) | at most -20   | -22.88 | -24.08 | -22.86 | met |
| model_gain_hi (model's high-range gain, mV/fC)           | 8 to 12       | 9.70   | 8.79   | 10.70  | met |
| transfer_time (ns, INT 10 to 90% after 4 fC)             | at most 30    | 25     | 23     | 27     | met |
| ballistic_deficit (%, 100 ns CR-RC)                      | at most 3     | 1.14   | 0.89   | 1.44   | met |
| booster_pm_peak (deg, 2.2 or 8 uA more through M2, 0.5 or 1 pF) | at least 45 | 58.7 | 70.0 | 49.8 | met |
| input_conductance (uS, at IN at 1 MHz, 1 pF)             | at least 115  | 897    | 830    | 620    | met |
| model_gain_aim (% model against transistors), stretch    | at most 2     | 0.28   | 0.20   | 0.38   | met |
| loop_pm_hi_aim (deg), stretch                            | at least 55   | 66.0   | 62.4   | 68.1   | met |
| loop_pm_lo_aim (deg), stretch                            | at least 55   | 67.4   | 69.8   | 63.9   | met |

The column's rows, at SOUT with 1 pF on it:

| row | limit | tt | slow_cold | fast_hot | status |
|-----|-------|----|-----------|----------|--------|
| shaped_gain_hi (mV/fC)                                    | 8 to 12       | 10.89  | 10.15  | 11.51  | met |
| shaped_ratio                                              | 3.88 to 4.12  | 3.980  | 3.952  | 3.976  | met |
| detector_loading (%, shaped high-range gain, 2 pF against 1 pF) | at most 2 | -0.16 | 0.03 | -0.21 | met |
| peaking_time (ns, the shaper's own, step at OUT)          | 70 to 130     | 98.3   | 110.8  | 86.8   | met |
| shaper_margin (deg)                                       | at least 45   | 105.2  | 100.2  | 108.3  | met |
| shaper_ugf (MHz, into the load)                           | at least 30   | 36.9   | 46.5   | 31.2   | met |
| enc_shaped (e- rms, at SOUT, worst of codes 0, 32, 63)    | at most 400   | 354.3  |        |        | met (tt only) |
| shaped_function (%, train at SOUT)                        | at most 2     | 0.99   | 0.69   | 1.53   | met |
| column_power (uW, VDD and DVDD)                           | at most 400   | 383    |        |        | met (tt only) |
| sout_baseline_sigma (mV, untrimmed)                       | at most 8     | 2.90   |        |        | met (tt only) |
| supply_shaper (dB, OUT held, 1 kHz to 10 MHz)             | at most -20   | -25.8  | -25.4  | -25.6  | met |
| supply_sout (dB, VDD to SOUT, 1 kHz to 10 MHz)            | at most -15   | -22.7  | -24.6  | -22.1  | met |
| model_shaped (% model against the column transient)       | at most 2     | 0.17   | 0.08   | 0.31   | met |

The trim DAC's rows, schematic, from the same run:

| row | limit | tt | slow_cold | fast_hot | status |
|-----|-------|----|-----------|----------|--------|
| trim_monotonic (LSB, smallest step from one code to the next) | at least 0.1  | 0.986  | 0.986  | 0.993  | met |
| trim_range (shorter side from code 32 over four times 2.90 mV) | at least 1    | 2.03   | 1.79   | 2.21   | met |
| trimmed_sigma (mV, each sample at its own code)            | at most 1     | 0.212  |        |        | met (tt only) |
| trim_untrimmed_sigma (mV, the same samples at code 32)     | at most 8     | 2.90   |        |        | met (tt only) |
| trimmed_sigma_cold (mV, codes of 27 C held at -40 C), stretch | at most 1  | 0.300  |        |        | met |
| trimmed_sigma_hot (mV, codes of 27 C held at 85 C), stretch | at most 1    | 0.281  |        |        | met |
| trim_powerup_code (code held with DVDD absent)             | exactly 32    | 32     | 32     | 32     | met |
| trim_powerup_loaded (bits wrong after either supply order) | at most 0     | 0      | 0      | 0      | met |
| trim_powerup_current (nA left after either supply order)   | at most 10    | 0.1    | 0      | 0      | met |
| trim_powerup_sout (mV of SOUT after either supply order)   | at most 0.5   | 0      | 0      | 0      | met |

The DAC's LSB is 0.761, 0.670 and 0.826 mV at tt, slow_cold and fast_hot, and it draws 3.1 uW from VDD at tt. The range row takes the untrimmed sigma of the 30 tt samples at every corner, and a 30-sample trim search run at slow_cold and fast_hot outside CI found 2.68 and 3.11 mV there (datasheet, section 8.1).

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
| trim_load_error (LSB, loaded step against the static step) | at most 0.5   | 0.0001 | 0.0001 | 0.0001 | met |

The routed register holds 526 cells and 8238 um^2 of cell area (datasheet, section 8.2).

The model's rows come from the command bench `model`, which runs the block testbenches of `benches/model` at each corner with the drawn blocks extracted, fits the model of `sutter/model.py` (the shaper's two time constants, lag, peak gain and output noise among them), and compares its gains with one transient of the channel and one of the column. The model places the input's conductance and the booster's Miller capacitance behind the booster's output pole, fitted from 1 to 5 MHz (design failures, section 57).

The transfer time, the ballistic deficit, the shaped train and the shaped ratio were out of reach while the booster input's overlap, multiplied by the booster's gain, held about 1.1 pF on IN. The booster's input and load are now cascoded, M2 is W/L = 1/4 and a 16 fF MIM sets the capacitance between IN and BO, which meets all four rows and the new rows booster_pm_peak, input_conductance and detector_loading at every corner (design failures, sections 51 to 59). The earlier attempt records stay in `doc/attempts`. The supply testbench prints the charge per mV of supply that each range reads at IN at 1 MHz, and each block's share of it. The table gives it from the same run, in e- per mV.

| range | tt | slow_cold | fast_hot | integrator with its bias tree | range bank | buffer | bias loop |
|-------|----|-----------|----------|-------------------------------|------------|--------|-----------|
| high  | 21.5 | 18.6 | 21.6 | 25.6 | 19.2 | 16.4 | 2.8 |
| low   | 67.1 | 58.7 | 65.8 | 26.9 | 64.8 | 21.4 | 2.8 |

The blocks' figures are at tt and add as phasors, so they exceed the total. The range bank's switch and the buffer's drain reach INT straight from VDD (design review, case IN-4). The items not yet met or not yet built are listed in `signoff/pending`, which CI prints.

Each drawn block also has a configuration of kind analog, which runs the kit's KLayout DRC deck, Magic's DRC, LVS by netgen and extraction, and holds one row on the block alone, simulated from its extracted layout. The table gives the figures of `signoff run signoff/CELL.toml` on 2026-12-25, the integrator's after its redraw. All three ended SIGNOFF PASS.

| block | area (um^2) | row | limit | tt | slow_cold | fast_hot |
|-------|-------------|-----|-------|----|-----------|----------|
| sutter_integrator | 4407  | booster_margin, input booster with 1 pF (deg)        | at least 45    | 82.8  | 84.2  | 85.4  |
| sutter_bias_loop  | 14940 | lead_zero, 1/(2 pi R_z C_F) (kHz)                    | 2.0 to 4.5     | 2.92  | 2.44  | 3.60  |
| sutter_range_bank | 2240  | bank_switched_ratio, switched non-MIM over 3 C_p     | 0.97 to 1.03   | 1.004 | 0.996 | 1.004 |

The planted faults of `signoff/sutter_charge.toml` (the range switch's gates swapped, C_a's unit 30% smaller, INT as a long strap in the range bank's layout, the shaper's feedback resistor cut to one section, the trim DAC's top string section copied from the one below, the trim register's chain shifting on the loading edge) were each caught by the faults check of the same run. The smaller C_a unit fails both gain_hi and the model's row model_gain_hi. Each block's shortest testbench, the shaper's two testbenches, the column's train and the trim DAC's transfer and power-up testbenches were also run once at the crossings of the specification's ranges, outside CI (`doc/crossings.rst`). Every locked row holds there, and the shaper's and the trim DAC's rows too, with the peaking time and the unity-gain frequency at ss, 3.0 V, 85 C as the narrowest (`doc/crossings.rst`). Two project rows of the input miss at a crossing: the transfer time reads 36 ns at ss, 3.0 V, 85 C and the peak margin 41.0 degrees at ff, 3.6 V, -40 C. The supply row supply_out fails in the tens of kHz at ss and tt, 3.6 V, -40 C, which the crossings leave out, because the bias tree's start branch stays on. All three are listed in `signoff/pending`.

## 3. Running

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice (with its XSPICE code models and Icarus bridge), Icarus Verilog 13, Magic, netgen, KLayout, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT`, Python 3, make and patch. Only a run whose last line is SIGNOFF PASS is signed off. The three configurations of the drawn blocks, the schematic baseline configuration (`signoff/sutter_charge_schematic.toml`) and the channel's configuration end SIGNOFF PASS. `signoff/pending` still lists the project's own open items (the column's layout, the INT route, the supply charge into IN, the booster load's conductance at slow_cold and three crossing misses), which the verdict does not cover.

The test command, which CI runs on every landing, builds the Python environment and the layouts, runs `signoff run` on every configuration in `signoff/` and runs the pytest suite:

    bash .ci/run

One testbench at one corner, a drawn block's own testbench, the crossings, the records of the datasheet, and the tests alone:

    make gain CORNER=tt
    make column_train CORNER=fast_hot
    make baseline-schematic
    make unit-range_bank CORNER=slow_cold
    make unit-input_loop CORNER=fast_hot
    make input-plot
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
