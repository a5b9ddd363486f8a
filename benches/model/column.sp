sutter-charge model: column reference pulse of both ranges at SOUT
* ---------------------------------------------------------------------------
* column.sp   whole column, 4 fC high range and 16 fC low range
* ---------------------------------------------------------------------------
* The front end's 1 pF load is placed on SOUT as the sampling capacitor, so
* OUT carries only the shaper.

VDD   VDD 0 dc {vdd} pwl(0 0 100u {vdd})
VDVDD DVDD 0 dc {dvdd} pwl(0 0 100u {dvdd})
XCODE DVDD C5 C4 C3 C2 C1 C0 bench_code code=32

* 1 ns edges and 8 ns flat, 3.5 ms after power-up, as in the channel deck
XFEH  VDD INH RNGH IREFH SOUTH bench_frontend_ramp level=0 ileak=1n
XCOH  VDD 0 DVDD INH RNGH IREFH C5 C4 C3 C2 C1 C0 OUTH SOUTH sutter_column
IPH   INH 0 dc 0 pwl(0 0 3.499m 0 3.5m 0 3.500001m 0.4444u 3.500009m 0.4444u 3.50001m 0)

XFEL  VDD INL RNGL IREFL SOUTL bench_frontend_ramp level=1 ileak=1n
XCOL  VDD 0 DVDD INL RNGL IREFL C5 C4 C3 C2 C1 C0 OUTL SOUTL sutter_column
IPL   INL 0 dc 0 pwl(0 0 3.499m 0 3.5m 0 3.500001m 1.7778u 3.500009m 1.7778u 3.50001m 0)

* Breakpoints every 5 ns through SOUT's peak. The simulator's own steps grow
* to tens of ns there, and the peak of a 100 ns shaper would read low.
VTICK TICK 0 dc 0 pwl(0n 0 5n 0 10n 0 15n 0 20n 0 25n 0 30n 0 35n 0 40n 0 45n 0
+ 50n 0 55n 0 60n 0 65n 0 70n 0 75n 0 80n 0 85n 0 90n 0 95n 0
+ 100n 0 105n 0 110n 0 115n 0 120n 0 125n 0 130n 0 135n 0 140n 0 145n 0
+ 150n 0 155n 0 160n 0 165n 0 170n 0 175n 0 180n 0 185n 0 190n 0 195n 0
+ 200n 0 205n 0 210n 0 215n 0 220n 0 225n 0 230n 0 235n 0 240n 0 245n 0
+ 250n 0 255n 0 260n 0 265n 0 270n 0 275n 0 280n 0 285n 0 290n 0 295n 0
+ 300n 0 305n 0 310n 0 315n 0 320n 0 325n 0 330n 0 335n 0 340n 0 345n 0
+ 350n 0 355n 0 360n 0 365n 0 370n 0 375n 0 380n 0 385n 0 390n 0 395n 0
+ 400n 0) td=3.5m

.options reltol=1e-5

.control
set num_threads=1
set filetype=ascii
save v(outh) v(south) v(soutl)
tran 2n 3.51m 0 2u uic

* levels just before the pulses, and 40 us earlier for the drift
meas tran sout_base avg v(south) from=3.49m to=3.5m
meas tran sout_early avg v(south) from=3.45m to=3.46m
meas tran sout_lo_base avg v(soutl) from=3.49m to=3.5m
meas tran sout_lo_early avg v(soutl) from=3.45m to=3.46m
meas tran out_base avg v(outh) from=3.49m to=3.5m
let sout_drift_mv = 1000 * max(abs(sout_base - sout_early), abs(sout_lo_base - sout_lo_early))
print sout_drift_mv

* SOUT rises for collected electrons
meas tran sout_peak max v(south) from=3.5m to=3.5004m
meas tran sout_lo_peak max v(soutl) from=3.5m to=3.5004m
let shaped_hi_mv_fc = 1000 * (sout_peak - sout_base) / 4
let shaped_lo_mv_fc = 1000 * (sout_lo_peak - sout_lo_base) / 16
print sout_base sout_lo_base out_base
print shaped_hi_mv_fc shaped_lo_mv_fc
write column.raw v(outh) v(south) v(soutl)
.endc
.end
