bias tree unit bench
* ==========================================================================
* bias_tree.sp   bias tree lines, consumers and start-up
* ==========================================================================

* --------------------------------------------------------------------------
* Consumers of every line
* --------------------------------------------------------------------------

.subckt tree_loads VDD VSS NB PB3 PBN NSF CLAMP
XNB10  d10 NB  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=6 as=6 pd=21.2 ps=21.2
XNB2   d2  NB  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
XNB1a  d1a NB  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2
XNB1b  d1b NB  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2
XM3a   d3  PB3 m3  VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=1.2 as=1.2 pd=5.2 ps=5.2
XM3b   m3  PB3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=1.2 as=1.2 pd=5.2 ps=5.2
XPBN   dn  PBN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=1.8 as=1.8 pd=7.2 ps=7.2
XSF    ds  NSF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=10 ad=2.4 as=2.4 pd=9.2 ps=9.2
XCL    dc  CLAMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
VD10   d10 VSS 1.0
VD2    d2  VSS 1.0
VD1a   d1a VSS 0.5
VD1b   d1b VSS 2.0
VD3    VDD d3  0.6
VDN    dn  VSS 1.5
VDS    ds  VSS 1.0
VDC    dc  VSS 0.5
.ends tree_loads

* --------------------------------------------------------------------------
* Steady supply (operating point and its transient check)
* --------------------------------------------------------------------------

VSA    vdda 0 {vdd}
VPA    vdda ptree_a 0
VIA    vdda top_a 0
IRA    top_a iref_a 10u
RRA    top_a iref_a 100meg
XTA    ptree_a 0 iref_a nb_a pb3_a pbn_a nsf_a clamp_a sutter_bias_tree
XLA    vdda 0 nb_a pb3_a pbn_a nsf_a clamp_a tree_loads

* --------------------------------------------------------------------------
* Joint ramp of VDD and IREF
* --------------------------------------------------------------------------

VSB    vddb 0 PWL(0 0 100u {vdd})
VPB    vddb ptree_b 0
VIB    vddb top_b 0
IRB    top_b iref_b PWL(0 0 100u 10u)
RRB    top_b iref_b 100meg
XTB    ptree_b 0 iref_b nb_b pb3_b pbn_b nsf_b clamp_b sutter_bias_tree
XLB    vddb 0 nb_b pb3_b pbn_b nsf_b clamp_b tree_loads

* --------------------------------------------------------------------------
* IREF 1 ms after VDD
* --------------------------------------------------------------------------

VSC    vddc 0 PWL(0 0 100u {vdd})
VPC    vddc ptree_c 0
VIC    vddc top_c 0
IRC    top_c iref_c PWL(0 0 1m 0 1.1m 10u)
RRC    top_c iref_c 100meg
XTC    ptree_c 0 iref_c nb_c pb3_c pbn_c nsf_c clamp_c sutter_bias_tree
XLC    vddc 0 nb_c pb3_c pbn_c nsf_c clamp_c tree_loads

* Gear integration, because trapezoidal ringing on the nA sink current
* reads as a 1 nA error once the circuit is settled.
.options method=gear

.control
set num_threads=1

* operating point
op
let nb_ua      = -i(v.xla.vd10) / 1u
let nb_total_ua = -(i(v.xla.vd10) + i(v.xla.vd2) + i(v.xla.vd1a) + i(v.xla.vd1b)) / 1u
let nb_w2_ua   = -i(v.xla.vd2) / 1u
let nb_w1_ua   = -i(v.xla.vd1a) / 1u
let nb_w1_2v_ua = -i(v.xla.vd1b) / 1u
let pb3_ua     = -i(v.xla.vd3) / 1u
let pbn_ua     = i(v.xla.vdn) / 1u
let nsf_na     = -i(v.xla.vds) / 1n
let supply_ua  = (i(vpa) + i(via)) / 1u
let v_nb       = v(nb_a)
let v_pb3      = v(vdda) - v(pb3_a)
let v_pbn      = v(vdda) - v(pbn_a)
let v_nsf      = v(nsf_a)
let v_clamp    = v(clamp_a)
let op_nsf     = v(nsf_a)
let op_pb3     = v(pb3_a)
let op_pbn     = v(pbn_a)
let op_nb      = v(nb_a)

* sink g_m against the cell resistor, and the filter corners
let sink_gm_ns  = @m.xla.xsf.msky130_fd_pr__nfet_g5v0d10v5[gm] / 1n
let cell_na     = @m.xta.xn20.msky130_fd_pr__nfet_g5v0d10v5[id] / 1n
let pullup_na   = @m.xta.xn40.msky130_fd_pr__nfet_g5v0d10v5[id] / 1n
let r_cell_mohm = (@r.xta.xrgm.rbody[resistance] + @r.xta.xrgm.rhead[resistance]) / 1meg
let gm_r        = sink_gm_ns * 1n * r_cell_mohm * 1meg
let r_pb3       = @r.xta.xrp3.rbody[resistance] + @r.xta.xrp3.rhead[resistance]
let c_pb3       = abs(@m.xta.xcp3a.msky130_fd_pr__pfet_g5v0d10v5[cgg]) + abs(@m.xta.xcp3b.msky130_fd_pr__pfet_g5v0d10v5[cgg])
let c_pbn       = abs(@m.xta.xcpna.msky130_fd_pr__pfet_g5v0d10v5[cgg]) + abs(@m.xta.xcpnb.msky130_fd_pr__pfet_g5v0d10v5[cgg])
let pb3_corner_khz = 1 / (2 * pi * r_pb3 * c_pb3) / 1k
let pbn_corner_khz = 1 / (2 * pi * r_pb3 * c_pbn) / 1k
let r_nb        = @r.xta.xrnb.rbody[resistance] + @r.xta.xrnb.rhead[resistance]
let c_nb        = abs(@m.xta.xcnb.msky130_fd_pr__nfet_g5v0d10v5[cgg])
let nb_corner_khz = 1 / (2 * pi * r_nb * c_nb) / 1k
print nb_ua nb_w2_ua nb_w1_ua nb_w1_2v_ua nb_total_ua pb3_ua pbn_ua nsf_na supply_ua
print v_nb v_pb3 v_pbn v_nsf v_clamp
print sink_gm_ns cell_na pullup_na r_cell_mohm gm_r pb3_corner_khz pbn_corner_khz nb_corner_khz

