* ==========================================================================
* sutter_bias_tree.sp   reference mirrors and bias lines
* ==========================================================================

.subckt sutter_bias_tree VDD VSS IREF NB PB3 PBN NSF CLAMP

* --------------------------------------------------------------------------
* Reference and NB line
* --------------------------------------------------------------------------

* reference diode, same L and 1 uA/um as the NB consumers
XN0    IREF IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=6 as=6 pd=21.2 ps=21.2

* NB filter, 1 MOhm on about 7 pF, corner near 20 kHz. The drains of the
* PB3 and PBN feeds and of the integrator's NB sinks follow VDD, and their
* overlap couples it into NB, which moves M3's current. The MIM units lie
* over the MOS capacitors.
XRNB   IREF NB VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XCNB   VSS NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=20 ad=24 as=24 pd=81.2 ps=81.2
XCNBb  VSS NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=20 ad=24 as=24 pd=81.2 ps=81.2
XCNBc  NB VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCNBd  NB VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* --------------------------------------------------------------------------
* PB3 line
* --------------------------------------------------------------------------

* 2 uA feed, five times the reference length for area
XN1    p3_diode NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10.3 l=20 ad=6.18 as=6.18 pd=21.8 ps=21.8

* diode of ten units of one M3 section, 200 um^2 for matching
XP1a   p3_diode p3_diode VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
XP1b   p3_diode p3_diode VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
XP1c   p3_diode p3_diode VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
XP1d   p3_diode p3_diode VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
XP1e   p3_diode p3_diode VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
XP1f   p3_diode p3_diode VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
XP1g   p3_diode p3_diode VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
XP1h   p3_diode p3_diode VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
XP1i   p3_diode p3_diode VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
XP1j   p3_diode p3_diode VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2

* PB3 filter, 3 MOhm and about 14 pF, corner near 4 kHz. M3 turns any
* difference between PB3 and VDD into current on INT, so the line must move
* with VDD as one node. The resistor is drawn over an n-well on VDD, and
* four MIM units over the MOS capacitors outweigh the line's wiring to VSS.
XRP3   p3_diode PB3 VDD sky130_fd_pr__res_high_po w=0.35 l=3000
XCP3a  VDD PB3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=80 l=20 ad=48 as=48 pd=161.2 ps=161.2
XCP3b  VDD PB3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=80 l=20 ad=48 as=48 pd=161.2 ps=161.2
XCP3c  PB3 VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCP3d  PB3 VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCP3e  PB3 VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCP3f  PB3 VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* --------------------------------------------------------------------------
* PBN line
* --------------------------------------------------------------------------

* 1 uA feed, five times the reference length
XN2    pn_diode NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5.2 l=20 ad=3.12 as=3.12 pd=11.6 ps=11.6
* W/L of a twelfth of the booster load, kept wider than 1 um to avoid the narrow-width shift
XP2    pn_diode pn_diode VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1.2 as=1.2 pd=5.2 ps=5.2

* PBN filter, 3 MOhm and about 15 pF, corner near 3.5 kHz, drawn as PB3's
XRPN   pn_diode PBN VDD sky130_fd_pr__res_high_po w=0.35 l=3000
XCPNa  VDD PBN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=80 l=20 ad=48 as=48 pd=161.2 ps=161.2
XCPNb  VDD PBN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=80 l=20 ad=48 as=48 pd=161.2 ps=161.2
XCPNc  PBN VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCPNd  PBN VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCPNe  PBN VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCPNf  PBN VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* --------------------------------------------------------------------------
* Constant-gm cell and NSF line
* --------------------------------------------------------------------------

* unity mirror, long for low drain sensitivity
XP20   NSF cell_p VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
XP21   cell_p cell_p VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2

* NSF diode, 28.5 follower sinks at the same density
XN20   NSF NSF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=114 l=10 ad=68.4 as=68.4 pd=229.2 ps=229.2

* NSF filter, two MIM units over XN20, against what reaches the cell's 10 nA
* node from the start circuit and the mirror
XCNSF  NSF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCNSFb NSF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* K = 4 against XN20, body tied to source in its own p-well
XN21   cell_casc NSF cell_source cell_source sky130_fd_pr__nfet_g5v0d10v5 w=456 l=10 ad=273.6 as=273.6 pd=913.2 ps=913.2

