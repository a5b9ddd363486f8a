sutter-charge model: INT node, input sink and input transfer
* ---------------------------------------------------------------------------
* node.sp   every block on INT but the range bank, INT and G held
* ---------------------------------------------------------------------------
* INT and G are held at the channel's operating point, so the loop is open
* and INT sees only its capacitance and the cascodes' output conductance.
* The follower's source is held too, so its gate counts fully, as in band.

VDD   VDD 0 dc {vdd}
XFE   VDD IN RANGE IREF OUT bench_frontend level=0 ileak=1n
XTREE VDD 0 IREF NB PB3 PBN NSF CLAMP               sutter_bias_tree
XINT  VDD 0 IN IN INT G PX PX NB PB3 PBN            sutter_integrator
XLOOP VDD 0 INT GL NSF CLAMP                        sutter_bias_loop
XBUF  VDD 0 INT OUT NB                              sutter_buffer
XRT   INT 0                                         sutter_int_route

VINT  INT 0 dc {vint} ac 0
VG    G   0 dc {vg} ac 0
VGL   GL  0 dc {vg}
IIN   IN  0 dc 0 ac 0

* Second detector capacitance, zero until the second transfer run. Two
* detectors separate the input's admittance from its transfer to INT.
CSECOND IN 0 1e-21

.control
set num_threads=1
set filetype=ascii

* DC: the current INT would need at the channel's G, and IN
op
let int_excess_na = 1e9 * i(vint)
let in_v = v(in)
print int_excess_na in_v

* admittance of INT
alter vint ac = 1
ac dec 10 1 100meg
let y_int = -i(vint)
write node_int.raw y_int

* transconductance of M1 from G to INT, and the gate's own load
alter vint ac = 0
alter vg ac = 1
ac dec 10 1 100meg
let y_m1 = -i(vint)
let y_gate = -i(vg)
write node_g.raw y_m1 y_gate

* current transfer from the detector to INT
alter vg ac = 0
alter iin ac = 1
ac dec 10 1k 1g
let h_transfer = -i(vint)
write node_in.raw h_transfer
alter csecond = 1e-12
ac dec 10 1k 1g
let h_transfer = -i(vint)
write node_in_second.raw h_transfer
alter csecond = 1e-21

* C at 100 kHz from the baseline down by 300 mV
alter vint ac = 0
alter iin ac = 0
setplot const
let top = {vint}
let k = 0
while k < 16
  let vset = top - 0.02 * k
  alter vint dc = $&vset
  alter vint ac = 1
  op
  ac lin 1 100k 100k
  let c_node = imag(-i(vint)) / (2 * pi * 100k)
  echo "node_point $&vset $&c_node"
  let k = k + 1
end
alter vint dc = {vint}
alter vint ac = 0

* largest leakage: M1 off, the PMOS source current all left for the detector
alter vg dc = 0
op
let int_off_na = 1e9 * i(vint)
print int_off_na
.endc
.end
