* swo_lo at the reference code, swing and frequency on the line
.include ../spice/swo_lo.spice
.include ../spice/mixer_load.spice
.include ../spice/iref_source.spice

.param code=14

* SUPPLIES AND REFERENCE
vavdd AVDD 0 {vdd}
vvref VREF 0 {vdd}
xref IREF VREF 0 iref_source

* ENABLES AS IN THE TUNE BENCH
vbias bias_src 0 pwl(0 0 0.2n 0 0.25n {vdd})
rbias bias_src bias_en 500
vhold hold_src 0 pwl(0 0 0.2n 0 0.25n {vdd} 8.2n {vdd} 8.25n 0)
rhold hold_src hold 500
vcore core_src 0 pwl(0 0 4.2n 0 4.25n {vdd})
rcore core_src core_en 500

* CODE
vb0 b0 0 {vdd*(floor(code/1)%2)}
vb1 b1 0 {vdd*(floor(code/2)%2)}
vb2 b2 0 {vdd*(floor(code/4)%2)}
vb3 b3 0 {vdd*(floor(code/8)%2)}
vb4 b4 0 {vdd*(floor(code/16)%2)}

xlo LOP LON IREF bias_en hold core_en b0 b1 b2 b3 b4 AVDD 0 swo_lo
xmix LOP LON 0 mixer_load

.options method=gear reltol=1e-4 klu
.save v(xlo.lp) v(xlo.ln)

.control
tran 0.5p 14n 0 0.5p
wrdata line.txt v(xlo.lp) - v(xlo.ln)
.endc
.end