* Cascode from the reference. Without it XN21's wide drain loaded cell_p,
* which then lagged VDD and coupled it into NSF (0.14 V/V at 20 kHz). The
* gate is IREF, which equals NB at DC, so that cell_p's swing does not
* reach NB. XN21's drain sits near 0.3 V at tt.
XN22   cell_p IREF cell_casc VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2

* sets the cell current, about 10 nA
XRGM   cell_source VSS VSS sky130_fd_pr__res_high_po w=0.35 l=8400

* --------------------------------------------------------------------------
* Start-up and CLAMP
* --------------------------------------------------------------------------

* Start current of about 20 nA, two to three cell currents. START follows
* the cell and is never latched, so the start current comes back whenever
* the cell falls short. Switched by CLAMP, the cell collapsed when the start
* current stopped with the reference still rising, and took 9 ms to recover
* (2 of 30 samples).
XN30   cell_p START start1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2
XN31a  start1 NB start2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XN31b  start2 NB start3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XN31c  start3 NB VSS    VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04

* START pull-up, the same 200 um chain as CLAMP's, gate on IREF as CLAMP's
XP60   stpull1  IREF VDD      VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XP61   stpull2  IREF stpull1  VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XP62   stpull3  IREF stpull2  VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XP63   stpull4  IREF stpull3  VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XP64   stpull5  IREF stpull4  VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XP65   stpull6  IREF stpull5  VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XP66   stpull7  IREF stpull6  VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XP67   stpull8  IREF stpull7  VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XP68   stpull9  IREF stpull8  VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XP69   START    IREF stpull9  VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04

* START pull-down, ten cell currents, waits for NB as CLAMP's does
XN60   START NSF start_tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=60 as=60 pd=201.2 ps=201.2
XN61   start_tail NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2

* Weak pull-up of 25 to 80 nA, one 200 um long device split at the model's
* 20 um limit. Its gate on the reference makes it stronger while the
* reference is off. The gate is IREF and not NB, because the chain's gate
* capacitance to its channel on VDD moved NB by 19 mV/V behind the NB filter.
XP40   pullup1  IREF VDD      VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XP41   pullup2  IREF pullup1  VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XP42   pullup3  IREF pullup2  VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XP43   pullup4  IREF pullup3  VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XP44   pullup5  IREF pullup4  VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XP45   pullup6  IREF pullup5  VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XP46   pullup7  IREF pullup6  VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XP47   pullup8  IREF pullup7  VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XP48   pullup9  IREF pullup8  VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XP49   CLAMP    IREF pullup9  VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04

* release pull-down, about ten cell currents
XN40   CLAMP NSF clamp_tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=60 as=60 pd=201.2 ps=201.2

* The cell can start from leakage before IREF arrives (seen at fast_hot), so
* the pull-down also waits for NB to hold G clamped until the reference is up.
XN41   clamp_tail NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2

* Release latch. Once CLAMP falls through the inverter's threshold, XN42
* holds it at VSS with microamps, so a dip of NSF during the loop's own
* settling can never raise it again (it did, five times, without the latch).
* XCUP lifts CLAMP with the supply ramp, so that the inverter starts with
* clamp_b low and the latch open.
XP50   clamp_b CLAMP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
XN50   clamp_b CLAMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
XN42   CLAMP clamp_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
XCUP   CLAMP VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* --------------------------------------------------------------------------
* Wire loads (estimates)
* --------------------------------------------------------------------------

* PB3 and PBN run to the integrator over a met1 strip on VDD, so that most
* of their wiring capacitance moves with VDD. At 20 fF to VSS, PB3's wiring
* alone put 4.5% of the supply ripple on OUT near 20 kHz at fast_hot.
CWNB   NB         VSS 40f
CWP3   PB3        VDD 15f
CWP3S  PB3        VSS 5f
CWPN   PBN        VDD 15f
CWPNS  PBN        VSS 5f
CWNSF  NSF        VSS 20f
CWCL   CLAMP      VSS 10f
CWIR   IREF       VSS 10f
CWD3   p3_diode   VSS 5f
CWDN   pn_diode   VSS 5f
CWCP   cell_p     VSS 5f
CWCC   cell_casc  VSS 3f
CWCT   clamp_tail VSS 5f
CWCB   clamp_b    VSS 3f
CWST   START      VSS 5f

.ends sutter_bias_tree
