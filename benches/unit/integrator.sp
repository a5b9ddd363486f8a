integrator unit testbench
* ===========================================================================
* integrator.sp   input booster loop of the integrator alone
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
* G from a replica of M1 at 0.2 uA
* ---------------------------------------------------------------------------
IG     vdd    g     0.2u
XG1    g      g     g1    0     sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
XG2    g1     g     g2    0     sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
XG3    g2     g     g3    0     sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
XG4    g3     g     0     0     sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
CG     g      0     10p

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
* PSENSE is joined to PX as in the channel. The loop is opened by a Tian
* probe in the IN to SENSE wire.
XINT   vdd    0     in    sense int   g     px    px    nb    pb3   pbn   sutter_integrator
VPR    sense  in    dc 0 ac 0
IPR    0      sense dc 0 ac 0

* ---------------------------------------------------------------------------
* Detector and INT hold
* ---------------------------------------------------------------------------
* The hold resistor takes the difference between the M3 and M1 currents, a
* few tens of nA, so INT stays within about 50 mV of the hold level.
CDET   in     0     1p
ILEAK  in     0     dc 1n
VHOLD  hold   0     dc 1.9
RHOLD  hold   int   1meg
CINT   int    0     300f

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Operating point
* ---------------------------------------------------------------------------
op
let in_v      = v(in)
let int_v     = v(int)
let px_v      = v(px)
let bo_v      = v(xint.bo)
let pc_v      = v(xint.pc)
let hold_na   = i(vhold)*1e9
print in_v int_v px_v bo_v pc_v hold_na

* ---------------------------------------------------------------------------
* Return ratio of the input booster loop
* ---------------------------------------------------------------------------
alter vpr acmag=1
ac dec 40 10 10g
alter vpr acmag=0
alter ipr acmag=1
ac dec 40 10 10g

let loop_in = -1 / (1 - 1 / (2 * (ac1.i(vpr) * ac2.v(sense) - ac1.v(sense) * ac2.i(vpr)) + ac1.v(sense) + ac2.i(vpr)))
let mag_in = abs(loop_in)
let phase_in = 180 / pi * cph(loop_in)
let dc_gain = mag_in[0]
meas ac crossover_hz when mag_in=1 fall=1
meas ac phase_at_crossover find phase_in when mag_in=1 fall=1
let pm_input_deg = 180 + phase_at_crossover
let crossover_mhz = crossover_hz/1e6
print dc_gain crossover_mhz pm_input_deg

.endc
.end
