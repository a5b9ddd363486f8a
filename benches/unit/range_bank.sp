range bank unit testbench
* ===========================================================================
* range_bank.sp   range bank capacitance, settling and park
* ===========================================================================

* ---------------------------------------------------------------------------
* Corner-dependent INT levels
* ---------------------------------------------------------------------------
* INT sits at the corner's baseline {vint} and at the top of its baseline
* window {vtop}, both given as parameters of each corner.

* Rest of the channel's C_p as the pulse ratio sees it. With 22.7 fF the
* switched ratio here reads 1.00 where the gain testbench's pulse ratio
* reads 4.03 at tt, both on the extracted bank. The 3 MHz probe of the gain
* testbench reads more, because the buffer's gate is only partly bootstrapped.
.param crest  = 22.7f

* ---------------------------------------------------------------------------
* Supply, bias and RANGE
* ---------------------------------------------------------------------------
VDD    vdd    0     {vdd}
INB    vdd    nb    10u
XNB    nb     nb    0     0     sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=6 as=6 pd=21.2 ps=21.2
VRNG   rngsrc 0     dc 0
RRNG   rngsrc range 10k

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
XBANK  vdd    0     int   range nb    sutter_range_bank

* ---------------------------------------------------------------------------
* INT hold, rest of C_p, probe and charge pulse
* ---------------------------------------------------------------------------
VHOLD  hold   0     dc {vint}
RHOLD  hold   int   100meg
CREST  int    0     {crest}
IAC    0      int   dc 0 ac 1
IPULSE int    0     pulse(0 8u 10n 1n 1n 9n 1)

* Window top as a node, for the control section
VTOP   top    0     dc {vtop}
RTOP   top    0     1meg

* Reference MIM unit for C_a at this corner
VREF   ref    0     dc {vint} ac 1
XREF   ref    0     sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Capacitance at INT, both ranges
* ---------------------------------------------------------------------------
* Scalars are carried between plots as shell variables. The leakage is
* positive when the bank drives current into INT.
op
let supply     = v(vdd)
let vint       = v(hold)
let vtop       = v(top)
let vpark_v    = v(xbank.park)
let leak_hi_pa = i(vhold)*1e12
let bank_ua    = (-i(vdd) - 10u)*1e6
print vpark_v leak_hi_pa bank_ua
set supply     = $&supply
set vint       = $&vint
set vtop       = $&vtop
ac lin 1 1meg 1meg
let c_a        = imag(-i(vref))/(2*pi*1e6)*1e15
let c_hi       = imag(1/v(int))/(2*pi*1e6)*1e15
set c_a        = $&c_a
set c_hi       = $&c_hi

alter vrng dc = $supply
op
let leak_lo_pa = i(vhold)*1e12
print leak_lo_pa
ac lin 1 1meg 1meg
let c_lo       = imag(1/v(int))/(2*pi*1e6)*1e15
set c_lo       = $&c_lo

let c_a_ff      = $c_a
let c_hi_ff     = $c_hi
let c_lo_ff     = $c_lo
let ratio       = c_lo_ff/c_hi_ff
let c_p_ff      = c_hi_ff - c_a_ff
let c_off_ff    = c_p_ff - @crest[capacitance]*1e15
let c_sw_ff     = c_lo_ff - c_hi_ff - 3*c_a_ff
let sw_over_3cp = c_sw_ff/(3*c_p_ff)
print c_a_ff c_hi_ff c_lo_ff ratio c_p_ff c_off_ff c_sw_ff sw_over_3cp

* ---------------------------------------------------------------------------
* Ratio at the top of the baseline window
* ---------------------------------------------------------------------------
alter vhold dc = $vtop
alter vref dc = $vtop
op
ac lin 1 1meg 1meg
let c_lo_top = imag(1/v(int))/(2*pi*1e6)*1e15
set c_lo_top = $&c_lo_top
alter vrng dc = 0
op
ac lin 1 1meg 1meg
let ratio_top = $c_lo_top/(imag(1/v(int))/(2*pi*1e6)*1e15)
print ratio_top

