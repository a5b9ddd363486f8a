sutter-charge detector: high-range pulse with 0.5, 1 and 2 pF detectors
* ---------------------------------------------------------------------------
* detector.sp   gain and transfer time against the detector capacitance
* ---------------------------------------------------------------------------
.include ../blocks/sutter_channel.sp
.include frontend.sp

VDD   VDD 0 dc {vdd} pwl(0 0 100u {vdd})

* 4 fC, 1 ns edges and 8 ns flat, 3.5 ms after power-up
XFEA  VDD INA RNGA IREFA OUTA bench_frontend_ramp level=0 ileak=1n cdet=0.5p
XCHA  VDD 0 INA RNGA IREFA OUTA sutter_channel
IPA   INA 0 dc 0 pwl(0 0 3.499m 0 3.5m 0 3.500001m 0.4444u 3.500009m 0.4444u 3.50001m 0)

XFEB  VDD INB RNGB IREFB OUTB bench_frontend_ramp level=0 ileak=1n cdet=1p
XCHB  VDD 0 INB RNGB IREFB OUTB sutter_channel
IPB   INB 0 dc 0 pwl(0 0 3.499m 0 3.5m 0 3.500001m 0.4444u 3.500009m 0.4444u 3.50001m 0)

XFEC  VDD INC RNGC IREFC OUTC bench_frontend_ramp level=0 ileak=1n cdet=2p
XCHC  VDD 0 INC RNGC IREFC OUTC sutter_channel
IPC   INC 0 dc 0 pwl(0 0 3.499m 0 3.5m 0 3.500001m 0.4444u 3.500009m 0.4444u 3.50001m 0)

* as in the gain testbench, a tolerance that resolves a small pulse
.options reltol=1e-5

.control
set num_threads=1
save v(outa) v(outb) v(outc) v(xcha.int) v(xchb.int) v(xchc.int)
tran 2n 3.52m 0 2u uic

* 10 to 90% of INT's fall and OUT's peak, each detector
meas tran base_a avg v(outa) from=3.499m to=3.5m
meas tran early_a avg v(outa) from=3.45m to=3.46m
meas tran peak_a min v(outa) from=3.5m to=3.51m
meas tran int_base_a avg v(xcha.int) from=3.499m to=3.5m
meas tran int_peak_a min v(xcha.int) from=3.5m to=3.51m
meas tran base_b avg v(outb) from=3.499m to=3.5m
meas tran early_b avg v(outb) from=3.45m to=3.46m
meas tran peak_b min v(outb) from=3.5m to=3.51m
meas tran int_base_b avg v(xchb.int) from=3.499m to=3.5m
meas tran int_peak_b min v(xchb.int) from=3.5m to=3.51m
meas tran base_c avg v(outc) from=3.499m to=3.5m
meas tran early_c avg v(outc) from=3.45m to=3.46m
meas tran peak_c min v(outc) from=3.5m to=3.51m
meas tran int_base_c avg v(xchc.int) from=3.499m to=3.5m
meas tran int_peak_c min v(xchc.int) from=3.5m to=3.51m
let drift_mv = 1000 * max(max(abs(base_a - early_a), abs(base_b - early_b)), abs(base_c - early_c))
print drift_mv
if drift_mv < 0.5
  let gain_half_mv_fc = 1000 * (base_a - peak_a) / 4
  let gain_one_mv_fc = 1000 * (base_b - peak_b) / 4
  let gain_two_mv_fc = 1000 * (base_c - peak_c) / 4
  print gain_half_mv_fc gain_one_mv_fc gain_two_mv_fc
  let a10 = int_base_a - 0.1 * (int_base_a - int_peak_a)
  let a90 = int_base_a - 0.9 * (int_base_a - int_peak_a)
  let b10 = int_base_b - 0.1 * (int_base_b - int_peak_b)
  let b90 = int_base_b - 0.9 * (int_base_b - int_peak_b)
  let c10 = int_base_c - 0.1 * (int_base_c - int_peak_c)
  let c90 = int_base_c - 0.9 * (int_base_c - int_peak_c)
  meas tran ta10 when v(xcha.int)=$&a10 fall=1 from=3.5m
  meas tran ta90 when v(xcha.int)=$&a90 fall=1 from=3.5m
  meas tran tb10 when v(xchb.int)=$&b10 fall=1 from=3.5m
  meas tran tb90 when v(xchb.int)=$&b90 fall=1 from=3.5m
  meas tran tc10 when v(xchc.int)=$&c10 fall=1 from=3.5m
  meas tran tc90 when v(xchc.int)=$&c90 fall=1 from=3.5m
  let transfer_half_ns = 1e9 * (ta90 - ta10)
  let transfer_one_ns = 1e9 * (tb90 - tb10)
  let transfer_two_ns = 1e9 * (tc90 - tc10)
  print transfer_half_ns transfer_one_ns transfer_two_ns
end
.endc
.end
