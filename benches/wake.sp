* laotaperosc wake from one EN edge
.include ../spice/laotaperosc.spice
.include ../build/seq/swo_seq.spice
.include ../spice/mixer_load.spice
.include ../spice/iref_source.spice

.param refcode=14

* SUPPLIES
vavdd AVDD 0 {vdd}
vdvdd DVDD 0 {dvdd}
vvref VREF 0 {vdd}

* CLOCK, 250 MHZ THROUGH A KIT BUFFER
vclk clk_src 0 pulse(0 {dvdd} 0.5n 50p 50p 1.95n 4n)
rclk clk_src clk_in 200
xclkbuf CLK clk_in DVDD 0 sg13g2_buf_4

* RESET AND EN
* EN comes from a kit flip-flop on CLK, so it lands about 0.2 ns after the edge at 0.5 ns.
vrst rst_src 0 pwl(0 0 0.1n 0 0.15n {dvdd})
rrst rst_src RSTN 1k
vd en_d_src 0 pwl(0 0 0.2n 0 0.25n {dvdd})
rd en_d_src en_d 1k
xenff EN CLK en_d RSTN DVDD 0 sg13g2_dfrbpq_1

* REFERENCE CODE
vc0 c0 0 {vdd*(floor(refcode/1)%2)}
vc1 c1 0 {vdd*(floor(refcode/2)%2)}
vc2 c2 0 {vdd*(floor(refcode/4)%2)}
vc3 c3 0 {vdd*(floor(refcode/8)%2)}
vc4 c4 0 {vdd*(floor(refcode/16)%2)}
rc0 c0 CODE0 1k
rc1 c1 CODE1 1k
rc2 c2 CODE2 1k
rc3 c3 CODE3 1k
rc4 c4 CODE4 1k

* MACRO AND ITS LOADS
xdut AVDD DVDD 0 CLK RSTN EN IREF CODE0 CODE1 CODE2 CODE3 CODE4 LOP LON READY laotaperosc
xref IREF VREF 0 iref_source
xmix LOP LON 0 mixer_load
cready READY 0 5f

* Trapezoidal steps of 1.5 ps give the start and the swing of gear at 0.5 ps in 40% of
* the time, and read the frequency 0.18% low, which the measurement takes out.
.options method=trap reltol=1e-4 klu
.save v(EN) v(READY) v(LOP) v(LON) v(xdut.xlo.lp) v(xdut.xlo.ln) v(xdut.xlo.nb) v(xdut.xlo.xcore.vbn) v(xdut.xlo.xcore.xpair.gp) v(xdut.xlo.xbuf.gp) i(vavdd) i(vdvdd) v(xdut.core_en) v(xdut.bias_hold)

.control
set num_threads=1
tran 1.5p 32n 0 1.5p
wrdata wake.txt v(EN) v(READY) v(LOP)-v(LON) v(xdut.xlo.lp)-v(xdut.xlo.ln) v(xdut.xlo.nb) v(xdut.xlo.xcore.vbn) v(xdut.xlo.xcore.xpair.gp) v(xdut.xlo.xbuf.gp) i(vavdd) i(vdvdd) v(xdut.core_en) v(xdut.bias_hold)
.endc
.end
