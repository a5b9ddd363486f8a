sutter-charge trim power-up: VDD first and DVDD first
* ---------------------------------------------------------------------------
* trim_powerup.sp   code held without DVDD, lasting current, SOUT settled
* ---------------------------------------------------------------------------
.include ../blocks/sutter_channel.sp
.include ../blocks/sutter_column.sp
.include frontend.sp

* ---------------------------------------------------------------------------
* Three columns
* ---------------------------------------------------------------------------
* A: VDD ramps at 0, DVDD 1 ms later. B: DVDD ramps at 0, VDD and the
* reference 1 ms later. C: both at 0, the reference for the settled
* currents. Every column is given code 40, whose bits follow its DVDD.
* B's detector leakage follows its VDD. Drawn from an unpowered IN, it
* took IN below ground and the run from seconds to ten minutes.
VDDA  VDDA  0 dc {vdd} pwl(0 0 100u {vdd})
VDVA  DVDDA 0 dc {dvdd} pwl(0 0 1m 0 1.1m {dvdd})
XFEA  VDDA INA RNGA IREFA SOUTA bench_frontend_ramp level=0 ileak=1n
XCDA  DVDDA A5 A4 A3 A2 A1 A0 bench_code code=40
XCOA  VDDA 0 DVDDA INA RNGA IREFA A5 A4 A3 A2 A1 A0 OUTA SOUTA sutter_column

VDDB  VDDB  0 dc {vdd} pwl(0 0 1m 0 1.1m {vdd})
VDVB  DVDDB 0 dc {dvdd} pwl(0 0 100u {dvdd})
XFEB  VDDB INB RNGB IREFB SOUTB bench_frontend_ramp level=0 ileak=0 tref=1m
ILKB  INB   0 dc 1n pwl(0 0 1m 0 1.1m 1n)
XCDB  DVDDB B5 B4 B3 B2 B1 B0 bench_code code=40
XCOB  VDDB 0 DVDDB INB RNGB IREFB B5 B4 B3 B2 B1 B0 OUTB SOUTB sutter_column

VDDC  VDDC  0 dc {vdd} pwl(0 0 100u {vdd})
VDVC  DVDDC 0 dc {dvdd} pwl(0 0 100u {dvdd})
XFEC  VDDC INC RNGC IREFC SOUTC bench_frontend_ramp level=0 ileak=1n
XCDC  DVDDC C5 C4 C3 C2 C1 C0 bench_code code=40
XCOC  VDDC 0 DVDDC INC RNGC IREFC C5 C4 C3 C2 C1 C0 OUTC SOUTC sutter_column

.control
set num_threads=1
save v(vdda) v(souta) v(soutb) v(soutc) i(vdda) i(vddb) i(vddc) i(vdva) i(vdvb) i(vdvc)
+ v(xcoa.xdac.q5) v(xcoa.xdac.q4) v(xcoa.xdac.q3) v(xcoa.xdac.q2) v(xcoa.xdac.q1) v(xcoa.xdac.q0)
+ v(xcob.xdac.q5) v(xcob.xdac.q4) v(xcob.xdac.q3) v(xcob.xdac.q2) v(xcob.xdac.q1) v(xcob.xdac.q0)
tran 1u 5m 0 5u uic

* code held by column A before its DVDD, and by both at the end
let last = length(v(souta)) - 1
let half = 0.5 * v(vdda)[last]
meas tran a5 find v(xcoa.xdac.q5) at=0.9m
meas tran a4 find v(xcoa.xdac.q4) at=0.9m
meas tran a3 find v(xcoa.xdac.q3) at=0.9m
meas tran a2 find v(xcoa.xdac.q2) at=0.9m
meas tran a1 find v(xcoa.xdac.q1) at=0.9m
meas tran a0 find v(xcoa.xdac.q0) at=0.9m
let held_code_a = 32*(a5 gt half) + 16*(a4 gt half) + 8*(a3 gt half) + 4*(a2 gt half) + 2*(a1 gt half) + (a0 gt half)
let end_code_a = 32*(v(xcoa.xdac.q5)[last] gt half) + 16*(v(xcoa.xdac.q4)[last] gt half)
+ + 8*(v(xcoa.xdac.q3)[last] gt half) + 4*(v(xcoa.xdac.q2)[last] gt half)
+ + 2*(v(xcoa.xdac.q1)[last] gt half) + (v(xcoa.xdac.q0)[last] gt half)
let end_code_b = 32*(v(xcob.xdac.q5)[last] gt half) + 16*(v(xcob.xdac.q4)[last] gt half)
+ + 8*(v(xcob.xdac.q3)[last] gt half) + 4*(v(xcob.xdac.q2)[last] gt half)
+ + 2*(v(xcob.xdac.q1)[last] gt half) + (v(xcob.xdac.q0)[last] gt half)

* SOUT against the column powered in one step
meas tran sa avg v(souta) from=4.9m to=5m
meas tran sb avg v(soutb) from=4.9m to=5m
meas tran sc avg v(soutc) from=4.9m to=5m
meas tran sc_early avg v(soutc) from=4.4m to=4.5m
let sout_offset_a_mv = 1000 * abs(sa - sc)
let sout_offset_b_mv = 1000 * abs(sb - sc)
let sout_drift_mv = 1000 * abs(sc - sc_early)

* lasting current, against the column powered in one step
meas tran ia avg i(vdda) from=4.9m to=5m
meas tran ib avg i(vddb) from=4.9m to=5m
meas tran ic avg i(vddc) from=4.9m to=5m
meas tran da avg i(vdva) from=4.9m to=5m
meas tran db avg i(vdvb) from=4.9m to=5m
meas tran dc avg i(vdvc) from=4.9m to=5m
let extra_vdd_na = 1e9 * max(abs(ia - ic), abs(ib - ic))
let dvdd_na = 1e9 * max(max(abs(da), abs(db)), abs(dc))
let loaded_code_error = abs(end_code_a - 40) + abs(end_code_b - 40)
let sout_offset_mv = max(sout_offset_a_mv, sout_offset_b_mv)
print held_code_a end_code_a end_code_b loaded_code_error sout_offset_mv sout_drift_mv extra_vdd_na dvdd_na
.endc
.end
