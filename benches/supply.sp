sutter-charge supply: gain from VDD to OUT in the high range
* ---------------------------------------------------------------------------
* supply.sp   supply rejection of the high range
* ---------------------------------------------------------------------------
.include ../blocks/sutter_channel.sp
.include frontend.sp

VDD   VDD 0 dc {vdd} ac 1
XFE   VDD IN RANGE IREF OUT bench_frontend level=0 ileak=1n
XCH   VDD 0 IN RANGE IREF OUT sutter_channel

* charge input for the second sweep, 1 A drawn out of IN
IIN   IN 0 dc 0 ac 0

.options sparse
.control
set num_threads=1
set filetype=ascii
save v(out)

* settled reference for the operating point
tran 1u 4m 0 5u uic
meas tran out_settled avg v(out) from=3.9m to=4m
op
let settle_error_mv = 1000 * abs(op1.v(out) - tran1.out_settled)
print settle_error_mv

* transfers only from a true operating point
if settle_error_mv < 5

  * VDD to OUT
  ac dec 40 10 100meg
  write supply.raw v(out)
  meas ac gain_1khz find vdb(out) at=1k
  meas ac gain_100khz find vdb(out) at=100k
  meas ac gain_1mhz find vdb(out) at=1meg
  meas ac supply_1mhz_mag find vm(out) at=1meg
  let supply_gain_1khz_db = gain_1khz
  let supply_gain_100khz_db = gain_100khz
  let supply_gain_1mhz_db = gain_1mhz
  print supply_gain_1khz_db supply_gain_100khz_db supply_gain_1mhz_db

  * worst gain over 100 Hz to 10 MHz, and where
  meas ac supply_out_db max vdb(out) from=100 to=10meg
  meas ac supply_out_hz max_at vdb(out) from=100 to=10meg
  print supply_out_db supply_out_hz

  * charge at IN to OUT, for the input-referred supply charge
  alter vdd acmag=0
  alter iin acmag=1
  ac dec 40 100k 10meg
  meas ac charge_1mhz_mag find vm(out) at=1meg
  let charge_gain = charge_1mhz_mag * 2 * pi * 1e6
  let supply_charge_e_mv = ac1.supply_1mhz_mag * 1e-3 / charge_gain / 1.602176634e-19
  print supply_charge_e_mv
end
.endc
.end
