sutter-charge model: bias-loop follower and lead network
* ---------------------------------------------------------------------------
* loop.sp   bias loop alone, INT and G held
* ---------------------------------------------------------------------------

VDD   VDD  0 dc {vdd}
IREF  VDD  IREF dc 10u
RREF  VDD  IREF 100meg
XTREE VDD  0 IREF NB PB3 PBN NSF CLAMP              sutter_bias_tree
XLOOP VDD  0 INT G NSF CLAMP                        sutter_bias_loop
VINT  INT  0 dc {vint} ac 0
VG    G    0 dc {vg} ac 0

.control
set num_threads=1
set filetype=ascii

* follower current at the channel's operating point, into G
op
let g_excess_na = 1e9 * i(vg)
print g_excess_na

* forward transconductance from INT to G
alter vint ac = 1
ac dec 10 0.01 100meg
let y_forward = i(vg)
write loop_forward.raw y_forward

* admittance of G with INT held
alter vint ac = 0
alter vg ac = 1
ac dec 10 0.01 100meg
let y_g = -i(vg)
write loop_g.raw y_g

* sink current with the follower cut off by a large pulse on INT
let low = {vint} - 0.5
alter vint dc = $&low
op
let sink_na = -1e9 * i(vg)
print sink_na
.endc
.end
