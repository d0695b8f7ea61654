* swo_pair differential conductance and capacitance at 15 GHz, biased as in the core
.include ../spice/iref_source.spice

vavdd AVDD 0 {vdd}
vvref VREF 0 {vdd}
vhold HOLD 0 0
vns NS 0 0

* BIAS FIXTURE
* A kit mirror of 72 unit fingers gives the tail current, and VBN comes from a bench
* source at the divider's ratio through 1 kohm.
xref IREF VREF 0 iref_source
xmd IREF IREF 0 0 sg13_lv_nmos w=2u l=0.3u ng=2
xmt TAIL IREF 0 0 sg13_lv_nmos w=72u l=0.3u ng=72
xctail TAIL 0 cap_cmim w=15u l=15u
vvbn vbn_src 0 {0.775 * vdd}
rvbn vbn_src VBN 1k

* LINE STAND-IN
* 1 uH closes LP to LN at DC as the shorted line does and is open at 15 GHz.
lshort LP LN 1u
iprobe LN LP dc 0 ac 1

xdut LP LN TAIL VBN HOLD NS AVDD 0 swo_pair

.control
set num_threads=1
op
let tail_v = v(TAIL)
let line_cm_v = v(LP)
echo "tail_v = $&tail_v"
echo "line_cm_v = $&line_cm_v"
ac lin 1 15g 15g
let y = 1 / (v(LP) - v(LN))
let g_neg_ms = -real(y) * 1e3
let c_diff_ff = imag(y) / (2 * pi * 15e9) * 1e15
echo "g_neg_ms = $&g_neg_ms"
echo "c_diff_ff = $&c_diff_ff"
.endc
.end
