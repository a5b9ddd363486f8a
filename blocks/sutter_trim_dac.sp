* ---------------------------------------------------------------------------
* sutter_trim_dac.sp   six-bit baseline trim DAC with level shifters
* ---------------------------------------------------------------------------
* Junctions: contacted diffusion 0.6 um long, so ad = as = 0.6 W, pd = ps = 2 (W + 0.6).
* Bias line: NB (nfet L = 4 sinks, 1 uA per um of W).

.subckt sutter_trim_dac VDD VSS DVDD CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 TRIM NB

* ---------------------------------------------------------------------------
* DVDD detector
* ---------------------------------------------------------------------------
* DET is pulled low by DVDD against a copy of the unit current, so ABSENT
* is high only while DVDD is below about one NMOS threshold. The first
* inverter is long, because DET passes mid-supply slowly on a DVDD ramp.
XDPa  DET1    FEED    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.3 as=0.3 pd=2.2 ps=2.2
XDPb  DET     FEED    DET1  VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.3 as=0.3 pd=2.2 ps=2.2
XDN   DET     DVDD    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=2.04 ps=2.04
XDI1P PRESENT DET     VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.252 as=0.252 pd=2.04 ps=2.04
XDI1N PRESENT DET     VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.252 as=0.252 pd=2.04 ps=2.04
XDI2P ABSENT  PRESENT VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88
XDI2N ABSENT  PRESENT VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04

* ---------------------------------------------------------------------------
* Level shifters
* ---------------------------------------------------------------------------
* The DVDD inverters use l = 0.5, because an l = 0.15 pfet_01v8 leaked
* 35 nA from DVDD at fast_hot. The 2/0.5 pull-downs overpower the 0.42/1
* latch at DVDD = 1.6 V, ss, -40 C. While DVDD is absent, X5F and its kin
* force code 32, zero trim.

* bit 5, held at 1 while DVDD is absent
X5IN  CB5   CODE5 VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04
X5IP  CB5   CODE5 DVDD  DVDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88
X5N1  QB5   CODE5 VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
X5N2  Q5    CB5   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
X5P1  QB5   Q5    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=2.04 ps=2.04
X5P2  Q5    QB5   VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=2.04 ps=2.04
X5F   QB5    ABSENT VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04

* bit 4, held at 0 while DVDD is absent
X4IN  CB4   CODE4 VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04
X4IP  CB4   CODE4 DVDD  DVDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88
X4N1  QB4   CODE4 VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
X4N2  Q4    CB4   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
X4P1  QB4   Q4    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=2.04 ps=2.04
X4P2  Q4    QB4   VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=2.04 ps=2.04
X4F   Q4    ABSENT VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04

* bit 3, held at 0 while DVDD is absent
X3IN  CB3   CODE3 VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04
X3IP  CB3   CODE3 DVDD  DVDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88
X3N1  QB3   CODE3 VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
X3N2  Q3    CB3   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
X3P1  QB3   Q3    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=2.04 ps=2.04
X3P2  Q3    QB3   VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=2.04 ps=2.04
X3F   Q3    ABSENT VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04

* bit 2, held at 0 while DVDD is absent
X2IN  CB2   CODE2 VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04
X2IP  CB2   CODE2 DVDD  DVDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88
X2N1  QB2   CODE2 VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
X2N2  Q2    CB2   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
X2P1  QB2   Q2    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=2.04 ps=2.04
X2P2  Q2    QB2   VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=2.04 ps=2.04
X2F   Q2    ABSENT VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04

* bit 1, held at 0 while DVDD is absent
X1IN  CB1   CODE1 VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04
X1IP  CB1   CODE1 DVDD  DVDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88
X1N1  QB1   CODE1 VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
X1N2  Q1    CB1   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
X1P1  QB1   Q1    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=2.04 ps=2.04
X1P2  Q1    QB1   VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=2.04 ps=2.04
X1F   Q1    ABSENT VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04

* bit 0, held at 0 while DVDD is absent
X0IN  CB0   CODE0 VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04
X0IP  CB0   CODE0 DVDD  DVDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88
X0N1  QB0   CODE0 VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
X0N2  Q0    CB0   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
X0P1  QB0   Q0    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=2.04 ps=2.04
X0P2  Q0    QB0   VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=2.04 ps=2.04
X0F   Q0    ABSENT VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04

* ---------------------------------------------------------------------------
* Unit current
* ---------------------------------------------------------------------------
* About 0.5 uA from a sink of the bias tree's diode size under 380 kOhm.
* The degeneration cuts the current error from V_T mismatch, its own and
* that of the bias tree's diode, about fourfold.
XN1   FEED  NB    SINK  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=6 as=6 pd=21.2 ps=21.2
XRS   SINK  VSS   VSS  sky130_fd_pr__res_high_po w=0.35 l=380

