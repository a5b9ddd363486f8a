sutter-charge column supply: gain from VDD to SOUT in the high range
* ---------------------------------------------------------------------------
* column_supply.sp   supply rejection of the column at SOUT
* ---------------------------------------------------------------------------
.include ../blocks/sutter_channel.sp
.include ../blocks/sutter_column.sp
.include frontend.sp

VDD   VDD 0 dc {vdd} ac 1
VDVDD DVDD 0 dc {dvdd} pwl(0 0 100u {dvdd})
XCODE DVDD C5 C4 C3 C2 C1 C0 bench_code code=32
XFE   VDD IN RANGE IREF SOUT bench_frontend level=0 ileak=1n
XCO   VDD 0 DVDD IN RANGE IREF C5 C4 C3 C2 C1 C0 OUT SOUT sutter_column

.options sparse
.control
set num_threads=1
set filetype=ascii
save v(sout)

* settled reference for the operating point
tran 1u 4m 0 5u uic
meas tran sout_settled avg v(sout) from=3.9m to=4m
op
let settle_error_mv = 1000 * abs(op1.v(sout) - tran1.sout_settled)
print settle_error_mv

* transfer only from a true operating point
if settle_error_mv < 5
  ac dec 20 100 100meg
  write column_supply.raw v(sout)
  meas ac supply_sout_db max vdb(sout) from=1k to=10meg
  meas ac supply_sout_hz max_at vdb(sout) from=1k to=10meg
  meas ac sout_1mhz_db find vdb(sout) at=1meg
  print supply_sout_db supply_sout_hz sout_1mhz_db
end
.endc
.end
