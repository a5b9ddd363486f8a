* ==========================================================================
* sutter_bias_tree.sp   reference mirrors and bias lines
* ==========================================================================

.subckt sutter_bias_tree VDD VSS IREF NB PB3 PBN NSF CLAMP

* --------------------------------------------------------------------------
* Reference and NB line
* --------------------------------------------------------------------------

* reference diode, same L and 1 uA/um as the NB consumers
XN0    IREF IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=6 as=6 pd=21.2 ps=21.2

* NB filter, 1 MOhm on the gate capacitance of XCNB
XRNB   IREF NB VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XCNB   VSS NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=20 ad=24 as=24 pd=81.2 ps=81.2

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

* PB3 filter, 3 MOhm and about 7 pF, corner 7 to 9 kHz
XRP3   p3_diode PB3 VSS sky130_fd_pr__res_high_po w=0.35 l=3000
XCP3a  VDD PB3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=80 l=20 ad=48 as=48 pd=161.2 ps=161.2
XCP3b  VDD PB3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=80 l=20 ad=48 as=48 pd=161.2 ps=161.2

* --------------------------------------------------------------------------
* PBN line
* --------------------------------------------------------------------------

* 1 uA feed, five times the reference length
XN2    pn_diode NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5.2 l=20 ad=3.12 as=3.12 pd=11.6 ps=11.6
* W/L of a twelfth of the booster load, kept wider than 1 um to avoid the narrow-width shift
XP2    pn_diode pn_diode VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1.2 as=1.2 pd=5.2 ps=5.2

* PBN filter, 3 MOhm and about 8 pF, corner 6 to 7.5 kHz
XRPN   pn_diode PBN VSS sky130_fd_pr__res_high_po w=0.35 l=3000
XCPNa  VDD PBN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=80 l=20 ad=48 as=48 pd=161.2 ps=161.2
XCPNb  VDD PBN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=80 l=20 ad=48 as=48 pd=161.2 ps=161.2

* --------------------------------------------------------------------------
* Constant-gm cell and NSF line
* --------------------------------------------------------------------------

* unity mirror, long for low drain sensitivity
XP20   NSF cell_p VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2
XP21   cell_p cell_p VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2

* NSF diode, 28.5 follower sinks at the same density
XN20   NSF NSF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=114 l=10 ad=68.4 as=68.4 pd=229.2 ps=229.2
* K = 4 against XN20, body tied to source in its own p-well
XN21   cell_p NSF cell_source cell_source sky130_fd_pr__nfet_g5v0d10v5 w=456 l=10 ad=273.6 as=273.6 pd=913.2 ps=913.2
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

* START pull-up, the same 200 um chain as CLAMP's
XP60   stpull1  NB VDD      VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XP61   stpull2  NB stpull1  VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XP62   stpull3  NB stpull2  VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XP63   stpull4  NB stpull3  VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XP64   stpull5  NB stpull4  VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XP65   stpull6  NB stpull5  VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XP66   stpull7  NB stpull6  VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XP67   stpull8  NB stpull7  VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XP68   stpull9  NB stpull8  VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XP69   START    NB stpull9  VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04

* START pull-down, ten cell currents, waits for NB as CLAMP's does
XN60   START NSF start_tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=60 as=60 pd=201.2 ps=201.2
XN61   start_tail NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2

* Weak pull-up of 25 to 80 nA, one 200 um long device split at the model's
* 20 um limit. Its gate on NB makes it stronger while the reference is off.
XP40   pullup1  NB VDD      VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XP41   pullup2  NB pullup1  VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XP42   pullup3  NB pullup2  VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XP43   pullup4  NB pullup3  VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XP44   pullup5  NB pullup4  VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XP45   pullup6  NB pullup5  VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XP46   pullup7  NB pullup6  VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XP47   pullup8  NB pullup7  VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XP48   pullup9  NB pullup8  VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XP49   CLAMP    NB pullup9  VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04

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

CWNB   NB         VSS 40f
CWP3   PB3        VSS 20f
CWPN   PBN        VSS 20f
CWNSF  NSF        VSS 20f
CWCL   CLAMP      VSS 10f
CWIR   IREF       VSS 10f
CWD3   p3_diode   VSS 5f
CWDN   pn_diode   VSS 5f
CWCP   cell_p     VSS 5f
CWCT   clamp_tail VSS 5f
CWCB   clamp_b    VSS 3f
CWST   START      VSS 5f

.ends sutter_bias_tree
