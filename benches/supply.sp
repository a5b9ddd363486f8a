sutter-charge supply: gain from VDD to OUT and input charge per mV, by block
* ---------------------------------------------------------------------------
* supply.sp   supply rejection, both ranges and per block
* ---------------------------------------------------------------------------
.include ../blocks/sutter_channel.sp
.include frontend.sp

* ---------------------------------------------------------------------------
* Channels on one supply
* ---------------------------------------------------------------------------
VDD   VDD 0 dc {vdd} ac 1
XFE   VDD IN RANGE IREF OUT bench_frontend level=0 ileak=1n
XCH   VDD 0 IN RANGE IREF OUT sutter_channel
XFEL  VDD INL RNGL IREFL OUTL bench_frontend level=1 ileak=1n
XCHL  VDD 0 INL RNGL IREFL OUTL sutter_channel

* charge inputs, 1 A drawn out of IN or INL
IIN   IN  0 dc 0 ac 0
IINL  INL 0 dc 0 ac 0

* ---------------------------------------------------------------------------
* High range, one supply a block
* ---------------------------------------------------------------------------
* The integrator shares the bias tree's supply, because PB3 and PBN are
* filtered to that pin and cancel most of what M3 and the booster load draw
* from the integrator's. Apart, each of the two reads about 1500 e- per mV.
* The reference's 100 MOhm to the supply is on the same source.
VTRSH TREE_SH  0 dc {vdd} ac 0
VLPSH LOOP_SH  0 dc {vdd} ac 0
VBKSH BANK_SH  0 dc {vdd} ac 0
VBFSH BUF_SH   0 dc {vdd} ac 0
XFESH TREE_SH  INSH RNGSH IREFSH OUTSH                          bench_frontend level=0 ileak=1n
XTRSH TREE_SH  0 IREFSH NBSH PB3SH PBNSH NSFSH CLAMPSH          sutter_bias_tree
XINSH TREE_SH  0 INSH INSH INTSH GSH PXSH PXSH NBSH PB3SH PBNSH sutter_integrator
XLPSH LOOP_SH  0 INTSH GSH NSFSH CLAMPSH                        sutter_bias_loop
XBKSH BANK_SH  0 INTSH RNGSH NBSH                               sutter_range_bank
XBFSH BUF_SH   0 INTSH OUTSH NBSH                               sutter_buffer
XRTSH INTSH    0                                                sutter_int_route

* ---------------------------------------------------------------------------
* Low range, one supply a block
* ---------------------------------------------------------------------------
VTRSL TREE_SL  0 dc {vdd} ac 0
VLPSL LOOP_SL  0 dc {vdd} ac 0
VBKSL BANK_SL  0 dc {vdd} ac 0
VBFSL BUF_SL   0 dc {vdd} ac 0
XFESL TREE_SL  INSL RNGSL IREFSL OUTSL                          bench_frontend level=1 ileak=1n
XTRSL TREE_SL  0 IREFSL NBSL PB3SL PBNSL NSFSL CLAMPSL          sutter_bias_tree
XINSL TREE_SL  0 INSL INSL INTSL GSL PXSL PXSL NBSL PB3SL PBNSL sutter_integrator
XLPSL LOOP_SL  0 INTSL GSL NSFSL CLAMPSL                        sutter_bias_loop
XBKSL BANK_SL  0 INTSL RNGSL NBSL                               sutter_range_bank
XBFSL BUF_SL   0 INTSL OUTSL NBSL                               sutter_buffer
XRTSL INTSL    0                                                sutter_int_route

.options sparse
.control
set num_threads=1
set filetype=ascii
save v(out) v(outl) v(outsh) v(outsl)

* settled reference for the operating point, all four channels
tran 1u 4m 0 5u uic
meas tran out_settled avg v(out) from=3.9m to=4m
meas tran settled_lo avg v(outl) from=3.9m to=4m
meas tran settled_split_hi avg v(outsh) from=3.9m to=4m
meas tran settled_split_lo avg v(outsl) from=3.9m to=4m
op
let settle_error_mv = 1000 * abs(op1.v(out) - tran1.out_settled)
let settle_lo_mv = 1000 * abs(op1.v(outl) - tran1.settled_lo)
let settle_split_hi_mv = 1000 * abs(op1.v(outsh) - tran1.settled_split_hi)
let settle_split_lo_mv = 1000 * abs(op1.v(outsl) - tran1.settled_split_lo)
let settle_worst_mv = max(max(settle_error_mv, settle_lo_mv), max(settle_split_hi_mv, settle_split_lo_mv))
print settle_error_mv settle_worst_mv

