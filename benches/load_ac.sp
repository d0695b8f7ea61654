* differential load of the line at the core's operating point, for the frequency model
.include ../spice/swo_core.spice
.include ../spice/mixer_load.spice
.include ../spice/iref_source.spice

.param code=0

vavdd AVDD 0 {vdd}
vvref VREF 0 {vdd}
xref IREF VREF 0 iref_source
vbias bias_en 0 {vdd}
vhold hold 0 0
vcore core_en 0 {vdd}
vb0 b0 0 {vdd*(floor(code/1)%2)}
vb1 b1 0 {vdd*(floor(code/2)%2)}
vb2 b2 0 {vdd*(floor(code/4)%2)}
vb3 b3 0 {vdd*(floor(code/8)%2)}
vb4 b4 0 {vdd*(floor(code/16)%2)}

* swo_lo as its netlist has it, with the line ends brought out
xcore LP LN IREF NB bias_en hold core_en b0 b1 b2 b3 b4 AVDD 0 swo_core
xbuf LP LN LOP LON NB hold bias_en AVDD 0 swo_buf
xwop LOP 0 cparasitic c=5f
xwon LON 0 cparasitic c=5f
xmix LOP LON 0 mixer_load
iprobe LN LP dc 0 ac 1

* The admittance includes the line, which the model subtracts.
.control
set num_threads=1
foreach c 0 1 2 4 8 16 31
  alterparam code=$c
  reset
  ac lin 1 15g 15g
  let y = 1 / (v(LP) - v(LN))
  let g = real(y)
  let b = imag(y)
  echo "code $c g = $&g b = $&b"
  destroy all
end
.endc
.end
