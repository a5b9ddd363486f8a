* ---------------------------------------------------------------------------
* sutter_integrator.sp   regulated-cascode charge integrator
* ---------------------------------------------------------------------------
* Junctions: contacted diffusion 0.6 um long, so ad = as = 0.6 W, pd = ps = 2 (W + 0.6).
* Bias lines: NB (nfet L = 4 sinks, 1 uA per um of W), PB3 (M3 gate), PBN (booster load gate).

.subckt sutter_integrator VDD VSS IN SENSE INT G PX PSENSE NB PB3 PBN

* ---------------------------------------------------------------------------
* Input sink
* ---------------------------------------------------------------------------
* M1 carries the whole I_B under loop control. Four L = 20 sections in
* series give a long device with 80 um^2 of gate, because its V_T mismatch
* moves the baseline one for one.
XM1a  IN    G     M1N1  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
XM1b  M1N1  G     M1N2  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
XM1c  M1N2  G     M1N3  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
XM1d  M1N3  G     VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2

* ---------------------------------------------------------------------------
* NMOS regulated cascode
* ---------------------------------------------------------------------------
* M2 sits in an isolated p-well with body on IN. W/L = 1/4 puts it in
* moderate inversion at rest and in strong inversion at the peak of a large
* pulse, so its g_m rises about sevenfold from rest to 8 uA instead of twenty
* times, and its gate capacitance to IN grows with the current.
XM2   INT   BO    IN    IN   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2

* Booster input device, wide and short for g_m and low 1/f noise
XMB   BC    SENSE VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 ad=60 as=60 pd=201.2 ps=201.2

* Input cascode, narrow because its drain loads BO
XMBC  BO    VCB   BC    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2

* Cascoded booster load, about 55 uA at tt from the filtered PBN line
XMBL  BL    PBN   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=11 l=1 ad=6.6 as=6.6 pd=23.2 ps=23.2
XMBLC BO    PCB   BL    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=3 as=3 pd=11.2 ps=11.2

* The booster integrates on BO, and C_M sets the input's time constant
* C_M / g_m2 at rest. The bottom plate is on IN, whose detector swamps it.
XCM   BO    IN    sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7

* ---------------------------------------------------------------------------
* Cascode gate lines
* ---------------------------------------------------------------------------
* VCB comes from a PBN feed into a long diode and is filtered to VSS, so
* that the input cascode does not pass the supply to BO.
XMCF  VCB   PBN   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMCD  VCB   VCB   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
XCVCB VCB   VSS   sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* PCB from an NB sink through a weak PMOS diode, filtered to VDD
XMPD  PCB   PCB   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMPS  PCB   NB    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2
XCPCB PCB   VDD   sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ---------------------------------------------------------------------------
* PMOS regulated cascode
* ---------------------------------------------------------------------------
* M3 is one step from the large PB3 diode in the bias tree. Two L = 20
* sections in series give V_ov near 0.5 V and 80 um^2 of gate, which keep its
* current noise and mismatch low. The stack carries about 0.16 uA against
* 2 uA in the diode's ten single-section units.
XM3a  PX    PB3   M3MID VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=1.2 as=1.2 pd=5.2 ps=5.2
XM3b  M3MID PB3   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=1.2 as=1.2 pd=5.2 ps=5.2

* M4 runs in weak inversion in its own n-well on PX. Without body effect its
* gate sits high enough for the booster pair to regulate at slow_cold.
XM4   INT   PC    PX    PX   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2

* ---------------------------------------------------------------------------
* PMOS booster
* ---------------------------------------------------------------------------
* The NMOS pair stays on the substrate. Its body effect lifts the tail, so
* the output can still reach M4's gate at slow_cold.
* Narrow pair for a high V_GS, which keeps the tail low
XMPA  PD    PREF  TAIL  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMPB  PC    PSENSE TAIL VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMPLA PD    PD    VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMPLB PC    PD    VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMPT  TAIL  NB    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2

* End dummies of the pair and of the mirror load, off, with both sides on PC
* so that their junctions load the compensated node and not PD
XMPDA PC    VSS   PC    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMPDB PC    VSS   PC    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMLDA PC    VDD   PC    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMLDB PC    VDD   PC    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2

* Dominant pole of the booster loop at its own output
XCPC  PC    VDD   sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Reference VDD - 0.6 V: 0.8 uA (a narrow NB sink) through 760 kOhm of poly
XRREF VDD   PREF  VSS  sky130_fd_pr__res_high_po w=0.35 l=820
XMREF PREF  NB    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2

.ends sutter_integrator
