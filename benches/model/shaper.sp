sutter-charge model: shaper step response and output noise
* ---------------------------------------------------------------------------
* shaper.sp   shaper and its reference, OUT driven through the buffer
* ---------------------------------------------------------------------------
* OUT is driven through the buffer's output resistance and capacitance, as
* the buffer's testbench measures them, so tau_d holds them as in the column.
* These resistors make no noise, because the channel's noise holds the
* buffer's.

VDD   VDD   0 dc {vdd}
IREF  VDD   IREF dc 10u
RREF  VDD   IREF 100meg
XTREE VDD   0 IREF NB PB3 PBN NSF CLAMP             sutter_bias_tree
VDVDD DVDD  0 dc {dvdd}
XCODE DVDD C5 C4 C3 C2 C1 C0 bench_code code=32
XDAC  VDD   0 DVDD C5 C4 C3 C2 C1 C0 TRIM NB      sutter_trim_dac
XSHP  VDD   0 OUT SOUT TRIM NB                      sutter_shaper
CSAMP SOUT  0 1p

* 10 mV fall 2 us in, 0.1 ns edge
VDRV  DRIVE 0 dc {vout} ac 1 pwl(0 {vout} 2u {vout} 2.0001u {vlow})
RBUF  DRIVE OUT {rbuf} noisy=0
CBUF  OUT   0 {cbuf}

* A second copy, with its own bias and reference, sees the same step through
* 100 kOhm more. That lengthens tau_d and leaves tau_f, which tells the two
* apart: the step response alone is symmetric in them.
IREF2 VDD   IREF2 dc 10u
RREF2 VDD   IREF2 100meg
XTRE2 VDD   0 IREF2 NB2 PB32 PBN2 NSF2 CLAMP2       sutter_bias_tree
XDAC2 VDD   0 DVDD C5 C4 C3 C2 C1 C0 TRIM2 NB2    sutter_trim_dac
XSHP2 VDD   0 OUT2 SOUT2 TRIM2 NB2                  sutter_shaper
CSAM2 SOUT2 0 1p
RBUF2 DRIVE MID2 {rbuf} noisy=0
CBUF2 MID2  0 {cbuf}
RSLOW MID2  OUT2 {rslow} noisy=0

.options sparse
.control
set num_threads=1
set filetype=ascii
op
let sout_v = v(sout)
let trim_v = v(trim)
print sout_v trim_v

* step responses from the same operating point
save v(sout) v(sout2)
tran 0.1n 4.5u 0 1n
meas tran sout_early avg v(sout) from=1u to=1.5u
meas tran sout_before avg v(sout) from=1.5u to=2u
meas tran slow_early avg v(sout2) from=1u to=1.5u
meas tran slow_before avg v(sout2) from=1.5u to=2u
let drift_mv = 1000 * max(abs(sout_before - sout_early), abs(slow_before - slow_early))
print drift_mv sout_before
write shaper_step.raw v(sout) v(sout2)

* SOUT's own noise with OUT held
save all
noise v(sout) VDRV dec 20 100 1g 1
setplot noise1
write shaper_noise.raw
.endc
.end
