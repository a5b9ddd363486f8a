input loop unit testbench
* ===========================================================================
* input_loop.sp   second-order model of the input at rest and at peaks
* ===========================================================================

* ---------------------------------------------------------------------------
* Supply and bias lines
* ---------------------------------------------------------------------------
* NB from a 10 uA diode, PB3 and PBN from PMOS diodes on NB sinks as in the
* bias tree, each line bypassed so that it stays quiet at AC.
VDD    vdd    0     {vdd}
INB    vdd    nb    10u
XNB    nb     nb    0     0     sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=6 as=6 pd=21.2 ps=21.2
CNB    nb     0     10p

XN3    pb3    nb    0     0     sky130_fd_pr__nfet_g5v0d10v5 w=10.3 l=20 ad=6.18 as=6.18 pd=21.8 ps=21.8
XP3a   pb3    pb3   vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
XP3b   pb3    pb3   vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
XP3c   pb3    pb3   vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
XP3d   pb3    pb3   vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
XP3e   pb3    pb3   vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
XP3f   pb3    pb3   vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
XP3g   pb3    pb3   vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
XP3h   pb3    pb3   vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
XP3i   pb3    pb3   vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
XP3j   pb3    pb3   vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
CPB3   pb3    vdd   10p

XNN    pbn    nb    0     0     sky130_fd_pr__nfet_g5v0d10v5 w=5.2 l=20 ad=3.12 as=3.12 pd=11.6 ps=11.6
XPN    pbn    pbn   vdd   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1.2 as=1.2 pd=5.2 ps=5.2
CPBN   pbn    vdd   10p

* ---------------------------------------------------------------------------
* M1 off
* ---------------------------------------------------------------------------
* A bench source draws M2's whole current from IN instead, so that the rest
* case carries the channel's 0.165 uA exactly.
VG     g      0     dc 0

* ---------------------------------------------------------------------------
* Devices under test
* ---------------------------------------------------------------------------
* One integrator per M2 current: at rest, and with the extra current that M2
* carries at the peak of a 4, 20 and 80 fC pulse. INT is held by a source
* whose current is the current reaching INT.

XIrest  vdd   0     inrest  inrest  intrest g   pxrest pxrest nb  pb3 pbn sutter_integrator
CDrest  inrest  0     1p
ILrest  inrest  0     dc 0.165u ac 0
VHrest  intrest 0     dc 1.9

XIq4    vdd   0     inq4    inq4    intq4   g   pxq4   pxq4   nb  pb3 pbn sutter_integrator
CDq4    inq4    0     1p
ILq4    inq4    0     dc 0.615u ac 0
VHq4    intq4   0     dc 1.9

XIq20   vdd   0     inq20   inq20   intq20  g   pxq20  pxq20  nb  pb3 pbn sutter_integrator
CDq20   inq20   0     1p
ILq20   inq20   0     dc 2.365u ac 0
VHq20   intq20  0     dc 1.9

XIq80   vdd   0     inq80   inq80   intq80  g   pxq80  pxq80  nb  pb3 pbn sutter_integrator
CDq80   inq80   0     1p
ILq80   inq80   0     dc 9.065u ac 0
VHq80   intq80  0     dc 1.9

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Operating points
* ---------------------------------------------------------------------------
op

* H0/H = 1 + s tau1 + s^2 tau2 for H, the current reaching INT over the
* current drawn from IN, read at 5 MHz against its value H0 at 10 kHz
alter ilrest acmag=1
alter ilq4 acmag=1
alter ilq20 acmag=1
alter ilq80 acmag=1
ac lin 1 10k 10k
ac lin 1 5meg 5meg
let w = 2 * pi * 5e6
let inv_rest = ac1.i(vhrest) / ac2.i(vhrest)
let tau1_rest_ns = 1e9 * imag(inv_rest) / w
let tau2_rest_ns2 = 1e18 * (1 - real(inv_rest)) / (w * w)
let zeta_rest = tau1_rest_ns / (2 * sqrt(tau2_rest_ns2))
let inv_q4 = ac1.i(vhq4) / ac2.i(vhq4)
let tau1_q4_ns = 1e9 * imag(inv_q4) / w
let tau2_q4_ns2 = 1e18 * (1 - real(inv_q4)) / (w * w)
let zeta_q4 = tau1_q4_ns / (2 * sqrt(tau2_q4_ns2))
let inv_q20 = ac1.i(vhq20) / ac2.i(vhq20)
let tau1_q20_ns = 1e9 * imag(inv_q20) / w
let tau2_q20_ns2 = 1e18 * (1 - real(inv_q20)) / (w * w)
let zeta_q20 = tau1_q20_ns / (2 * sqrt(tau2_q20_ns2))
let inv_q80 = ac1.i(vhq80) / ac2.i(vhq80)
let tau1_q80_ns = 1e9 * imag(inv_q80) / w
let tau2_q80_ns2 = 1e18 * (1 - real(inv_q80)) / (w * w)
let zeta_q80 = tau1_q80_ns / (2 * sqrt(tau2_q80_ns2))
print tau1_rest_ns tau1_q4_ns tau1_q20_ns tau1_q80_ns
print tau2_rest_ns2 tau2_q4_ns2 tau2_q20_ns2 tau2_q80_ns2
print zeta_rest zeta_q4 zeta_q20 zeta_q80
.endc
.end
