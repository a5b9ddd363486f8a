sutter-charge model: range bank capacitance over the INT swing
* ---------------------------------------------------------------------------
* bank.sp   range bank alone on a held INT, both ranges
* ---------------------------------------------------------------------------

VDD   VDD  0 dc {vdd}
IREF  VDD  IREF dc 10u
RREF  VDD  IREF 100meg
XTREE VDD  0 IREF NB PB3 PBN NSF CLAMP              sutter_bias_tree
VRNG  DRIVE 0 dc 0
RRNG  DRIVE RANGE 10k
XBANK VDD  0 INT RANGE NB                           sutter_range_bank
VINT  INT  0 dc {vint} ac 1

* lone unit of C_a's size, for the record
VCU   CU   0 dc {vint} ac 1
XCU   CU   0 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6

.control
set num_threads=1

* C at 100 kHz from the baseline down by 300 mV, high range, then low
let top = {vint}
let supply = {vdd}
let level = 0
while level < 2
  let drive = level * supply
  alter vrng dc = $&drive
  let k = 0
  while k < 16
    let vset = top - 0.02 * k
    alter vint dc = $&vset
    alter vcu dc = $&vset
    op
    ac lin 1 100k 100k
    let c_bank = imag(-i(vint)) / (2 * pi * 100k)
    let c_unit = imag(-i(vcu)) / (2 * pi * 100k)
    echo "bank_point $&level $&vset $&c_bank $&c_unit"
    let k = k + 1
  end
  let level = level + 1
end
.endc
.end
