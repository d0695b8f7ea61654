* swo_tail current, VBN and NB with the bias and core enabled
.include ../spice/iref_source.spice

vavdd AVDD 0 {vdd}
vvref VREF 0 {vdd}
xref IREF VREF 0 iref_source
vbias BIAS_EN 0 {vdd}
vhold HOLD 0 0
vcore CORE_EN 0 {vdd}

* PAIR STAND-IN
* Two NMOS of the pair's size, gates on VBN, set the tail node where the pair does.
vline line 0 {vdd / 2}
xn1 line VBN TAIL 0 sg13_lv_nmos w=32u l=0.13u ng=16
xn2 line VBN TAIL 0 sg13_lv_nmos w=32u l=0.13u ng=16

xdut IREF TAIL NB VBN NS BIAS_EN HOLD CORE_EN AVDD 0 swo_tail

.control
set num_threads=1
op
let tail_ma = -i(vline) * 1e3
let tail_v = v(TAIL)
let vbn_v = v(VBN)
let nb_v = v(NB)
echo "tail_ma = $&tail_ma"
echo "tail_v = $&tail_v"
echo "vbn_v = $&vbn_v"
echo "nb_v = $&nb_v"
.endc
.end
