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

* ---------------------------------------------------------------------------
* Trim code
* ---------------------------------------------------------------------------
* Each bit of the code follows DVDD through 1 kOhm, as a logic output would.
.subckt bench_code DVDD CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 code=32
E5    DRV5  0     DVDD 0 {floor(code/32) - 2*floor(code/64)}
E4    DRV4  0     DVDD 0 {floor(code/16) - 2*floor(code/32)}
E3    DRV3  0     DVDD 0 {floor(code/8) - 2*floor(code/16)}
E2    DRV2  0     DVDD 0 {floor(code/4) - 2*floor(code/8)}
E1    DRV1  0     DVDD 0 {floor(code/2) - 2*floor(code/4)}
E0    DRV0  0     DVDD 0 {code - 2*floor(code/2)}
R5    DRV5  CODE5 1k
R4    DRV4  CODE4 1k
R3    DRV3  CODE3 1k
R2    DRV2  CODE2 1k
R1    DRV1  CODE1 1k
R0    DRV0  CODE0 1k
.ends bench_code
