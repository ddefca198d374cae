IF polyphase filter block bench

* Four-phase sources, wanted sequence (q leads i) on both buses
V_a_i_p s_a_i_p 0 dc 0.45 ac 1 0
V_a_q_p s_a_q_p 0 dc 0.45 ac 1 90
V_a_i_n s_a_i_n 0 dc 0.45 ac 1 180
V_a_q_n s_a_q_n 0 dc 0.45 ac 1 270
V_b_i_p s_b_i_p 0 dc 0.45 ac 1 0
V_b_q_p s_b_q_p 0 dc 0.45 ac 1 90
V_b_i_n s_b_i_n 0 dc 0.45 ac 1 180
V_b_q_n s_b_q_n 0 dc 0.45 ac 1 270

* IF amplifier output resistance
R_a_i_p s_a_i_p a_i_p 600
R_a_q_p s_a_q_p a_q_p 600
R_a_i_n s_a_i_n a_i_n 600
R_a_q_n s_a_q_n a_q_n 600
R_b_i_p s_b_i_p b_i_p 600
R_b_q_p s_b_q_p b_q_p 600
R_b_i_n s_b_i_n b_i_n 600
R_b_q_n s_b_q_n b_q_n 600

Xdut a_i_p a_q_p a_i_n a_q_n b_i_p b_q_p b_i_n b_q_n out_p out_n 0 if_ppf

* Load and output wires
R_load out_p out_n 10k
C_load out_p out_n 2p
X_wire_p out_p 0 cparasitic c=50f
X_wire_n out_n 0 cparasitic c=50f

.save v(out_p) v(out_n) v(a_i_p) v(s_a_i_p) v(xdut.a1_i_p) v(xdut.a2_i_p) v(xdut.a3_i_p)

.control
set num_threads=1

* Measure the four stage resistors of line a_i_p from a 100 mV DC step
alter @V_a_i_p[dc] = 0.55
op
let line = (v(s_a_i_p) - v(a_i_p)) / 600
let r_stage1_ohm = (v(a_i_p) - v(xdut.a1_i_p)) / line
let r_stage2_ohm = (v(xdut.a1_i_p) - v(xdut.a2_i_p)) / line
let r_stage3_ohm = (v(xdut.a2_i_p) - v(xdut.a3_i_p)) / line
let r_stage4_ohm = (v(xdut.a3_i_p) - v(out_p)) / line
print r_stage1_ohm r_stage2_ohm r_stage3_ohm r_stage4_ohm
set op_plot = $curplot
alter @V_a_i_p[dc] = 0.45

* Run the wanted sequence, A and B; point 32 is 36.125 MHz
ac lin 65 32.125meg 40.125meg
set wanted_plot = $curplot
let out = v(out_p) - v(out_n)
let centre_mhz = real(frequency[32]) / 1e6
print centre_mhz
let gain_ab_db = db(out[32] / 2)
let zin = v(a_i_p)[32] / ((v(s_a_i_p)[32] - v(a_i_p)[32]) / 600)
let zin_re_ohm = real(zin)
let zin_im_ohm = imag(zin)
print gain_ab_db zin_re_ohm zin_im_ohm

* Run the image sequence (q lags i)
alter @V_a_q_p[acphase] = -90
alter @V_a_q_n[acphase] = 90
alter @V_b_q_p[acphase] = -90
alter @V_b_q_n[acphase] = 90
ac lin 65 32.125meg 40.125meg
let out = v(out_p) - v(out_n)
let irr = db({$wanted_plot}.out) - db(out)
let irr_rc100_db = vecmin(irr)
print irr_rc100_db

* Run the wanted sequence on A alone, B quiet
alter @V_a_q_p[acphase] = 90
alter @V_a_q_n[acphase] = 270
alter @V_b_i_p[acmag] = 0
alter @V_b_q_p[acmag] = 0
alter @V_b_i_n[acmag] = 0
alter @V_b_q_n[acmag] = 0
ac lin 65 32.125meg 40.125meg
let out = v(out_p) - v(out_n)
let gain_a_db = db(out[32] / 2)
let ab_over_a_db = {$wanted_plot}.gain_ab_db - gain_a_db
print gain_a_db ab_over_a_db

* Scale the kit's rppd sheet resistance to R x 0.80, then R x 1.23
* The runs set typical sheet resistance times the scale, so irr_rc080_db and irr_rc123_db mean
* R x 0.80 and x 1.23 only at the typical corner.
foreach scale 080 123
  if $scale = 080
    alterparam rsh_rppd = 208
  else
    alterparam rsh_rppd = 319.8
  end
  reset

  * Check that the resistor really moved
  alter @V_a_i_p[dc] = 0.55
  op
  let line = (v(s_a_i_p) - v(a_i_p)) / 600
  let r_scaled = (v(a_i_p) - v(xdut.a1_i_p)) / line
  let r_scale_{$scale} = r_scaled / {$op_plot}.r_stage1_ohm
  print r_scale_{$scale}
  alter @V_a_i_p[dc] = 0.45

  ac lin 65 32.125meg 40.125meg
  set wanted_plot = $curplot
  let out = v(out_p) - v(out_n)
  alter @V_a_q_p[acphase] = -90
  alter @V_a_q_n[acphase] = 90
  alter @V_b_q_p[acphase] = -90
  alter @V_b_q_n[acphase] = 90
  ac lin 65 32.125meg 40.125meg
  let out = v(out_p) - v(out_n)
  let irr = db({$wanted_plot}.out) - db(out)
  let irr_rc{$scale}_db = vecmin(irr)
  print irr_rc{$scale}_db
end
.endc
.end
