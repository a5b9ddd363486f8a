sutter-charge gain: charge gain in both ranges, ratio and C_p
* ---------------------------------------------------------------------------
* gain.sp   charge gain of both ranges and C_p on INT
* ---------------------------------------------------------------------------
.include ../blocks/sutter_channel.sp
.include frontend.sp

VDD   VDD 0 dc {vdd} pwl(0 0 100u {vdd})

* ---------------------------------------------------------------------------
* High and low range channels
* ---------------------------------------------------------------------------
* 4 fC and 16 fC, 1 ns edges and 8 ns flat, 3.5 ms after power-up. The
* channel takes up to 2 ms to settle at ss, 3.0 V and 85 C.
XFEH  VDD INH RNGH IREFH OUTH bench_frontend_ramp level=0 ileak=1n
XCHH  VDD 0 INH RNGH IREFH OUTH sutter_channel
IPH   INH 0 dc 0 pwl(0 0 3.499m 0 3.5m 0 3.500001m 0.4444u 3.500009m 0.4444u 3.50001m 0)

XFEL  VDD INL RNGL IREFL OUTL bench_frontend_ramp level=1 ileak=1n
XCHL  VDD 0 INL RNGL IREFL OUTL sutter_channel
IPL   INL 0 dc 0 pwl(0 0 3.499m 0 3.5m 0 3.500001m 1.7778u 3.500009m 1.7778u 3.50001m 0)

* ---------------------------------------------------------------------------
* C_p probe
* ---------------------------------------------------------------------------
* The blocks are wired as in sutter_channel, high range, so that an AC
* current can enter INT itself. C_a is read from a lone unit of its size.
XFEP  VDD INP RNGP IREFP OUTP bench_frontend level=0 ileak=1n
XTRP  VDD 0 IREFP NBP PB3P PBNP NSFP CLAMPP         sutter_bias_tree
XINP  VDD 0 INP INP INTP GP PXP PXP NBP PB3P PBNP   sutter_integrator
XLPP  VDD 0 INTP GP NSFP CLAMPP                     sutter_bias_loop
XBKP  VDD 0 INTP RNGP NBP                           sutter_range_bank
XBFP  VDD 0 INTP OUTP NBP                           sutter_buffer
XRTP  INTP 0                                       sutter_int_route
IACP  0 INTP dc 0 ac 1
XCU   CU 0 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
RCU   CU 0 1g
IACU  0 CU dc 0 ac 1

* The default tolerance moves OUT by about 0.1 mV on its 0.9 V baseline,
* which is 0.7% of a 4 fC pulse and more of a small one.
.options reltol=1e-5

.control
set num_threads=1
set filetype=ascii
save v(outh) v(outl) v(outp) v(intp) v(cu) v(xchh.int)

* pulses after power-up
tran 2n 3.52m 0 2u uic
meas tran baseh avg v(outh) from=3.499m to=3.5m
meas tran peakh min v(outh) from=3.5m to=3.51m
meas tran earlyh avg v(outh) from=3.45m to=3.46m
meas tran basel avg v(outl) from=3.499m to=3.5m
meas tran peakl min v(outl) from=3.5m to=3.51m
meas tran earlyl avg v(outl) from=3.45m to=3.46m
meas tran out_probe avg v(outp) from=3.45m to=3.5m
write gain.raw v(outh)

* figures only from channels that have settled
let drift_mv = 1000 * max(abs(baseh - earlyh), abs(basel - earlyl))
print drift_mv
if drift_mv < 0.5
  let gain_hi_mv_fc = 1000 * (baseh - peakh) / 4
  let gain_lo_mv_fc = 1000 * (basel - peakl) / 16
  let ratio = gain_hi_mv_fc / gain_lo_mv_fc
  print gain_hi_mv_fc gain_lo_mv_fc ratio

  * charge transfer, 10 to 90% of the high range's fall at INT and OUT
  meas tran int_base avg v(xchh.int) from=3.499m to=3.5m
  meas tran int_peak min v(xchh.int) from=3.5m to=3.51m
  let int_10 = int_base - 0.1 * (int_base - int_peak)
  let int_90 = int_base - 0.9 * (int_base - int_peak)
  let out_10 = baseh - 0.1 * (baseh - peakh)
  let out_90 = baseh - 0.9 * (baseh - peakh)
  meas tran t_int_10 when v(xchh.int)=$&int_10 fall=1 from=3.5m
  meas tran t_int_90 when v(xchh.int)=$&int_90 fall=1 from=3.5m
  meas tran t_out_10 when v(outh)=$&out_10 fall=1 from=3.5m
  meas tran t_out_90 when v(outh)=$&out_90 fall=1 from=3.5m
  let transfer_int_ns = 1e9 * (t_int_90 - t_int_10)
  let transfer_out_ns = 1e9 * (t_out_90 - t_out_10)
  print transfer_int_ns transfer_out_ns
end

* C_p from the probe at 3 MHz, where the loop gain is negligible
op
let out_op = v(outp)
ac lin 1 3meg 3meg
let c_hi_ff = 1e15 / (2 * pi * 3meg * mag(v(intp)))
let c_a_ff = 1e15 / (2 * pi * 3meg * mag(v(cu)))
let settle_error_mv = 1000 * abs(tran1.out_probe - op1.out_op)
print settle_error_mv c_hi_ff c_a_ff
if settle_error_mv < 5
  let c_p_ff = c_hi_ff - c_a_ff
  print c_p_ff
end
.endc
.end
