# sutter-charge

sutter-charge is a charge-sensitive preamplifier channel for the readout columns of an X-ray imaging sensor, built on SKY130 with the kit's 5 V devices (g5v0d10v5) for a 3.0 V to 3.6 V supply over -40 C to 85 C. The detector current enters the source of an NMOS regulated cascode and is integrated open-loop on the range capacitance at its drain (INT). INT is reset by the incremental resistance of the NMOS and PMOS regulated cascodes and held at DC by a slow source-follower loop that steers the input sink M1, so the reset does not depend on the spread of the cascodes' resistance. A pin selects one of two charge gains, 10 mV/fC or 2.5 mV/fC, and a source follower drives the next stage's 1 pF sampling capacitor. The channel has no trim.

## 1. Block diagram

```
  IREF ──> [bias tree] ── NB, PB3, PBN, NSF, CLAMP ──> every block
                                   │
  IN ──> [integrator: M1 │ M2 + booster ── INT ── M4 + booster │ M3] ──INT──> [buffer] ──> OUT (1 pF)
          ^ G                          │
          │                      [range bank] <── RANGE
          └──── [bias loop: follower, R_z, C_F, clamp] <── INT
```

Each block is one subcircuit in `blocks/`, and `blocks/sutter_channel.sp` only wires them. The table lists the channel's pins.

| pin   | direction | function |
|-------|-----------|----------|
| VDD   | supply    | 3.0 V to 3.6 V |
| VSS   | supply    | ground |
| IN    | input     | detector node, electrons collected (current out of IN) |
| RANGE | input     | low selects 10 mV/fC, high selects 2.5 mV/fC (static) |
| IREF  | input     | 10 uA reference current into the chip |
| OUT   | output    | falls by charge times gain, baseline near 0.89 V at tt |

## 2. Results

The integrator, the bias loop and the range bank are drawn, and the channel's testbenches simulate them from their extracted layouts. The bias tree and the buffer are simulated from their schematics, with junction areas and estimated wire loads, and sutter_channel keeps a 6 fF estimate of the INT route between blocks. Every figure in the first table was made by `signoff run signoff/sutter_charge.toml` on 2026-12-25 (netlist "extracted" in the table). Mismatch rows use 30 fixed seeds at tt. The last column keeps the figures of the first channel, all schematic, from the same command before any block was drawn (tt, slow_cold, fast_hot).

| row | limit | netlist | tt | slow_cold | fast_hot | first channel, schematic | status |
|-----|-------|---------|----|-----------|----------|--------------------------|--------|
| gain_hi (mV/fC)               | 8 to 12       | extracted | 9.81   | 8.92   | 10.84  | 9.64, 8.57, 10.74 | met |
| gain_ratio                    | 3.88 to 4.12  | extracted | 4.028  | 4.006  | 4.077  | 4.028, 3.956, 4.048 | met |
| baseline_sigma (mV)           | at most 8     | extracted | 6.90   |        |        | 6.40 | met (tt only) |
| enc (e- rms)                  | at most 500   | extracted | 341    |        |        | 343 | met (tt only) |
| baseline_shift (mV)           | at most 100   | extracted | 1.80   | 1.52   | 2.04   | 1.80, 1.52, 2.04 | met |
| loop_pm_hi (deg)              | at least 45   | extracted | 65.2   | 61.6   | 67.1   | 70.4, 72.1, 68.0 | met |
| loop_pm_lo (deg)              | at least 45   | extracted | 67.5   | 69.8   | 63.9   | 50.3, 56.1, 46.2 | met |
| power (uW)                    | at most 400   | extracted | 242    |        |        | 241 | met (tt only) |
| function_tt (%)               | at most 5     | extracted | 1.24   |        |        | 1.98 | met (tt only) |
| function (%)                  | at most 5     | extracted | 1.24   | 0.59   | 1.08   | 1.98, 1.02, 1.21 | met |
| booster_pm_input (deg)        | at least 45   | extracted | 94.6   | 93.4   | 95.6   | 92.7, 90.2, 94.4 | met |
| booster_pm_load (deg)         | at least 45   | extracted | 64.1   | 68.2   | 61.2   | 59.5, 64.6, 55.8 | met |
| startup (ms)                  | at most 20    | extracted | 1.63   | 1.91   | 1.46   | 1.57, 1.68, 1.46 | met |
| model_gain (%)                | at most 5     |           |        |        |        | | not yet built (pending) |
| enc_stretch (e- rms), stretch | at most 300   | extracted | 341    |        |        | 343 | missed, gates nothing |
| gain_sigma, stretch           | at most 0.01  | extracted | 0.00105 |       |        | 0.00047 | met |

