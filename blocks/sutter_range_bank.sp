* ===========================================================================
* sutter_range_bank.sp   range capacitors, range switch and park bias
* ===========================================================================

.subckt sutter_range_bank VDD VSS INT RANGE NB

* The kit sets scale=1u, so ad and as are written in um^2 and pd and ps in
* um. A value with a p or u suffix would be scaled twice and give no junction.

* ---------------------------------------------------------------------------
* C_a, always on INT
* ---------------------------------------------------------------------------
XCA   INT VSS sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 $ 66.1 fF, sized for 9.9 mV/fC at tt on the extracted channel

* ---------------------------------------------------------------------------
* C_b, switched onto INT in the low range
* ---------------------------------------------------------------------------
XCB1  CB  VSS sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 $ same unit as C_a
XCB2  CB  VSS sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 $ same unit as C_a
XCB3  CB  VSS sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 $ same unit as C_a

* Non-MIM part of C_b. The switched capacitance besides the three MIM units
* must equal three times C_p, the fixed non-MIM capacitance on INT, so that
* the range ratio stays at 4 over the MIM corners. The count is set on the
* extracted layout in the range bank testbench, where the wiring and plate
* fringe on CB already supply about 40 fF. Each unit adds about 2.4 fF there
* with its share of the gate bar, so 1 fF more C_p takes one and a quarter
* units. Twenty-nine units give 1.00 times 3 C_p at tt.
XMC01 VSS CB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.6 ad=0.6 as=0.6 pd=3.2 ps=3.2    $ 2 fF unit
XMC02 VSS CB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.6 ad=0.6 as=0.6 pd=3.2 ps=3.2    $ 2 fF unit
XMC03 VSS CB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.6 ad=0.6 as=0.6 pd=3.2 ps=3.2    $ 2 fF unit
XMC04 VSS CB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.6 ad=0.6 as=0.6 pd=3.2 ps=3.2    $ 2 fF unit
XMC05 VSS CB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.6 ad=0.6 as=0.6 pd=3.2 ps=3.2    $ 2 fF unit
XMC06 VSS CB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.6 ad=0.6 as=0.6 pd=3.2 ps=3.2    $ 2 fF unit
XMC07 VSS CB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.6 ad=0.6 as=0.6 pd=3.2 ps=3.2    $ 2 fF unit
XMC08 VSS CB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.6 ad=0.6 as=0.6 pd=3.2 ps=3.2    $ 2 fF unit
XMC09 VSS CB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.6 ad=0.6 as=0.6 pd=3.2 ps=3.2    $ 2 fF unit
XMC10 VSS CB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.6 ad=0.6 as=0.6 pd=3.2 ps=3.2    $ 2 fF unit
XMC11 VSS CB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.6 ad=0.6 as=0.6 pd=3.2 ps=3.2    $ 2 fF unit
XMC12 VSS CB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.6 ad=0.6 as=0.6 pd=3.2 ps=3.2    $ 2 fF unit
XMC13 VSS CB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.6 ad=0.6 as=0.6 pd=3.2 ps=3.2    $ 2 fF unit
XMC14 VSS CB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.6 ad=0.6 as=0.6 pd=3.2 ps=3.2    $ 2 fF unit
XMC15 VSS CB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.6 ad=0.6 as=0.6 pd=3.2 ps=3.2    $ 2 fF unit
XMC16 VSS CB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.6 ad=0.6 as=0.6 pd=3.2 ps=3.2    $ 2 fF unit
XMC17 VSS CB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.6 ad=0.6 as=0.6 pd=3.2 ps=3.2    $ 2 fF unit
XMC18 VSS CB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.6 ad=0.6 as=0.6 pd=3.2 ps=3.2    $ 2 fF unit
XMC19 VSS CB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.6 ad=0.6 as=0.6 pd=3.2 ps=3.2    $ 2 fF unit
XMC20 VSS CB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.6 ad=0.6 as=0.6 pd=3.2 ps=3.2    $ 2 fF unit
XMC21 VSS CB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.6 ad=0.6 as=0.6 pd=3.2 ps=3.2    $ 2 fF unit
XMC22 VSS CB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.6 ad=0.6 as=0.6 pd=3.2 ps=3.2    $ 2 fF unit
XMC23 VSS CB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.6 ad=0.6 as=0.6 pd=3.2 ps=3.2    $ 2 fF unit
XMC24 VSS CB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.6 ad=0.6 as=0.6 pd=3.2 ps=3.2    $ 2 fF unit
XMC25 VSS CB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.6 ad=0.6 as=0.6 pd=3.2 ps=3.2    $ 2 fF unit
XMC26 VSS CB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.6 ad=0.6 as=0.6 pd=3.2 ps=3.2    $ 2 fF unit
XMC27 VSS CB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.6 ad=0.6 as=0.6 pd=3.2 ps=3.2    $ 2 fF unit
XMC28 VSS CB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.6 ad=0.6 as=0.6 pd=3.2 ps=3.2    $ 2 fF unit
XMC29 VSS CB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.6 ad=0.6 as=0.6 pd=3.2 ps=3.2    $ 2 fF unit

* ---------------------------------------------------------------------------
* Range switch
* ---------------------------------------------------------------------------
* The PMOS carries C_b alone at slow_cold, where body effect turns the NMOS
* off for INT above about 1.4 V. The NMOS covers fast_hot near 1.5 V.
XSP   INT RANGEB CB  VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2     $ W/L 8, PMOS alone under 1.5 ns at slow_cold
XSN   INT ON     CB  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2     $ fast_hot low baseline, small to keep C_p down

* ---------------------------------------------------------------------------
* Park switch and park voltage
* ---------------------------------------------------------------------------
XPK   CB  ON     PARK VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2    $ static, tens of kOhm suffice

* Two stacked V_GS follow the INT baseline over the corners (1.85 V at tt).
XPS   PREF NB    VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.3 as=0.3 pd=2.2 ps=2.2    $ NB sink, 0.5 uA
XPR   PREF PREF  VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2    $ mirror input
XPO   PARK PREF  VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2    $ 0.5 uA into the stack
XDT   PARK PARK  MID  MID sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2    $ isolated p-well, body at source
XDB   MID  MID   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2    $ sets the lower V_GS

* ---------------------------------------------------------------------------
* RANGE decode
* ---------------------------------------------------------------------------
XI1P  RANGEB RANGE  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2    $ static decode, near-minimum
XI1N  RANGEB RANGE  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2    $ static decode, near-minimum
XI2P  ON     RANGEB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2    $ drives two small gates
XI2N  ON     RANGEB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2    $ drives two small gates

.ends sutter_range_bank
