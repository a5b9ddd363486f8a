* ---------------------------------------------------------------------------
* sutter_buffer.sp   source-follower output buffer
* ---------------------------------------------------------------------------
* Junctions: contacted diffusion 0.6 um long, so ad = as = 0.6 W, pd = ps = 2 (W + 0.6).
* Bias line: NB (nfet L = 4 sinks, 1 uA per um of W).

.subckt sutter_buffer VDD VSS INT OUT NB

* Follower in an isolated p-well, body on OUT, so the gain stays near 0.98.
* Its gate is bootstrapped only below the buffer's pole into 1 pF, so above
* it the whole gate loads INT and delays INT's fall behind the input's. L = 1
* keeps that gate near 17 fF and the pole near 20 MHz, at twice the V_T
* mismatch of the former L = 4 device.
XMF   VDD   INT   OUT   OUT  sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2

* Sink, 10 uA from NB
XMS   OUT   NB    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=6 as=6 pd=21.2 ps=21.2

* One 2 fF MOS unit on INT, as the range bank's, in place of the capacitance
* that M2's narrower drain and the shorter follower took off INT. It holds
* the range ratio near 4.0 at fast_hot.
XMCI  VSS   INT   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.6 ad=0.6 as=0.6 pd=3.2 ps=3.2

* ---------------------------------------------------------------------------
* Wire and well loads (estimates)
* ---------------------------------------------------------------------------
* The p-well to deep n-well junction of the follower, from OUT to the deep
* n-well on VDD
CWINT INT   VSS  1f
CWELL OUT   VDD  25f

.ends sutter_buffer
