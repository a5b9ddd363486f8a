sutter-charge trim load: a code shifted in by the register's RTL after power-up
* ---------------------------------------------------------------------------
* trim_load.sp   register RTL loads a trim code, SOUT steps
* ---------------------------------------------------------------------------
.include ../blocks/sutter_channel.sp
.include ../blocks/sutter_column.sp
.include frontend.sp

* ---------------------------------------------------------------------------
* Frame and serial timing
* ---------------------------------------------------------------------------
* Two channels of the register. Channel 0 drives column A with code 52
* (110100, 11 if its bits were reversed), channel 1 gets 21, so a frame
* shifted by one bit or into the wrong stage gives another code. SCLK is
* 25 MHz, SDI and LOAD change on its falling edges.
.param load_code = 52
.param next_code = 21
.param frame     = {64*next_code + load_code}
.param tbit      = 40n
.param tedge     = 0.3n
.param tshift    = 2m
.param tload     = {tshift + 12*tbit}
.func  bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}
.func  sdi(k)       {dvdd*bit(frame, 11 - k)}

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
VDD   VDD   0 dc {vdd}  pwl(0 0 100u {vdd})
VDVDD DVDD  0 dc {dvdd} pwl(0 0 100u {dvdd})

* ---------------------------------------------------------------------------
* Serial port
* ---------------------------------------------------------------------------
* RST_N rises with DVDD and is pulsed low at 102 us. Icarus sees no
* negedge on a reset that is low from the start, so the pulse is needed.
VRST  RST_N 0 pwl(0 0 100u {dvdd} 102u {dvdd} {102u + tedge} 0 104u 0 {104u + tedge} {dvdd})
VSCLK SCLK  0 pulse(0 {dvdd} {tshift + tbit/2} {tedge} {tedge} {tbit/2 - tedge} {tbit} 13)
VLOAD LOAD  0 pwl(0 0 {tload} 0 {tload + tedge} {dvdd} {tload + tbit} {dvdd} {tload + tbit + tedge} 0)
VSDI  SDI   0 pwl(0 {sdi(0)}
+ {tshift +  1*tbit} {sdi(0)}  {tshift +  1*tbit + tedge} {sdi(1)}
+ {tshift +  2*tbit} {sdi(1)}  {tshift +  2*tbit + tedge} {sdi(2)}
+ {tshift +  3*tbit} {sdi(2)}  {tshift +  3*tbit + tedge} {sdi(3)}
+ {tshift +  4*tbit} {sdi(3)}  {tshift +  4*tbit + tedge} {sdi(4)}
+ {tshift +  5*tbit} {sdi(4)}  {tshift +  5*tbit + tedge} {sdi(5)}
+ {tshift +  6*tbit} {sdi(5)}  {tshift +  6*tbit + tedge} {sdi(6)}
+ {tshift +  7*tbit} {sdi(6)}  {tshift +  7*tbit + tedge} {sdi(7)}
+ {tshift +  8*tbit} {sdi(7)}  {tshift +  8*tbit + tedge} {sdi(8)}
+ {tshift +  9*tbit} {sdi(8)}  {tshift +  9*tbit + tedge} {sdi(9)}
+ {tshift + 10*tbit} {sdi(9)}  {tshift + 10*tbit + tedge} {sdi(10)}
+ {tshift + 11*tbit} {sdi(10)} {tshift + 11*tbit + tedge} {sdi(11)}
+ {tshift + 12*tbit} {sdi(11)} {tshift + 12*tbit + tedge} 0)

* ---------------------------------------------------------------------------
* Register in Icarus
* ---------------------------------------------------------------------------
* The input bridge has one threshold at DVDD/2. A band between two
* thresholds gives X on SCLK's edges, and Icarus counts 0 to X and X to 1
* as two rising edges. The output vector is SDO, then CODE MSB first.
AIN   [SCLK RST_N SDI LOAD] [D_SCLK D_RST_N D_SDI D_LOAD] port_in
AREG  [D_SCLK D_RST_N D_SDI D_LOAD]
+     [D_SDO D_CODE11 D_CODE10 D_CODE9 D_CODE8 D_CODE7 D_CODE6
+      D_CODE5 D_CODE4 D_CODE3 D_CODE2 D_CODE1 D_CODE0] trim_register
AOUT  [D_SDO D_CODE11 D_CODE10 D_CODE9 D_CODE8 D_CODE7 D_CODE6
+      D_CODE5 D_CODE4 D_CODE3 D_CODE2 D_CODE1 D_CODE0]
+     [SDO Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0] port_out

.model port_in       adc_bridge in_low={dvdd/2} in_high={dvdd/2}
.model port_out      dac_bridge out_low=0 out_high={dvdd} t_rise={tedge} t_fall={tedge}
.model trim_register d_cosim    simulation="ivlng" sim_args=["trim_register"]

