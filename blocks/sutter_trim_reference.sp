* ---------------------------------------------------------------------------
* sutter_trim_reference.sp   mid-scale trim level, filtered
* ---------------------------------------------------------------------------
* Junctions: contacted diffusion 0.6 um long, so ad = as = 0.6 W, pd = ps = 2 (W + 0.6).
* Bias line: NB (nfet L = 4 sinks, 1 uA per um of W).

.subckt sutter_trim_reference VDD VSS TRIM NB

* ---------------------------------------------------------------------------
* Current feed
* ---------------------------------------------------------------------------
* About 0.5 uA from a sink of the reference diode's size under 380 kOhm.
* The degeneration cuts the current error from V_T mismatch, its own and
* that of the bias tree's diode, about fourfold.
XN1   FEED  NB    SINK  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=6 as=6 pd=21.2 ps=21.2
XRS   SINK  VSS   VSS  sky130_fd_pr__res_high_po w=0.35 l=380

* PMOS mirror, two L = 20 sections a side. The long channel keeps its
* current error near 0.5% and its output resistance high against VDD.
XP1a  FEED1 FEED  VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=2.4 as=2.4 pd=9.2 ps=9.2
XP1b  FEED  FEED  FEED1 VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=2.4 as=2.4 pd=9.2 ps=9.2
XP2a  LEVEL1 FEED VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=2.4 as=2.4 pd=9.2 ps=9.2
XP2b  LEVEL FEED  LEVEL1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=2.4 as=2.4 pd=9.2 ps=9.2

* ---------------------------------------------------------------------------
* Level
* ---------------------------------------------------------------------------
* Two NMOS diodes in weak inversion, the upper one with body effect as in
* the OTA pair, so that the pair's tail stays between 0.5 and 0.75 V over
* the corners. At about 20 per volt of g_m / I, a 2% error of the feed
* current moves each diode by only 1 mV. TRIM sits near 1.62 V at tt,
* 1.90 V at slow_cold and 1.36 V at fast_hot, and SOUT keeps 0.6 V of
* swing above it at 3.0 V.
XD1   LEVEL LEVEL MID   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=50 l=2 ad=30 as=30 pd=101.2 ps=101.2
XD2   MID   MID   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=50 l=2 ad=30 as=30 pd=101.2 ps=101.2

* ---------------------------------------------------------------------------
* Filter
* ---------------------------------------------------------------------------
* 2 MOhm on 4.7 pF of NMOS gate, corner near 16 kHz
XRF   LEVEL TRIM  VSS  sky130_fd_pr__res_high_po w=0.35 l=2000
XCFa  VSS   TRIM  VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=40 l=20 ad=24 as=24 pd=81.2 ps=81.2
XCFb  VSS   TRIM  VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=40 l=20 ad=24 as=24 pd=81.2 ps=81.2

* ---------------------------------------------------------------------------
* Wire loads (estimates)
* ---------------------------------------------------------------------------
CWFEED  FEED  VSS  3f
CWLEVEL LEVEL VSS  5f
CWMID   MID   VSS  3f
CWSINK  SINK  VSS  3f
CWTRIM  TRIM  VSS  10f

.ends sutter_trim_reference
