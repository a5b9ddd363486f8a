* ---------------------------------------------------------------------------
* sutter_channel.sp   channel top level, wiring only
* ---------------------------------------------------------------------------

.subckt sutter_channel VDD VSS IN RANGE IREF OUT

XTREE VDD VSS IREF NB PB3 PBN NSF CLAMP             sutter_bias_tree
XINT  VDD VSS IN IN INT G PX PX NB PB3 PBN          sutter_integrator
XLOOP VDD VSS INT G NSF CLAMP                       sutter_bias_loop
XBANK VDD VSS INT RANGE NB                          sutter_range_bank
XBUF  VDD VSS INT OUT NB                            sutter_buffer
XRT   INT VSS                                       sutter_int_route

.ends sutter_channel

* INT route between the four blocks, from the floorplan: about 60 um at
* 0.1 fF/um past C_F. It stays until the assembled layout is extracted,
* because no block's own extraction holds it. The model's node testbench
* places it too.
.subckt sutter_int_route INT VSS
CRINT INT VSS 6f
.ends sutter_int_route
