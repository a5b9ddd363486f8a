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
| OUT   | output    | falls by charge times gain, baseline near 0.8 V at tt |

## 2. Results

Every figure below comes from the schematic (no block is drawn yet), run by `signoff run signoff/sutter_charge.toml` on 2026-12-25 with junction areas and estimated wire loads. Mismatch rows use 30 fixed seeds at tt. The table gives each locked row with its limit and its figure at each corner.

| row | limit | tt | slow_cold | fast_hot | status |
|-----|-------|----|-----------|----------|--------|
| gain_hi (mV/fC)               | 8 to 12       | 9.64   | 8.57   | 10.74  | met |
| gain_ratio                    | 3.88 to 4.12  | 4.028  | 3.956  | 4.048  | met |
| baseline_sigma (mV)           | at most 8     | 6.40   |        |        | met (tt only) |
| enc (e- rms)                  | at most 500   | 343    |        |        | met (tt only) |
| baseline_shift (mV)           | at most 100   | 1.80   | 1.52   | 2.04   | met |
| loop_pm_hi (deg)              | at least 45   | 70.4   | 72.1   | 68.0   | met |
| loop_pm_lo (deg)              | at least 45   | 50.3   | 56.1   | 46.2   | met |
| power (uW)                    | at most 400   | 241    |        |        | met (tt only) |
| function_tt (%)               | at most 5     | 1.98   |        |        | met (tt only) |
| function (%)                  | at most 5     | 1.98   | 1.02   | 1.21   | met |
| booster_pm_input (deg)        | at least 45   | 92.7   | 90.2   | 94.4   | met |
| booster_pm_load (deg)         | at least 45   | 59.5   | 64.6   | 55.8   | met |
| startup (ms)                  | at most 20    | 1.57   | 1.68   | 1.46   | met |
| model_gain (%)                | at most 5     |        |        |        | not yet built (pending) |
| enc_stretch (e- rms), stretch | at most 300   | 343    |        |        | missed, gates nothing |
| gain_sigma, stretch           | at most 0.01  | 0.00047 |       |        | met |

The low-range loop margin at fast_hot (46.2 degrees) is the thinnest figure. The gain testbench also prints the C_p that the schematic carries on INT, measured at 3 MHz: 37.4 fF at tt, 35.4 fF at slow_cold and 39.7 fF at fast_hot. The rows not yet met or not yet built are listed in `signoff/pending`, which CI prints.

## 3. Operating point

The table gives the node voltages after power-up, from `signoff sim signoff/sutter_charge.toml power --corner CORNER` (schematic) on 2026-12-25.

| node | tt, 3.3 V, 27 C | slow_cold, 3.0 V, -40 C | fast_hot, 3.6 V, 85 C |
|------|-----------------|-------------------------|-----------------------|
| IN   | 0.771 V | 0.898 V | 0.658 V |
| INT  | 1.921 V | 2.114 V | 1.741 V |
| G    | 1.393 V | 1.414 V | 1.358 V |
| PX   | 2.626 V | 2.370 V | 2.918 V |
| OUT  | 0.821 V | 0.959 V | 0.696 V |
| supply power | 241 uW | 197 uW | 291 uW |

## 4. Running

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice, the SKY130 kit under `$PDK_ROOT`, Python 3 and make. Only a run whose last line is SIGNOFF PASS is signed off. While the model and the layouts are missing, the expected verdict is SIGNOFF OPEN.

The test command, which CI runs on every landing, builds the Python environment, runs `signoff run` on every configuration in `signoff/` and runs the pytest suite:

    bash .ci/run

One testbench at one corner, and the tests alone:

    make gain CORNER=tt
    make test

The Python packages are numpy and pytest, installed from PyPI into `.venv` in the checkout. The measurement code needs no scipy, so it is not installed.

## 5. Files

| folder | contents |
|--------|----------|
| blocks/   | one subcircuit a block, and sutter_channel.sp |
| benches/  | ngspice testbenches, the detector and reference models (frontend.sp), block testbenches in unit/ |
| sutter/   | pulse heights, CR-RC noise weighting, raw-file reader, post scripts |
| signoff/  | sign-off configuration, the copied limits, pending |
| tests/    | pytest, with own inputs in tests/cases/ |
| doc/      | design review table, design failures |