* ---------------------------------------------------------------------------
* Charge sharing through the switch, low range
* ---------------------------------------------------------------------------
* During the flat top both plates ramp together and the lag across the
* switch is tau I / C_int, so tau follows from the lag along the pulse. The
* decay after the pulse gives tau at the bottom of the swing.
alter vrng dc = $supply
save int xbank.cb xbank.park

alter vhold dc = $vint
alter @ipulse[pulse] = [ 0 8u 10n 1n 1n 9n 1 ]
tran 20p 40n
let lag = v(xbank.cb) - v(int)
meas tran lag_end  find lag at=21n
meas tran lag_max  max lag from=13n to=19n
meas tran int_base find v(int) at=9n
meas tran int_min  min v(int)
let lag_e = lag_end*exp(-1)
meas tran t_e when lag=$&lag_e fall=1 from=21n
let tau_ramp_ns  = lag_max*$c_hi*1e-15/8e-6*1e9
let tau_decay_ns = (t_e - 21n)*1e9
let int_drop_v   = int_base - int_min
print tau_ramp_ns tau_decay_ns int_drop_v

* 100 fC reaches 0.25 V below the baseline
alter @ipulse[pulse] = [ 0 10u 10n 1n 1n 9n 1 ]
tran 20p 40n
let lag = v(xbank.cb) - v(int)
meas tran lag_end_100fc  find lag at=21n
meas tran lag_max_100fc  max lag from=13n to=19n
meas tran int_base_100fc find v(int) at=9n
meas tran int_min_100fc  min v(int)
let lag_e_100fc = lag_end_100fc*exp(-1)
meas tran t_e_100fc when lag=$&lag_e_100fc fall=1 from=21n
let tau_ramp_100fc_ns  = lag_max_100fc*$c_hi*1e-15/10e-6*1e9
let tau_decay_100fc_ns = (t_e_100fc - 21n)*1e9
let int_drop_100fc_v   = int_base_100fc - int_min_100fc
print tau_ramp_100fc_ns tau_decay_100fc_ns int_drop_100fc_v

* 80 fC from the top of the baseline window
alter vhold dc = $vtop
alter @ipulse[pulse] = [ 0 8u 10n 1n 1n 9n 1 ]
tran 20p 40n
let lag = v(xbank.cb) - v(int)
meas tran lag_end_top  find lag at=21n
meas tran lag_max_top  max lag from=13n to=19n
let lag_e_top = lag_end_top*exp(-1)
meas tran t_e_top when lag=$&lag_e_top fall=1 from=21n
let tau_ramp_top_ns  = lag_max_top*$c_hi*1e-15/8e-6*1e9
let tau_decay_top_ns = (t_e_top - 21n)*1e9
print tau_ramp_top_ns tau_decay_top_ns

* ---------------------------------------------------------------------------
* RANGE switched while powered
* ---------------------------------------------------------------------------
* High range, low range from 100 ns to 400 ns, high range again.
alter vhold dc = $vint
alter @ipulse[pulse] = [ 0 0 10n 1n 1n 9n 1 ]
alter @vrng[pulse] = [ 0 $supply 100n 2n 2n 300n 1 ]
tran 100p 800n
meas tran int_before  find v(int) at=90n
meas tran int_low     find v(int) at=390n
let cb_to_int  = v(xbank.cb) - v(int)
let cb_to_park = v(xbank.cb) - v(xbank.park)
meas tran follow      find cb_to_int at=390n
meas tran park_end    find cb_to_park at=790n
let switch_step_mv = (int_low - int_before)*1e3
let lo_follow_mv   = follow*1e3
let park_end_mv    = park_end*1e3
print switch_step_mv lo_follow_mv park_end_mv

.endc
.end
