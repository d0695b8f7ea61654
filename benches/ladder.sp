* bare tapered and uniform ladders as 1-ports at their own quarter wave
.include ../spice/swo_line.spice
.include ../spice/swo_line_uniform.spice

* Core load at the reference code and at code 31, from the shipped model.
.param c_reference=351.5f c_full=420.4f

* BARE LADDERS
xtaper t_p t_n swo_line
xu1 u1_p u1_n swo_line_c1
xu2 u2_p u2_n swo_line_c2
xu3 u3_p u3_n swo_line_c3
xu4 u4_p u4_n swo_line_c4
xu5 u5_p u5_n swo_line_c5
itaper t_n t_p dc 0 ac 1
iu1 u1_n u1_p dc 0 ac 1
iu2 u2_n u2_p dc 0 ac 1
iu3 u3_n u3_p dc 0 ac 1
iu4 u4_n u4_p dc 0 ac 1
iu5 u5_n u5_p dc 0 ac 1

* LOADED BY THE CORE, FOR INFORMATION
xtaper_r tr_p tr_n swo_line
xu3_r u3r_p u3r_n swo_line_c3
ctaper_r tr_p tr_n {c_reference}
cu3_r u3r_p u3r_n {c_reference}
itaper_r tr_n tr_p dc 0 ac 1
iu3_r u3r_n u3r_p dc 0 ac 1
xtaper_f tf_p tf_n swo_line
xu3_f u3f_p u3f_n swo_line_c3
ctaper_f tf_p tf_n {c_full}
cu3_f u3f_p u3f_n {c_full}
itaper_f tf_n tf_p dc 0 ac 1
iu3_f u3f_n u3f_p dc 0 ac 1

* Q is the resonance over its -3 dB width of |Z|, found on a 2.3 MHz grid with interpolation.
.control
set num_threads=1
ac lin 8001 12g 32g
let best = 0
foreach name t u1 u2 u3 u4 u5 tr u3r tf u3f
  let z = mag(v({$name}_p) - v({$name}_n))
  meas ac zpeak max z
  let edge = zpeak / sqrt(2)
  meas ac flow when z=edge rise=1
  meas ac fhigh when z=edge fall=last
  let q_{$name} = (fhigh + flow) / 2 / (fhigh - flow)
  let f_{$name} = (fhigh + flow) / 2 * 1e-9
end
let best = max(max(max(q_u1, q_u2), max(q_u3, q_u4)), q_u5)
let q_ratio = q_t / best
let loaded_reference_ratio = q_tr / q_u3r
let loaded_full_ratio = q_tf / q_u3f
echo "q_tapered = $&q_t"
echo "q_uniform_best = $&best"
echo "q_ratio = $&q_ratio"
echo "f_tapered_ghz = $&f_t"
echo "loaded_reference_ratio = $&loaded_reference_ratio"
echo "loaded_full_ratio = $&loaded_full_ratio"
echo "f_loaded_reference_ghz = $&f_tr"
echo "f_loaded_full_ghz = $&f_tf"
.endc
.end
