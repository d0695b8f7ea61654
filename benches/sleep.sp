* laotaperosc sleep current with EN held low
.include ../spice/laotaperosc.spice
.include ../build/seq/swo_seq.spice
.include ../spice/mixer_load.spice
.include ../spice/iref_source.spice

.param refcode=14

* SUPPLIES
vavdd AVDD 0 {vdd}
vdvdd DVDD 0 {dvdd}
vvref VREF 0 {vdd}

* CLOCK RUNS, EN STAYS LOW
vclk clk_src 0 pulse(0 {dvdd} 0.5n 50p 50p 1.95n 4n)
rclk clk_src clk_in 200
xclkbuf CLK clk_in DVDD 0 sg13g2_buf_4
vrst rst_src 0 pwl(0 0 1.2n 0 1.25n {dvdd})
rrst rst_src RSTN 1k
ven en_src 0 0
ren en_src EN 1k

* CODE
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

xdut AVDD DVDD 0 CLK RSTN EN IREF CODE0 CODE1 CODE2 CODE3 CODE4 LOP LON READY laotaperosc
xref IREF VREF 0 iref_source
xmix LOP LON 0 mixer_load
cready READY 0 5f

.options method=gear reltol=1e-4
.save i(vavdd) i(vdvdd)

* The operating point can land in a false state, so current is taken from a transient.
.control
set num_threads=1
tran 10p 40n
meas tran iavdd avg i(vavdd) from=20n to=40n
meas tran idvdd avg i(vdvdd) from=20n to=40n
let iavdd_ua = -iavdd * 1e6
let idvdd_ua = -idvdd * 1e6
echo "iavdd_ua = $&iavdd_ua"
echo "idvdd_ua = $&idvdd_ua"
.endc
.end