* transfers only from a true operating point
if settle_worst_mv < 5

  * VDD to OUT
  ac dec 40 10 100meg
  write supply.raw v(out)
  meas ac gain_1khz find vdb(out) at=1k
  meas ac gain_100khz find vdb(out) at=100k
  meas ac gain_1mhz find vdb(out) at=1meg
  meas ac supply_1mhz_mag find vm(out) at=1meg
  let supply_gain_1khz_db = gain_1khz
  let supply_gain_100khz_db = gain_100khz
  let supply_gain_1mhz_db = gain_1mhz
  print supply_gain_1khz_db supply_gain_100khz_db supply_gain_1mhz_db

  * worst gain over 100 Hz to 10 MHz, and where
  meas ac supply_out_db max vdb(out) from=100 to=10meg
  meas ac supply_out_hz max_at vdb(out) from=100 to=10meg
  print supply_out_db supply_out_hz

  * charge at IN to OUT, for the input-referred supply charge
  alter vdd acmag=0
  alter iin acmag=1
  ac dec 40 100k 10meg
  meas ac charge_1mhz_mag find vm(out) at=1meg
  let charge_gain = charge_1mhz_mag * 2 * pi * 1e6
  let supply_charge_e_mv = ac1.supply_1mhz_mag * 1e-3 / charge_gain / 1.602176634e-19
  print supply_charge_e_mv

  * ---------------------------------------------------------------------------
  * Both ranges at 1 MHz, one block supply at a time
  * ---------------------------------------------------------------------------
  * The split stops at the supply pins. The integrator's share holds its
  * booster load, M2's well and PX with the bias lines that feed them, the
  * buffer's is its drain, and the range bank's is the switch's n-well and
  * gates.

  * The four channels share only ground, and each run moves one source in
  * every channel to save operating points. VDD runs with the integrators
  * and their bias trees.
  alter iin acmag=0
  alter vdd acmag=1
  alter vtrsh acmag=1
  alter vtrsl acmag=1
  ac lin 1 1meg 1meg
  alter vdd acmag=0
  alter vtrsh acmag=0
  alter vtrsl acmag=0

  alter iin acmag=1
  alter iinl acmag=1
  ac lin 1 1meg 1meg
  alter iin acmag=0
  alter iinl acmag=0

  foreach block lp bk bf
    alter v{$block}sh acmag=1
    alter v{$block}sl acmag=1
    ac lin 1 1meg 1meg
    alter v{$block}sh acmag=0
    alter v{$block}sl acmag=0
  end

  * input charge per mV of supply
  let out_per_electron_hi = mag(ac4.v(out)) * 2 * pi * 1e6 * 1.602176634e-19
  let out_per_electron_lo = mag(ac4.v(outl)) * 2 * pi * 1e6 * 1.602176634e-19
  let supply_charge_hi_e_mv = mag(ac3.v(out)) * 1e-3 / out_per_electron_hi
  let supply_charge_lo_e_mv = mag(ac3.v(outl)) * 1e-3 / out_per_electron_lo
  print supply_charge_hi_e_mv supply_charge_lo_e_mv

  * paths by block supply
  let path_hi_integrator = ac3.v(outsh)
  let path_hi_loop = ac5.v(outsh)
  let path_hi_bank = ac6.v(outsh)
  let path_hi_buffer = ac7.v(outsh)
  let path_lo_integrator = ac3.v(outsl)
  let path_lo_loop = ac5.v(outsl)
  let path_lo_bank = ac6.v(outsl)
  let path_lo_buffer = ac7.v(outsl)
  let path_hi = path_hi_integrator + path_hi_loop + path_hi_bank + path_hi_buffer
  let path_lo = path_lo_integrator + path_lo_loop + path_lo_bank + path_lo_buffer

  * superposition against the channels on one supply
  let split_error_hi = 100 * mag(path_hi - ac3.v(out)) / mag(ac3.v(out))
  let split_error_lo = 100 * mag(path_lo - ac3.v(outl)) / mag(ac3.v(outl))
  let supply_split_error_pct = max(split_error_hi, split_error_lo)
  print supply_split_error_pct

  if supply_split_error_pct <= 1
    let supply_charge_hi_integrator_e_mv = mag(path_hi_integrator) * 1e-3 / out_per_electron_hi
    let supply_charge_hi_loop_e_mv = mag(path_hi_loop) * 1e-3 / out_per_electron_hi
    let supply_charge_hi_bank_e_mv = mag(path_hi_bank) * 1e-3 / out_per_electron_hi
    let supply_charge_hi_buffer_e_mv = mag(path_hi_buffer) * 1e-3 / out_per_electron_hi
    let supply_charge_lo_integrator_e_mv = mag(path_lo_integrator) * 1e-3 / out_per_electron_lo
    let supply_charge_lo_loop_e_mv = mag(path_lo_loop) * 1e-3 / out_per_electron_lo
    let supply_charge_lo_bank_e_mv = mag(path_lo_bank) * 1e-3 / out_per_electron_lo
    let supply_charge_lo_buffer_e_mv = mag(path_lo_buffer) * 1e-3 / out_per_electron_lo
    print supply_charge_hi_integrator_e_mv supply_charge_hi_loop_e_mv
    print supply_charge_hi_bank_e_mv supply_charge_hi_buffer_e_mv
    print supply_charge_lo_integrator_e_mv supply_charge_lo_loop_e_mv
    print supply_charge_lo_bank_e_mv supply_charge_lo_buffer_e_mv

    * projection on the total, so the shares add up to 100
    let share_hi_integrator_pct = 100 * real(path_hi_integrator * conj(path_hi)) / mag(path_hi)^2
    let share_hi_loop_pct = 100 * real(path_hi_loop * conj(path_hi)) / mag(path_hi)^2
    let share_hi_bank_pct = 100 * real(path_hi_bank * conj(path_hi)) / mag(path_hi)^2
    let share_hi_buffer_pct = 100 * real(path_hi_buffer * conj(path_hi)) / mag(path_hi)^2
    let share_lo_integrator_pct = 100 * real(path_lo_integrator * conj(path_lo)) / mag(path_lo)^2
    let share_lo_loop_pct = 100 * real(path_lo_loop * conj(path_lo)) / mag(path_lo)^2
    let share_lo_bank_pct = 100 * real(path_lo_bank * conj(path_lo)) / mag(path_lo)^2
    let share_lo_buffer_pct = 100 * real(path_lo_buffer * conj(path_lo)) / mag(path_lo)^2
    print share_hi_integrator_pct share_hi_loop_pct share_hi_bank_pct share_hi_buffer_pct
    print share_lo_integrator_pct share_lo_loop_pct share_lo_bank_pct share_lo_buffer_pct
  else
    echo split of the supply paths does not add up to the channel, shares not printed
  end
end
.endc
.end
