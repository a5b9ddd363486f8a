* ---------------------------------------------------------------------------
* sutter_column.sp   column top level, wiring only
* ---------------------------------------------------------------------------

* The column wires the channel's five blocks itself, because the shaper
* takes its bias from the channel's NB line, which sutter_channel keeps
* inside. Both tops share the blocks and the INT route.
.subckt sutter_column VDD VSS DVDD IN RANGE IREF CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 OUT SOUT

* channel
XTREE VDD VSS IREF NB PB3 PBN NSF CLAMP             sutter_bias_tree
XINT  VDD VSS IN IN INT G PX PX NB PB3 PBN          sutter_integrator
XLOOP VDD VSS INT G NSF CLAMP                       sutter_bias_loop
XBANK VDD VSS INT RANGE NB                          sutter_range_bank
XBUF  VDD VSS INT OUT NB                            sutter_buffer
XRT   INT VSS                                       sutter_int_route

* shaper and its trim
XSHP  VDD VSS OUT SOUT TRIM NB                      sutter_shaper
XDAC  VDD VSS DVDD CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 TRIM NB sutter_trim_dac

.ends sutter_column