* ---------------------------------------------------------------------------
* Channel 0's outputs to column A
* ---------------------------------------------------------------------------
* 4.7 kOhm stands for a sky130hd dfrtp_1 output at tt, whose Liberty
* transition slopes give about 6 kOhm pulling up and 3 kOhm pulling down.
* 20 fF is the route to the column. The DAC's gates are in its netlist.
RQ5   Q5    A5    4.7k
RQ4   Q4    A4    4.7k
RQ3   Q3    A3    4.7k
RQ2   Q2    A2    4.7k
RQ1   Q1    A1    4.7k
RQ0   Q0    A0    4.7k
CA5   A5    0     20f
CA4   A4    0     20f
CA3   A3    0     20f
CA2   A2    0     20f
CA1   A1    0     20f
CA0   A0    0     20f

* ---------------------------------------------------------------------------
* Columns
* ---------------------------------------------------------------------------
* A: code from the register. B: load_code held by a source. C: code 32
* held by a source. B minus C is the static step that A must make.
XFEA  VDD   INA RNGA IREFA SOUTA bench_frontend_ramp level=0 ileak=1n
XCOA  VDD 0 DVDD INA RNGA IREFA A5 A4 A3 A2 A1 A0 OUTA SOUTA sutter_column

XFEB  VDD   INB RNGB IREFB SOUTB bench_frontend_ramp level=0 ileak=1n
XCDB  DVDD  B5 B4 B3 B2 B1 B0 bench_code code={load_code}
XCOB  VDD 0 DVDD INB RNGB IREFB B5 B4 B3 B2 B1 B0 OUTB SOUTB sutter_column

XFEC  VDD   INC RNGC IREFC SOUTC bench_frontend_ramp level=0 ileak=1n
XCDC  DVDD  C5 C4 C3 C2 C1 C0 bench_code code=32
XCOC  VDD 0 DVDD INC RNGC IREFC C5 C4 C3 C2 C1 C0 OUTC SOUTC sutter_column

.control
set num_threads=1

* RTL compiled into the run's folder
* d_cosim opens the compiled file only when the transient starts, so it
* can be built here. A failed build leaves no file, and ngspice then logs
* "Unable to open input file", which voids the run. The iverilog found
* first on PATH must match the vvp that ngspice's ivlng loads (13.0),
* because /usr/bin/iverilog 12.0 writes a file that vvp 13.0 refuses.
shell iverilog -g2012 -P sutter_trim_register.CHANNELS=2 -o trim_register $ROOT/rtl/sutter_trim_register.sv

* 2 ms for the column to settle, as in the other column benches, then the
* frame and 150 us, 16 of the filter's time constants
save v(dvdd) v(souta) v(soutb) v(soutc) v(a5) v(a4) v(a3) v(a2) v(a1) v(a0)
+ v(q11) v(q10) v(q9) v(q8) v(q7) v(q6)
tran 1u 2.16m 0 5u uic

* code at column A's pins after the reset and at the end, channel 1's code
let last = length(v(souta)) - 1
let half = 0.5 * v(dvdd)[last]
meas tran r5 find v(a5) at=1.99m
meas tran r4 find v(a4) at=1.99m
meas tran r3 find v(a3) at=1.99m
meas tran r2 find v(a2) at=1.99m
meas tran r1 find v(a1) at=1.99m
meas tran r0 find v(a0) at=1.99m
let reset_code = 32*(r5 gt half) + 16*(r4 gt half) + 8*(r3 gt half) + 4*(r2 gt half) + 2*(r1 gt half) + (r0 gt half)
let loaded_code = 32*(v(a5)[last] gt half) + 16*(v(a4)[last] gt half) + 8*(v(a3)[last] gt half)
+ + 4*(v(a2)[last] gt half) + 2*(v(a1)[last] gt half) + (v(a0)[last] gt half)
let loaded_next_code = 32*(v(q11)[last] gt half) + 16*(v(q10)[last] gt half) + 8*(v(q9)[last] gt half)
+ + 4*(v(q8)[last] gt half) + 2*(v(q7)[last] gt half) + (v(q6)[last] gt half)

* SOUT in mV from a round level near C's, because meas keeps six digits
let level = 0.01 * floor(100 * v(soutc)[last])
let souta_mv = 1000 * (v(souta) - level)
let soutb_mv = 1000 * (v(soutb) - level)
let soutc_mv = 1000 * (v(soutc) - level)

* baselines before the frame and after the filter has settled
meas tran before_a avg souta_mv from=1.98m to=2m
meas tran before_c avg soutc_mv from=1.98m to=2m
meas tran after_a  avg souta_mv from=2.14m to=2.16m
meas tran after_b  avg soutb_mv from=2.14m to=2.16m
meas tran after_c  avg soutc_mv from=2.14m to=2.16m

* step against the static pair, load_code being 52
let loaded_step_mv = after_a - before_a
let expected_step_mv = after_b - after_c
let lsb_mv = expected_step_mv / (52 - 32)
let load_error_lsb = abs(loaded_step_mv - expected_step_mv) / lsb_mv
let reset_offset_lsb = abs(before_a - before_c) / lsb_mv
let reference_drift_lsb = abs(after_c - before_c) / lsb_mv
print reset_code loaded_code loaded_next_code
print loaded_step_mv expected_step_mv lsb_mv load_error_lsb reset_offset_lsb reference_drift_lsb
.endc
.end
