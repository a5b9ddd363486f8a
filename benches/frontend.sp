* ---------------------------------------------------------------------------
* frontend.sp   detector, reference, range driver and output load
* ---------------------------------------------------------------------------
* Parameters: level (RANGE, 0 high range, 1 low range), ileak (detector
* leakage), tref (IREF delay after the start of the supply ramp), cdet
* (detector capacitance).

* ---------------------------------------------------------------------------
* Static supply, for benches that start from an operating point
* ---------------------------------------------------------------------------
.subckt bench_frontend VDD IN RANGE IREF OUT level=0 ileak=1n
IREF  VDD   IREF  dc 10u
RREF  VDD   IREF  100meg
VRNG  DRIVE 0     dc {level*vdd}
RRNG  DRIVE RANGE 10k
CDET  IN    0     1p
ILEAK IN    0     dc {ileak}
CLOAD OUT   0     1p
.ends bench_frontend

* ---------------------------------------------------------------------------
* Ramped supply, for benches that start from power-up
* ---------------------------------------------------------------------------
* VDD itself is ramped by the deck over 100 us. The reference and RANGE
* follow the same ramp, the reference 1 us plus tref later.
.subckt bench_frontend_ramp VDD IN RANGE IREF OUT level=0 ileak=1n tref=0 cdet=1p
IREF  VDD   IREF  dc 10u pwl(0 0 {tref+1u} 0 {tref+101u} 10u)
RREF  VDD   IREF  100meg
VRNG  DRIVE 0     dc {level*vdd} pwl(0 0 100u {level*vdd})
RRNG  DRIVE RANGE 10k
CDET  IN    0     {cdet}
ILEAK IN    0     dc {ileak} pwl(0 0 100u {ileak})
CLOAD OUT   0     1p
.ends bench_frontend_ramp