* Diode of eight source widths, so each bit source carries near 70 nA
* (w = 4 runs about 12% above its share of the diode's width)
XPDa  FEED1 FEED  VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=32 l=20 ad=19.2 as=19.2 pd=65.2 ps=65.2
XPDb  FEED  FEED  FEED1 VDD  sky130_fd_pr__pfet_g5v0d10v5 w=32 l=20 ad=19.2 as=19.2 pd=65.2 ps=65.2

* ---------------------------------------------------------------------------
* Bit sources
* ---------------------------------------------------------------------------
* Six equal sources, so the weights come from the tap string and not from
* device widths. Two l = 20 sections, 320 um^2 a source, keep a source's
* current error near 1%.
XS5a  S5M   FEED  VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=2.4 as=2.4 pd=9.2 ps=9.2
XS5b  S5    FEED  S5M   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=2.4 as=2.4 pd=9.2 ps=9.2
XS4a  S4M   FEED  VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=2.4 as=2.4 pd=9.2 ps=9.2
XS4b  S4    FEED  S4M   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=2.4 as=2.4 pd=9.2 ps=9.2
XS3a  S3M   FEED  VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=2.4 as=2.4 pd=9.2 ps=9.2
XS3b  S3    FEED  S3M   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=2.4 as=2.4 pd=9.2 ps=9.2
XS2a  S2M   FEED  VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=2.4 as=2.4 pd=9.2 ps=9.2
XS2b  S2    FEED  S2M   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=2.4 as=2.4 pd=9.2 ps=9.2
XS1a  S1M   FEED  VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=2.4 as=2.4 pd=9.2 ps=9.2
XS1b  S1    FEED  S1M   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=2.4 as=2.4 pd=9.2 ps=9.2
XS0a  S0M   FEED  VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=2.4 as=2.4 pd=9.2 ps=9.2
XS0b  S0    FEED  S0M   VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=2.4 as=2.4 pd=9.2 ps=9.2

* ---------------------------------------------------------------------------
* Current switches
* ---------------------------------------------------------------------------
* A set bit sends its current into its tap, a clear one straight into the
* stack, so the stack's current and level never move with the code
XW5A  LEVEL QB5   S5    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2
XW5B  STACK Q5    S5    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2
XW4A  T4    QB4   S4    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2
XW4B  STACK Q4    S4    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2
XW3A  T3    QB3   S3    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2
XW3B  STACK Q3    S3    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2
XW2A  T2    QB2   S2    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2
XW2B  STACK Q2    S2    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2
XW1A  T1    QB1   S1    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2
XW1B  STACK Q1    S1    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2
XW0A  T0    QB0   S0    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2
XW0B  STACK Q0    S0    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2

* ---------------------------------------------------------------------------
* Tap string
* ---------------------------------------------------------------------------
* Bit k enters the string 2^k sections above the stack. The top tap is
* LEVEL, which carries no DC current, so it sits above the stack by the
* sum of each set bit's current times its tap's resistance. Each section
* is 1 um short of its multiple of 11 um, because its heads add about
* 1 um of body. A unit section is near 11 kOhm, for an LSB near 0.76 mV
* at tt.
XRT0  T0    STACK VSS  sky130_fd_pr__res_high_po w=0.35 l=10
XRT1  T1    T0    VSS  sky130_fd_pr__res_high_po w=0.35 l=10
XRT2  T2    T1    VSS  sky130_fd_pr__res_high_po w=0.35 l=21
XRT3  T3    T2    VSS  sky130_fd_pr__res_high_po w=0.35 l=43
XRT4  T4    T3    VSS  sky130_fd_pr__res_high_po w=0.35 l=87
XRT5  LEVEL T4    VSS  sky130_fd_pr__res_high_po w=0.35 l=175

* ---------------------------------------------------------------------------
* Level
* ---------------------------------------------------------------------------
* Two NMOS diodes in weak inversion, the upper one with body effect as in
* the OTA pair, so that the pair's tail stays between 0.5 and 0.75 V over
* the corners. At about 20 per volt of g_m / I, a 2% error of the stack
* current moves each diode by only 1 mV.
XD1   STACK STACK MID   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=50 l=2 ad=30 as=30 pd=101.2 ps=101.2
XD2   MID   MID   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=50 l=2 ad=30 as=30 pd=101.2 ps=101.2

* ---------------------------------------------------------------------------
* Filter
* ---------------------------------------------------------------------------
* 2 MOhm on 4.7 pF of NMOS gate, corner near 16 kHz, far below the
* shaper's band, so neither the sources' noise nor a code step reaches SUM
XRF   LEVEL TRIM  VSS  sky130_fd_pr__res_high_po w=0.35 l=2000
XCFa  VSS   TRIM  VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=40 l=20 ad=24 as=24 pd=81.2 ps=81.2
XCFb  VSS   TRIM  VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=40 l=20 ad=24 as=24 pd=81.2 ps=81.2

* ---------------------------------------------------------------------------
* Wire loads (estimates)
* ---------------------------------------------------------------------------
CWFEED  FEED  VSS  10f
CWLEVEL LEVEL VSS  8f
CWTAPS  T2    VSS  5f
CWDET   DET   VSS  2f
CWABS   ABSENT VSS 10f
CWQ5    Q5    VSS  3f
CWQB5   QB5   VSS  3f
CWQ4    Q4    VSS  3f
CWQB4   QB4   VSS  3f
CWQ3    Q3    VSS  3f
CWQB3   QB3   VSS  3f
CWQ2    Q2    VSS  3f
CWQB2   QB2   VSS  3f
CWQ1    Q1    VSS  3f
CWQB1   QB1   VSS  3f
CWQ0    Q0    VSS  3f
CWQB0   QB0   VSS  3f
CWSTACK STACK VSS  8f
CWMID   MID   VSS  3f
CWSINK  SINK  VSS  3f
CWTRIM  TRIM  VSS  10f

.ends sutter_trim_dac
