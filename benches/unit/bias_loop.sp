bias loop unit testbench
* ===========================================================================
* bias_loop.sp   lead network zero and gate filter pole at G
* ===========================================================================

* ---------------------------------------------------------------------------
* Supply and bias lines
* ---------------------------------------------------------------------------
* Follower, sinks and clamp are held off, so the admittance at G is the
* lead network (R_z in series with C_F) beside the capacitance on G.
VDD    vdd    0     {vdd}
VINT   int    0     dc 0
VNSF   nsf    0     dc 0
VCLAMP clamp  0     dc 0

* ---------------------------------------------------------------------------
* Device under test, driven at G
* ---------------------------------------------------------------------------
VG     g      0     dc 1.4 ac 1
XLOOP  vdd    0     int   g     nsf   clamp sutter_bias_loop

.control
set num_threads=1
save g vg#branch

op
ac dec 100 10 10meg

* ---------------------------------------------------------------------------
* C_G at 1 MHz, where the lead branch is R_z alone
* ---------------------------------------------------------------------------
let omega = 2*pi*real(frequency)
let y     = -i(vg)
let y_im  = imag(y)
meas ac y_im_1meg find y_im at=1meg
let c_g   = y_im_1meg/(2*pi*1e6)

* ---------------------------------------------------------------------------
* Lead branch: zero where its phase falls through 45 degrees
* ---------------------------------------------------------------------------
let y_lead     = y - j(omega*c_g)
let phase_lead = 180/pi*cph(y_lead)
meas ac f_zero when phase_lead=45 fall=1
let r_lead = real(1/y_lead)
meas ac r_z find r_lead at=$&f_zero

let zero_khz      = f_zero/1e3
let rz_mohm       = r_z/1e6
let cf_pf         = 1e12/(2*pi*f_zero*r_z)
let cg_pf         = c_g*1e12
let gate_pole_khz = 1/(2*pi*r_z*c_g)/1e3
print zero_khz rz_mohm cf_pf cg_pf gate_pole_khz

.endc
.end