The project adds rows of its own to the same configuration. They come from the same run and netlists.

| row | limit | tt | slow_cold | fast_hot | status |
|-----|-------|----|-----------|----------|--------|
| clamp_release_joint (releases of CLAMP, joint ramp)     | exactly 1     | 1     | 1     | 1     | met |
| clamp_release_late (releases of CLAMP, late reference)  | exactly 1     | 1     | 1     | 1     | met |
| recovery_hi (us to 1% of a full-scale pulse)             | at most 250   | 117   | 118   | 109   | met |
| recovery_lo (us to 1% of a full-scale pulse)             | at most 250   | 198   | 218   | 173   | met |
| transfer_time (ns, INT 10 to 90% after 4 fC)             | at most 30    | 73    | 54    | 102   | out of reach (pending) |
| ballistic_deficit (%, 100 ns CR-RC)                      | at most 3     | 7.8   | 4.7   | 12.0  | out of reach (pending) |
| loop_pm_hi_aim (deg), stretch                            | at least 55   | 65.2  | 61.6  | 67.1  | met |
| loop_pm_lo_aim (deg), stretch                            | at least 55   | 67.5  | 69.8  | 63.9  | met |

The C_p that the gain testbench reads on INT at 3 MHz is 44.8 fF at tt, 42.6 fF at slow_cold and 47.1 fF at fast_hot, extracted. The transfer time and the ballistic deficit stay open because the booster at I_B = 0.2 uA cannot reach the aim without more parallel noise or ringing (design failures, section 14). The thinnest phase margin is the load booster's, 61.2 degrees at fast_hot, and the gain sits 11.5% above its lower limit at slow_cold. The rows not yet met or not yet built are listed in `signoff/pending`, which CI prints.

Each drawn block also has a configuration of kind analog, which runs the kit's KLayout DRC deck, Magic's DRC, LVS by netgen and extraction, and holds one row on the block alone, simulated from its extracted layout. The table gives the figures of `signoff run signoff/CELL.toml` on 2026-12-25. All three ended SIGNOFF PASS.

| block | area (um^2) | row | limit | tt | slow_cold | fast_hot |
|-------|-------------|-----|-------|----|-----------|----------|
| sutter_integrator | 3902  | booster_margin, input booster with 1 pF (deg)        | at least 45    | 93.6  | 92.0  | 94.7  |
| sutter_bias_loop  | 14940 | lead_zero, 1/(2 pi R_z C_F) (kHz)                    | 2.0 to 4.5     | 2.92  | 2.44  | 3.60  |
| sutter_range_bank | 2240  | bank_switched_ratio, switched non-MIM over 3 C_p     | 0.97 to 1.03   | 1.004 | 0.996 | 1.004 |