* start-up transients
tran 2u 3m 0 5u
let fin_sf_b   = -i(v.xlb.vds)[length(time) - 1]
let fin_sf_c   = -i(v.xlc.vds)[length(time) - 1]
let fin_m3_b   = -i(v.xlb.vd3)[length(time) - 1]
let fin_m3_c   = -i(v.xlc.vd3)[length(time) - 1]
let fin_pbn_b  = i(v.xlb.vdn)[length(time) - 1]
let fin_pbn_c  = i(v.xlc.vdn)[length(time) - 1]
let fin_nb_b   = -i(v.xlb.vd10)[length(time) - 1]
let fin_nb_c   = -i(v.xlc.vd10)[length(time) - 1]
let err_sf_b   = abs(-i(v.xlb.vds) / fin_sf_b - 1)
let err_sf_c   = abs(-i(v.xlc.vds) / fin_sf_c - 1)
let err_m3_b   = abs(-i(v.xlb.vd3) / fin_m3_b - 1)
let err_m3_c   = abs(-i(v.xlc.vd3) / fin_m3_c - 1)
let err_pbn_b  = abs(i(v.xlb.vdn) / fin_pbn_b - 1)
let err_pbn_c  = abs(i(v.xlc.vdn) / fin_pbn_c - 1)
let err_nb_b   = abs(-i(v.xlb.vd10) / fin_nb_b - 1)
let err_nb_c   = abs(-i(v.xlc.vd10) / fin_nb_c - 1)
meas tran t_sf_b  when err_sf_b=0.02 fall=last
meas tran t_sf_c  when err_sf_c=0.02 fall=last
meas tran t_m3_b  when err_m3_b=0.02 fall=last
meas tran t_m3_c  when err_m3_c=0.02 fall=last
meas tran t_pbn_b when err_pbn_b=0.02 fall=last
meas tran t_pbn_c when err_pbn_c=0.02 fall=last
meas tran t_nb_b  when err_nb_b=0.02 fall=last
meas tran t_nb_c  when err_nb_c=0.02 fall=last
meas tran clamp_up_b  when v(clamp_b)=0.8 rise=1
meas tran clamp_up_c  when v(clamp_c)=0.8 rise=1
meas tran clamp_down_b when v(clamp_b)=0.3 fall=last
meas tran clamp_down_c when v(clamp_c)=0.3 fall=last
meas tran vdd_at_clamp_up_c find v(vddc) when v(clamp_c)=0.8 rise=1
meas tran clamp_before_iref_c find v(clamp_c) at=0.95m
meas tran vdd_before_iref_c find v(vddc) at=0.95m
let startup_joint_us = 1e6 * max(max(t_sf_b, t_m3_b), max(t_pbn_b, t_nb_b))
let startup_late_us  = 1e6 * (max(max(t_sf_c, t_m3_c), max(t_pbn_c, t_nb_c)) - 1m)
let clamp_low_joint_us = 1e6 * clamp_down_b
let clamp_low_late_us  = 1e6 * (clamp_down_c - 1m)
let tran_nsf_mv = 1000 * (v(nsf_a)[length(time) - 1] - op1.op_nsf)
let tran_pb3_mv = 1000 * (v(pb3_a)[length(time) - 1] - op1.op_pb3)
let tran_pbn_mv = 1000 * (v(pbn_a)[length(time) - 1] - op1.op_pbn)
let tran_nb_mv  = 1000 * (v(nb_a)[length(time) - 1] - op1.op_nb)
let ramp_nsf_mv = 1000 * (v(nsf_b)[length(time) - 1] - op1.op_nsf)
let late_nsf_mv = 1000 * (v(nsf_c)[length(time) - 1] - op1.op_nsf)
let late_pb3_mv = 1000 * (v(pb3_c)[length(time) - 1] - op1.op_pb3)
let nsf_late_na = fin_sf_c / 1n
let op_tran_mv  = max(max(abs(tran_nsf_mv), abs(tran_pb3_mv)), max(max(abs(tran_pbn_mv), abs(tran_nb_mv)), max(abs(ramp_nsf_mv), abs(late_nsf_mv))))
print startup_joint_us startup_late_us clamp_low_joint_us clamp_low_late_us
print clamp_before_iref_c vdd_before_iref_c vdd_at_clamp_up_c
print tran_nsf_mv tran_pb3_mv tran_pbn_mv tran_nb_mv ramp_nsf_mv late_nsf_mv late_pb3_mv nsf_late_na op_tran_mv
.endc

.end
