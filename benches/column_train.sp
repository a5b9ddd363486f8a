sutter-charge column train: shaped pulse heights at SOUT over both ranges
* ---------------------------------------------------------------------------
* column_train.sp   charge train at SOUT in both ranges
* ---------------------------------------------------------------------------
.include ../blocks/sutter_channel.sp
.include ../blocks/sutter_column.sp
.include frontend.sp

VDD   VDD 0 dc {vdd} pwl(0 0 100u {vdd})
VDVDD DVDD 0 dc {dvdd} pwl(0 0 100u {dvdd})
XCODE DVDD C5 C4 C3 C2 C1 C0 bench_code code=32

* the sampling capacitor of the front end hangs on SOUT
XFEH  VDD INH RNGH IREFH SOUTH bench_frontend_ramp level=0 ileak=1n
XCOH  VDD 0 DVDD INH RNGH IREFH C5 C4 C3 C2 C1 C0 OUTH SOUTH sutter_column
XFEL  VDD INL RNGL IREFL SOUTL bench_frontend_ramp level=1 ileak=1n
XCOL  VDD 0 DVDD INL RNGL IREFL C5 C4 C3 C2 C1 C0 OUTL SOUTL sutter_column

* ---------------------------------------------------------------------------
* Pulses, 300 us apart
* ---------------------------------------------------------------------------
* 1 ns edges, 8 ns flat. The first pulse of each range (20% of full scale)
* is the small-signal reference. The train follows at 5, 25, 50, 100, 5,
* 100, 50 and 25% of full scale (20 fC high range, 80 fC low range).
VPH   INH NPH 0
IPH0  NPH 0 pulse(0 0.44444u 3000000n 1n 1n 8n 1)
IPH1  NPH 0 pulse(0 0.11111u 3300000n 1n 1n 8n 1)
IPH2  NPH 0 pulse(0 0.55556u 3600000n 1n 1n 8n 1)
IPH3  NPH 0 pulse(0 1.11111u 3900000n 1n 1n 8n 1)
IPH4  NPH 0 pulse(0 2.22222u 4200000n 1n 1n 8n 1)
IPH5  NPH 0 pulse(0 0.11111u 4500000n 1n 1n 8n 1)
IPH6  NPH 0 pulse(0 2.22222u 4800000n 1n 1n 8n 1)
IPH7  NPH 0 pulse(0 1.11111u 5100000n 1n 1n 8n 1)
IPH8  NPH 0 pulse(0 0.55556u 5400000n 1n 1n 8n 1)

VPL   INL NPL 0
IPL0  NPL 0 pulse(0 1.77778u 3000000n 1n 1n 8n 1)
IPL1  NPL 0 pulse(0 0.44444u 3300000n 1n 1n 8n 1)
IPL2  NPL 0 pulse(0 2.22222u 3600000n 1n 1n 8n 1)
IPL3  NPL 0 pulse(0 4.44444u 3900000n 1n 1n 8n 1)
IPL4  NPL 0 pulse(0 8.88889u 4200000n 1n 1n 8n 1)
IPL5  NPL 0 pulse(0 0.44444u 4500000n 1n 1n 8n 1)
IPL6  NPL 0 pulse(0 8.88889u 4800000n 1n 1n 8n 1)
IPL7  NPL 0 pulse(0 4.44444u 5100000n 1n 1n 8n 1)
IPL8  NPL 0 pulse(0 2.22222u 5400000n 1n 1n 8n 1)

.options reltol=1e-5

.control
set num_threads=1
set filetype=ascii
save v(south) v(soutl) i(vph) i(vpl)
tran 1n 5.42m 0 0.5u uic

* heights are judged by the post script
write train.raw v(south) v(soutl) i(vph) i(vpl)
.endc
.end
