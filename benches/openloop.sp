* swo_lo with the pair's loop broken, loop gain at code 31
.include ../spice/swo_line.spice
.include ../spice/mixer_load.spice
.include ../spice/iref_source.spice

* SUPPLIES AND STATIC ENABLES
vavdd AVDD 0 {vdd}
vvref VREF 0 {vdd}
xref IREF VREF 0 iref_source
xref_b IREF_B VREF 0 iref_source
vbias bias_en 0 {vdd}
vhold hold 0 0
vcore core_en 0 {vdd}
vcode code 0 {vdd}

* OPEN CORE
* Each pair copy drives one line end and keeps its other drain on a stimulus node.
* The loop is broken at the line side of the NMOS coupling capacitors and at the PMOS
* gates, which both sit on the stimulus node, so LP and LN carry the same devices as
* in the closed core. The 1 kH chokes hold the stimulus nodes at the closed-loop
* operating point.
xpa LP drive_n TAIL VBN hold NS AVDD 0 swo_pair
xpb drive_p LN TAIL VBN hold NS AVDD 0 swo_pair
* Two tails in parallel give each pair device its closed-loop current and keep the
* tail noise common to both line ends.
xtail IREF TAIL_A NB VBN NS bias_en hold core_en AVDD 0 swo_tail
vsense_tail TAIL TAIL_A 0
xtail_b IREF_B TAIL NB_B VBN NS_B bias_en hold core_en AVDD 0 swo_tail
xbank LP LN code code code code code AVDD 0 swo_bank
xline LP LN swo_line
xwlp LP 0 cparasitic c=15f
xwln LN 0 cparasitic c=15f
xwtail TAIL 0 cparasitic c=5f
xwnb NB 0 cparasitic c=10f
xwnb_b NB_B 0 cparasitic c=10f
xwvbn VBN 0 cparasitic c=10f
lchoke_p drive_p LP 1k
lchoke_n drive_n LN 1k
cstim_p drive_p stim_p 1
cstim_n drive_n stim_n 1
vstim_p stim_p 0 dc 0 ac 0.5
vstim_n stim_n 0 dc 0 ac 0.5 180

* HEADROOM REPLICAS
* The drawn cells come in extracted, so their devices are not reachable by name. A copy
* of the tail device and of one NMOS pair device sits at the same terminal voltages,
* held by unity-gain sources, and gives Vdsat. Their gates take NB and VBN, which reach
* the real gates at DC through the core_en switch and the gate resistor.
etail_d rep_tail_d 0 TAIL 0 1
xrep_tail rep_tail_d NB 0 0 sg13_lv_nmos w=72u l=0.3u ng=72
epair_d rep_pair_d 0 LP 0 1
epair_s rep_pair_s 0 TAIL 0 1
xrep_pair rep_pair_d VBN rep_pair_s 0 sg13_lv_nmos w=32u l=0.13u ng=16

* BUFFER AND MIXER AS IN swo_lo
xbuf LP LN LOP LON NB hold bias_en AVDD 0 swo_buf
xwop LOP 0 cparasitic c=5f
xwon LON 0 cparasitic c=5f
xmix LOP LON 0 mixer_load

.control
set num_threads=1
op

* HEADROOM AT THE OPERATING POINT
* Figures of the operating point are printed before the .ac plot replaces it.
let tail_ma = i(vsense_tail) * 1e3
let tail_replica_ma = @n.xrep_tail.nsg13_lv_nmos[ids] * 1e3
let tail_margin = v(TAIL) - @n.xrep_tail.nsg13_lv_nmos[vdss]
let pair_margin = v(LP) - v(TAIL) - @n.xrep_pair.nsg13_lv_nmos[vdss]
let vbn = v(VBN)
let tail_v = v(TAIL)
let line_cm = v(LP)
echo "tail_ma = $&tail_ma"
echo "tail_replica_ma = $&tail_replica_ma"
echo "vbn_v = $&vbn"
echo "tail_v = $&tail_v"
echo "line_cm_v = $&line_cm"
echo "tail_vds_margin_v = $&tail_margin"
echo "pair_vds_margin_v = $&pair_margin"

ac lin 2001 10g 20g
let gain = (v(LP) - v(LN)) / (v(drive_p) - v(drive_n))
let phase = cph(gain) * 180 / pi
let magnitude = mag(gain)
meas ac f_zero when phase=0 cross=1
meas ac loop_gain find magnitude at=f_zero
let f_ghz = f_zero * 1e-9
echo "loop_gain = $&loop_gain"
echo "f_zero_ghz = $&f_ghz"
.endc
.end
