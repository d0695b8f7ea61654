* open-loop core at the reference code, impedance and noise at the line
.include ../spice/swo_line.spice
.include ../spice/swo_line_uniform.spice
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

* CODE
.param code=14
vb0 b0 0 {vdd*(floor(code/1)%2)}
vb1 b1 0 {vdd*(floor(code/2)%2)}
vb2 b2 0 {vdd*(floor(code/4)%2)}
vb3 b3 0 {vdd*(floor(code/8)%2)}
vb4 b4 0 {vdd*(floor(code/16)%2)}

* OPEN CORE
* The loop is broken as in the openloop bench. The drive nodes sit on 1 F to ground,
* so the pair devices that face them add no noise at the line.
xpa LP drive_n TAIL VBN hold NS AVDD 0 swo_pair
xpb drive_p LN TAIL VBN hold NS AVDD 0 swo_pair
xtail IREF TAIL NB VBN NS bias_en hold core_en AVDD 0 swo_tail
xtail_b IREF_B TAIL NB_B VBN NS_B bias_en hold core_en AVDD 0 swo_tail
xbank LP LN b0 b1 b2 b3 b4 AVDD 0 swo_bank
xline LINE_P LN swo_line
xwlp LP 0 cparasitic c=15f
xwln LN 0 cparasitic c=15f
xwtail TAIL 0 cparasitic c=5f
xwnb NB 0 cparasitic c=10f
xwnb_b NB_B 0 cparasitic c=10f
xwvbn VBN 0 cparasitic c=10f
lchoke_p drive_p LP 1k
lchoke_n drive_n LN 1k
cground_p drive_p 0 1
cground_n drive_n 0 1

* BUFFER AND MIXER AS IN swo_lo
xbuf LP LN LOP LON NB hold bias_en AVDD 0 swo_buf
xwop LOP 0 cparasitic c=5f
xwon LON 0 cparasitic c=5f
xmix LOP LON 0 mixer_load

* PROBES
* The line current is read through a zero-volt source. Below a few hundred MHz the line
* is nearly a short, so this is the short-circuit noise current of the core.
vline LP LINE_P 0
hline line_current 0 vline 1
iprobe LN LP dc 0 ac 1

.control
* LOADED LINE
ac lin 2001 10g 20g
wrdata impedance.txt real(v(LP) - v(LN)) imag(v(LP) - v(LN))
noise v(LP, LN) iprobe lin 2001 10g 20g
setplot previous
wrdata line_noise.txt onoise_spectrum

* FLICKER
noise v(line_current) iprobe dec 20 1k 1g
setplot previous
wrdata current_noise.txt onoise_spectrum

* EVERY SOURCE AT ONE FREQUENCY
noise v(LP, LN) iprobe lin 1 15g 15g 1
print all > contributions.txt
.endc
.end
