* swo_lo tuning range at codes 0 and 31
.include ../spice/swo_lo.spice
.include ../spice/mixer_load.spice
.include ../spice/iref_source.spice
.param code=0

* SUPPLIES AND REFERENCE
vavdd AVDD 0 {vdd}
vvref VREF 0 {vdd}
xref IREF VREF 0 iref_source

* ENABLES
* The bias is up from the operating point, so only the core's start is replayed. bias_hold
* falls 1 ns after core_en.
vbias bias_src 0 {vdd}
rbias bias_src bias_en 500
vhold hold_src 0 pwl(0 {vdd} 1.2n {vdd} 1.25n 0)
rhold hold_src hold 500
vcore core_src 0 pwl(0 0 0.2n 0 0.25n {vdd})
rcore core_src core_en 500

* CODE
vb0 b0 0 {vdd*(floor(code/1)%2)}
vb1 b1 0 {vdd*(floor(code/2)%2)}
vb2 b2 0 {vdd*(floor(code/4)%2)}
vb3 b3 0 {vdd*(floor(code/8)%2)}
vb4 b4 0 {vdd*(floor(code/16)%2)}
xlo LOP LON IREF bias_en hold core_en b0 b1 b2 b3 b4 AVDD 0 swo_lo
xmix LOP LON 0 mixer_load

* Trapezoidal steps of 1.5 ps read 0.18% low, which the measurement takes out. The
* buffer gates settle through their 8.8 kohm bias resistors with a time constant near
* 5.4 ns, so the frequency is read over the last 3 ns of 35 and again 5 ns earlier.
.options method=trap reltol=1e-4 klu
.save v(LOP) v(LON)

.control
set num_threads=1
foreach c 0 31
  alterparam code=$c
  reset
  tran 1.5p 35n 0 1.5p
  wrdata tune_{$c}.txt v(LOP)-v(LON)
  destroy all
end
.endc
.end