The planted faults of `signoff/sutter_charge.toml` (the range switch's gates swapped, C_a's unit 30% smaller, INT as a long strap in the range bank's layout) were each caught by the faults check of the same run.

### 2.1 Mismatch spread

The table gives the spread over 30 fixed seeds at tt, from `signoff sim signoff/sutter_charge.toml BENCH --corner tt --samples 30` for the gain, loop and train testbenches on 2026-12-25, with the three drawn blocks extracted.

| figure | least | greatest | sigma |
|--------|-------|----------|-------|
| gain_hi (mV/fC)          | 9.787 | 9.831 | 0.0103 |
| ratio                    | 4.015 | 4.040 | 0.0062 |
| loop margin, high range (deg) | 63.3 | 66.6 | 0.79 |
| loop margin, low range (deg)  | 67.0 | 68.1 | 0.30 |
| worst height error of the train (%) | 1.08 | 1.54 | 0.11 |

### 2.2 Crossings

Each block's shortest testbench was run once at the crossings of the specification's ranges, outside CI, with the drawn blocks extracted. The results are in `doc/crossings.rst`.

## 3. Operating point

The table gives the node voltages after power-up, from `signoff sim signoff/sutter_charge.toml power --corner CORNER` on 2026-12-25, with the three drawn blocks extracted.

| node | tt, 3.3 V, 27 C | slow_cold, 3.0 V, -40 C | fast_hot, 3.6 V, 85 C |
|------|-----------------|-------------------------|-----------------------|
| IN   | 0.767 V | 0.897 V | 0.653 V |
| INT  | 1.986 V | 2.166 V | 1.814 V |
| G    | 1.393 V | 1.414 V | 1.358 V |
| PX   | 2.619 V | 2.363 V | 2.912 V |
| OUT  | 0.886 V | 1.010 V | 0.768 V |
| supply power | 242 uW | 197 uW | 291 uW |

## 4. Layout

The integrator, the bias loop and the range bank are each drawn by one klayout.db script in `layout/`, which writes `build/gds/CELL.gds` (`make layout`). No GDS or extraction output is kept in the repository. `make plots` draws the pictures below from the GDS.

| block | picture | matching |
|-------|---------|----------|
| sutter_integrator | doc/layout_sutter_integrator.png | PMOS booster pair and its mirror load each interdigitated with end dummies, M1's and M3's sections on one diffusion each, M2 in its own deep n-well, M4 in its own n-well on PX |
| sutter_bias_loop  | doc/layout_sutter_bias_loop.png  | C_F as eleven 30 um MIM units, R_z as 33 straight res_high_po segments in series, the follower in its own deep n-well |
| sutter_range_bank | doc/layout_sutter_range_bank.png | C_a and C_b's three 5.6 um units in common centroid inside a ring of 21 dummy units, non-MIM units on both sides of the switch |

## 5. Running

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice, Magic, netgen, the SKY130 kit under `$PDK_ROOT`, Python 3 and make. Only a run whose last line is SIGNOFF PASS is signed off. The three configurations of the drawn blocks end SIGNOFF PASS. While the model is missing and the rows of `signoff/pending` stay open, the channel's configuration ends SIGNOFF OPEN.

The test command, which CI runs on every landing, builds the Python environment and the layouts, runs `signoff run` on every configuration in `signoff/` and runs the pytest suite:

    bash .ci/run

One testbench at one corner, a drawn block's own testbench, the crossings, and the tests alone:

    make gain CORNER=tt
    make unit-range_bank CORNER=slow_cold
    make crossings
    make test

The Python packages are numpy, pytest and klayout (for the layout scripts and pictures), installed from PyPI into `.venv` in the checkout. The measurement code needs no scipy, so it is not installed.

## 6. Files

| folder | contents |
|--------|----------|
| blocks/   | one subcircuit a block, and sutter_channel.sp |
| benches/  | ngspice testbenches, the detector and reference models (frontend.sp), block testbenches in unit/, the crossings configuration |
| layout/   | one klayout.db script a drawn block |
| sutter/   | pulse heights, CR-RC noise weighting, raw-file reader, post scripts, layout pictures |
| signoff/  | the channel's sign-off configuration, one analog configuration a drawn block, the copied limits, pending |
| tests/    | pytest, with own inputs in tests/cases/ and planted-fault patches in tests/faults/ |
| doc/      | design review table, design failures, crossings, layout pictures |
