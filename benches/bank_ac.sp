swo_bank differential capacitance, Q and AVDD leakage

* CODE BITS
.param code=0
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}

VAVDD avdd 0 {vdd}
VB0 b0 0 {bit0*vdd}
VB1 b1 0 {bit1*vdd}
VB2 b2 0 {bit2*vdd}
VB3 b3 0 {bit3*vdd}
VB4 b4 0 {bit4*vdd}

* DIFFERENTIAL DRIVE
VLP lp 0 dc {vdd/2} ac 0.5
VLN ln 0 dc {vdd/2} ac -0.5

XBANK lp ln b0 b1 b2 b3 b4 avdd 0 swo_bank

.control
set num_threads=1

* EVERY CODE AT 15 GHZ
* Each plot is destroyed once read. A failed analysis then leaves no vectors, its done
* entry stays 0 and no figure is printed, rather than the previous code's values.
let done = vector(34)*0
let cap = vector(32)*0
let q = vector(32)*0
let k = 0
while k < 32
  alterparam code = $&k
  reset
  ac lin 1 15e9 15e9
  let y = -i(vlp)/(v(lp)-v(ln))
  let cap[k] = imag(y)/(2*pi*15e9)*1e15
  let q[k] = imag(y)/real(y)
  let done[k] = 1+0*real(y)
  destroy $curplot
  let k = k + 1
end

* LEAKAGE AT BOTH ENDS
let leak = vector(2)*0
alterparam code = 0
reset
op
let leak[0] = -i(vavdd)*1e6
let done[32] = 1+0*i(vavdd)
destroy $curplot
alterparam code = 31
reset
op
let leak[1] = -i(vavdd)*1e6
let done[33] = 1+0*i(vavdd)
destroy $curplot

* FIGURES
let c_empty_ff = cap[0]
let c_bit0_ff = cap[1]-cap[0]
let c_bit1_ff = cap[2]-cap[0]
let c_bit2_ff = cap[4]-cap[0]
let c_bit3_ff = cap[8]-cap[0]
let c_bit4_ff = cap[16]-cap[0]
let c_full_ff = cap[31]-cap[0]
let q_code0 = q[0]
let q_code31 = q[31]
let step = cap[1,31]-cap[0,30]
let step_min_ff = vecmin(step)
let step_max_ff = vecmax(step)
let ileak_code0_ua = leak[0]
let ileak_code31_ua = leak[1]
if vecmin(done) > 0.5
  echo "c_empty_ff = $&c_empty_ff"
  echo "c_bit0_ff = $&c_bit0_ff"
  echo "c_bit1_ff = $&c_bit1_ff"
  echo "c_bit2_ff = $&c_bit2_ff"
  echo "c_bit3_ff = $&c_bit3_ff"
  echo "c_bit4_ff = $&c_bit4_ff"
  echo "c_full_ff = $&c_full_ff"
  echo "step_min_ff = $&step_min_ff"
  echo "step_max_ff = $&step_max_ff"
  echo "q_code0 = $&q_code0"
  echo "q_code31 = $&q_code31"
  echo "ileak_code0_ua = $&ileak_code0_ua"
  echo "ileak_code31_ua = $&ileak_code31_ua"
else
  echo "bank_ac: an analysis failed, no figures"
end
.endc

.end
