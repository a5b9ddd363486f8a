sutter-charge model: input-referred noise spectrum of the channel
* ---------------------------------------------------------------------------
* noise.sp   .ac and .noise of the high range from the operating point
* ---------------------------------------------------------------------------

VDD   VDD 0 dc {vdd}
XFE   VDD IN RANGE IREF OUT bench_frontend level=0 ileak=1n
XCH   VDD 0 IN RANGE IREF OUT sutter_channel
IIN   IN 0 dc 0 ac 1

* Shot noise of the leakage, as in the noise testbench: a resistor of
* 2kT/(qI) at 27 C, AC-coupled so that it draws no DC
RSHOT IN SHOT 1e15
CSHOT SHOT 0 1u

.options sparse
.control
set num_threads=1
set filetype=ascii
op
let out_v = v(out)
print out_v
let shot_ohm = 2 * 1.380649e-23 * 300.15 / (1.602176634e-19 * 1e-9)
alter rshot = $&shot_ohm
ac dec 20 100 1g
write noise_ac.raw v(out)
save all
noise v(out) IIN dec 20 100 1g 1
setplot noise1
write noise_spectrum.raw
.endc
.end
