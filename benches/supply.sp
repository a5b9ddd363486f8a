sutter-charge supply: gain from VDD to OUT in the high range
* ---------------------------------------------------------------------------
* supply.sp   supply rejection of the high range
* ---------------------------------------------------------------------------
.include ../blocks/sutter_channel.sp
.include frontend.sp

VDD   VDD 0 dc {vdd} ac 1
XFE   VDD IN RANGE IREF OUT bench_frontend level=0 ileak=1n
XCH   VDD 0 IN RANGE IREF OUT sutter_channel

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

* transfer only from a true operating point
if settle_error_mv < 5
  ac dec 20 10 100meg
  write supply.raw v(out)
  meas ac gain_1khz find vdb(out) at=1k
  meas ac gain_100khz find vdb(out) at=100k
  meas ac gain_1mhz find vdb(out) at=1meg
  let supply_gain_1khz_db = gain_1khz
  let supply_gain_100khz_db = gain_100khz
  let supply_gain_1mhz_db = gain_1mhz
  print supply_gain_1khz_db supply_gain_100khz_db supply_gain_1mhz_db
end
.endc
.end
