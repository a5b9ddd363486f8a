* ---------------------------------------------------------------------------
* sutter_bias_loop.sp   slow source-follower loop that holds INT
* ---------------------------------------------------------------------------
* Junctions: contacted diffusion 0.6 um long, so ad = as = 0.6 W, pd = ps = 2 (W + 0.6).
* Bias lines: NSF (follower sink gate), CLAMP (high until the bias tree runs).

.subckt sutter_bias_loop VDD VSS INT G NSF CLAMP

* ---------------------------------------------------------------------------
* Follower
* ---------------------------------------------------------------------------
* Weak inversion at about 1 nA, so its own 1/g_m (about 50 MOhm) makes
* the dominant pole with C_F. Isolated p-well with the body on the source.
* The deep n-well is on G as well, because on VDD its 4 fF to the p-well
* coupled the supply into G. Its gate is not bootstrapped in band and counts
* fully in C_p, so the area is held to 4 um^2 as a compromise with V_T
* mismatch.
XMSF  VDD   INT   G     G  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2

* Sink from the constant-g_m leg, so that A_mid follows R_z and not
* temperature. Three sinks triple the follower's g_m and lift the low range's
* crossover to about three times f_z, for margin and a faster recovery.
XMSKA G     NSF   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=10 ad=2.4 as=2.4 pd=9.2 ps=9.2
XMSKB G     NSF   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=10 ad=2.4 as=2.4 pd=9.2 ps=9.2
XMSKC G     NSF   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=10 ad=2.4 as=2.4 pd=9.2 ps=9.2

* ---------------------------------------------------------------------------
* Lead network
* ---------------------------------------------------------------------------
* R_z of 2.6 MOhm on C_F of 20 pF puts the zero near 2.9 kHz. The generic
* res_high_po card is used because the sized cards make no noise.
XRZ   G     FILM  VSS  sky130_fd_pr__res_high_po w=0.35 l=2585

* C_F: eleven 30 um MIM units, 20.0 pF
XCF1  FILM  VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF2  FILM  VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF3  FILM  VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF4  FILM  VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF5  FILM  VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF6  FILM  VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF7  FILM  VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF8  FILM  VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF9  FILM  VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF10 FILM  VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF11 FILM  VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ---------------------------------------------------------------------------
* Gate filter
* ---------------------------------------------------------------------------
* Above f_z the follower's source is driven through R_z alone, so the gate
* filter is R_z with the capacitance on G. 0.52 pF of MIM plus M1's gate and
* the wiring (about 0.15 pF) put the pole near 100 kHz at tt and 84 kHz at
* slow_cold. A separate filter resistor would load the lead network and cost
* the high-range margin.
XCG   G     VSS  sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ---------------------------------------------------------------------------
* Start-up clamp
* ---------------------------------------------------------------------------
* Holds G, the follower's source, and through R_z also C_F, at VSS until
* the bias tree carries current. C_F can only discharge at the sink's nA, so the loop
* must never start from a high C_F.
XMCL  G     CLAMP VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2

.ends sutter_bias_loop
