* ---------------------------------------------------------------------------
* sutter_shaper.sp   CR-RC shaper, 100 ns peaking, into 1 pF
* ---------------------------------------------------------------------------
* Junctions: contacted diffusion 0.6 um long, so ad = as = 0.6 W, pd = ps = 2 (W + 0.6).
* Bias line: NB (nfet L = 4 sinks, 1 uA per um of W).

.subckt sutter_shaper VDD VSS OUT SOUT TRIM NB

* ---------------------------------------------------------------------------
* Differentiator
* ---------------------------------------------------------------------------
* C_d of 0.6 pF, bottom plate on OUT, where the buffer drives its parasitic
XCD   DIFF  OUT   sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2

* R_d of 138 kOhm. With the buffer's 16 kOhm in series, tau_d is about
* 93 ns, short of 100 ns by the OTA's own delay.
XRD   SUM   DIFF  VSS  sky130_fd_pr__res_high_po w=0.35 l=137

* ---------------------------------------------------------------------------
* Feedback
* ---------------------------------------------------------------------------
* C_f of 143 fF, bottom plate on SOUT. XM2's overlap to SOUT adds about
* 30 fF, so the feedback capacitance is near C_d / 3.
XCF   SUM   SOUT  sky130_fd_pr__cap_mim_m3_1 w=8.3 l=8.3

* R_f of 437 kOhm in five equal sections. The card lumps a resistor's
* capacitance at its ends, so the ladder is what carries it along the line.
XRF1  SUM   RF1   VSS  sky130_fd_pr__res_high_po w=0.35 l=87
XRF2  RF1   RF2   VSS  sky130_fd_pr__res_high_po w=0.35 l=87
XRF3  RF2   RF3   VSS  sky130_fd_pr__res_high_po w=0.35 l=87
XRF4  RF3   RF4   VSS  sky130_fd_pr__res_high_po w=0.35 l=87
XRF5  RF4   SOUT  VSS  sky130_fd_pr__res_high_po w=0.35 l=87

* ---------------------------------------------------------------------------
* OTA
* ---------------------------------------------------------------------------
* Pair at the edge of weak inversion, where a wider device gains no g_m.
* 100 um^2 each keeps the pair's share of the offset near 1.3 mV. The
* body stays on VSS, because the tail's 0.5 to 0.75 V of V_SB lowers n and
* lifts g_m by 5 to 8%.
XM1   MIR   TRIM  TAIL  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=60 as=60 pd=201.2 ps=201.2
XM2   SOUT  SUM   TAIL  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=60 as=60 pd=201.2 ps=201.2

* Tail of 29 uA, for 31 MHz into the load at fast_hot within 100 uW
* at tt
XMT   TAIL  NB    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=29 l=4 ad=17.4 as=17.4 pd=59.2 ps=59.2

* Mirror load. The mirror's share of the offset falls as 1 / L, and its
* pole falls faster. L = 2 cost 8% of the unity-gain frequency at
* fast_hot, and L = 1.2 keeps the offset near 2 mV.
XP1   MIR   MIR   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1.2 ad=4.8 as=4.8 pd=17.2 ps=17.2
XP2   SOUT  MIR   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1.2 ad=4.8 as=4.8 pd=17.2 ps=17.2

* ---------------------------------------------------------------------------
* Wire and plate loads (estimates)
* ---------------------------------------------------------------------------
* C_d's bottom plate to substrate rides on OUT, C_f's on SOUT.
CWOUT  OUT   VSS  25f
CWDIFF DIFF  VSS  5f
CWSUM  SUM   VSS  8f
CWSOUT SOUT  VSS  25f
CWTAIL TAIL  VSS  5f
CWMIR  MIR   VSS  5f
CWTRIM TRIM  VSS  5f

.ends sutter_shaper
