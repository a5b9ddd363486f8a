sutter-charge model: output buffer transfer
* ---------------------------------------------------------------------------
* buffer.sp   buffer alone on a held INT, 1 pF load
* ---------------------------------------------------------------------------

VDD   VDD  0 dc {vdd}
IREF  VDD  IREF dc 10u
RREF  VDD  IREF 100meg
XTREE VDD  0 IREF NB PB3 PBN NSF CLAMP              sutter_bias_tree
XBUF  VDD  0 INT OUT NB                             sutter_buffer
CLOAD OUT  0 1p
VINT  INT  0 dc {vint} ac 1
IOUT  OUT  0 dc 0 ac 0

.control
set num_threads=1
set filetype=ascii
op
let out_v = v(out)
print out_v
ac dec 10 1k 1g
let a_out = v(out)
let y_buffer = -i(vint)
write buffer_ac.raw a_out y_buffer

* output admittance with INT held and the load taken off, for the shaper
alter vint ac = 0
alter iout ac = 1
alter cload = 1e-18
ac dec 10 1k 1g
let y_out = -1 / v(out)
write buffer_out.raw y_out

* large-signal transfer over the INT swing
let bottom = {vint} - 0.35
let top = {vint} + 0.05
dc vint $&bottom $&top 5m
write buffer_dc.raw v(out)
.endc
.end
