* swo_lo stepped through all 32 codes in one transient, for the model bench
.include ../spice/swo_lo.spice
.include ../spice/mixer_load.spice
.include ../spice/iref_source.spice

* Code 0 holds until the gates have settled from the start, then every code holds for
* one step. A bit that turns on moves the
* frequency 1.5 to 3 ns after its edge, because its side nodes discharge through the
* bias resistors first, so each step is 4.5 ns.
.param first=22n step=4.5n edge=20p

* SUPPLIES AND REFERENCE
vavdd AVDD 0 {vdd}
vvref VREF 0 {vdd}
xref IREF VREF 0 iref_source

* ENABLES
* The bias is up from the operating point, as in the tune bench.
vbias bias_src 0 {vdd}
rbias bias_src bias_en 500
vhold hold_src 0 pwl(0 {vdd} 1.2n {vdd} 1.25n 0)
rhold hold_src hold 500
vcore core_src 0 pwl(0 0 0.2n 0 0.25n {vdd})
rcore core_src core_en 500

* CODE COUNTER
* Bit k first rises when the code reaches 2^k and then toggles every 2^k steps, so the
* code counts up by one at the end of every step.
vb0 b0_src 0 pulse(0 {vdd} {first} {edge} {edge} {step-edge} {2*step})
vb1 b1_src 0 pulse(0 {vdd} {first+1*step} {edge} {edge} {2*step-edge} {4*step})
vb2 b2_src 0 pulse(0 {vdd} {first+3*step} {edge} {edge} {4*step-edge} {8*step})
vb3 b3_src 0 pulse(0 {vdd} {first+7*step} {edge} {edge} {8*step-edge} {16*step})
vb4 b4_src 0 pulse(0 {vdd} {first+15*step} {edge} {edge} {16*step-edge} {32*step})
rb0 b0_src b0 500
rb1 b1_src b1 500
rb2 b2_src b2 500
rb3 b3_src b3 500
rb4 b4_src b4 500

xlo LOP LON IREF bias_en hold core_en b0 b1 b2 b3 b4 AVDD 0 swo_lo
xmix LOP LON 0 mixer_load

* Trapezoidal steps of 2 ps read every frequency about 0.32% low, which the bench takes
* out code by code. What is left is a few tens of ppm and nearly the same at every code,
* so the one-point fit takes it up.
.options method=trap reltol=1e-4 klu
.save v(LOP) v(LON) v(b0) v(b4)

.control
set num_threads=1
tran 2p 161.5n 0 2p
wrdata model_steps.txt v(LOP)-v(LON) v(b0) v(b4)
.endc
.end
