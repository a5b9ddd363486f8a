sutter-charge trim transfer: SOUT's baseline against the trim code
* ---------------------------------------------------------------------------
* trim_transfer.sp   SOUT baseline at all 64 codes
* ---------------------------------------------------------------------------
.include ../blocks/sutter_channel.sp
.include ../blocks/sutter_column.sp
.include frontend.sp

.param trim_code = 32

VDD   VDD   0 dc {vdd} pwl(0 0 100u {vdd})
VDVDD DVDD  0 dc {dvdd} pwl(0 0 100u {dvdd})
XFE   VDD IN RANGE IREF SOUT bench_frontend_ramp level=0 ileak=1n
XCODE DVDD C5 C4 C3 C2 C1 C0 bench_code code={trim_code}
XCO   VDD 0 DVDD IN RANGE IREF C5 C4 C3 C2 C1 C0 OUT SOUT sutter_column

.control
set num_threads=1
save v(sout)

* settled reference at mid-scale
tran 1u 2m 0 5u uic
meas tran sout_late avg v(sout) from=1.9m to=2m
op
let settle_error_mv = 1000 * abs(op1.v(sout) - tran1.sout_late)
print settle_error_mv

* every code from its own operating point
if settle_error_mv < 5
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
    alterparam trim_code = $code
    reset
    op
    let sout_now = v(sout)
    echo "code $code sout $&sout_now"
  end
end
.endc
.end
