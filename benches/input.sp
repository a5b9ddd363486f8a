sutter-charge input: input admittance and share of the input current at INT
* ---------------------------------------------------------------------------
* input.sp   input admittance and current transfer to INT
* ---------------------------------------------------------------------------
.include ../blocks/sutter_channel.sp
.include frontend.sp

VDD   VDD 0 dc {vdd} pwl(0 0 100u {vdd})

* ---------------------------------------------------------------------------
* High range, 1 pF detector
* ---------------------------------------------------------------------------
XFE   VDD IN RANGE IREF OUT bench_frontend_ramp level=0 ileak=1n
XCH   VDD 0 IN RANGE IREF OUT sutter_channel

* AC currents into IN and into INT, one sweep each
IIN   0 IN dc 0 ac 0
IINT  0 xch.int dc 0 ac 0

.control
set num_threads=1
set filetype=ascii
save v(out) v(in) v(xch.int)

* settled reference for the operating point, as in the booster testbench
tran 1u 4m 0 20u uic
meas tran out_settled avg v(out) from=3.9m to=4m
op
let settle_error_mv = 1000 * abs(op1.v(out) - tran1.out_settled)
print settle_error_mv

if settle_error_mv < 5

  * current into IN
  alter iin acmag=1
  ac dec 40 1meg 300meg
  let int_from_in = v(xch.int)

  * current into INT
  alter iin acmag=0
  alter iint acmag=1
  ac dec 40 1meg 300meg
  let int_from_int = v(xch.int)

  * admittance of the channel alone, the detector's 1 pF taken off
  let omega = 2 * pi * real(frequency)
  let admittance = 1 / ac1.v(in) - j(omega * 1p)
  let input_g = real(admittance)
  let input_c = imag(admittance) / omega
  meas ac g_1mhz find input_g at=1meg
  meas ac c_1mhz find input_c at=1meg
  meas ac g_10mhz find input_g at=10meg
  meas ac c_10mhz find input_c at=10meg
  let input_g_1mhz_us = 1e6 * g_1mhz
  let input_c_1mhz_pf = 1e12 * c_1mhz
  let input_g_10mhz_us = 1e6 * g_10mhz
  let input_c_10mhz_pf = 1e12 * c_10mhz
  print input_g_1mhz_us input_c_1mhz_pf input_g_10mhz_us input_c_10mhz_pf

  * Share of the current at IN that reaches INT. The ratio is the current
  * into INT held at AC ground, so INT's own load drops out of it, and the
  * share lost into the detector's capacitance is counted.
  let int_fraction = ac1.int_from_in / int_from_int
  let fraction_mag = abs(int_fraction)
  meas ac int_fraction_10mhz find fraction_mag at=10meg
  meas ac int_fraction_peak max fraction_mag from=1meg to=300meg
  meas ac peak_hz max_at fraction_mag from=1meg to=300meg
  let int_fraction_peak_mhz = 1e-6 * peak_hz
  print int_fraction_peak_mhz
  write input.raw int_fraction
end
.endc
.end
