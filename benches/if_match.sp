if_match: gain and phase spread of the four IF paths at 36.125 MHz

* supply and input common mode, vdd/4
vdd vdd 0 {vdd}
rcm_top vdd vcm 30k
rcm_bot vcm 0 10k

* one differential input drives all four amplifiers
vin_p in_p vcm dc 0 ac 0.5
vin_n in_n vcm dc 0 ac 0.5 180

xbias vdd 0 vbp if_bias
xamp1 vdd 0 in_p in_n op1 on1 vbp if_amp
xamp2 vdd 0 in_p in_n op2 on2 vbp if_amp
xamp3 vdd 0 in_p in_n op3 on3 vbp if_amp
xamp4 vdd 0 in_p in_n op4 on4 vbp if_amp

* filter stand-in, 1.5 kohm and 4 pF an output
rl1p op1 l1p 1.5k
cl1p l1p 0 4p
rl1n on1 l1n 1.5k
cl1n l1n 0 4p
rl2p op2 l2p 1.5k
cl2p l2p 0 4p
rl2n on2 l2n 1.5k
cl2n l2n 0 4p
rl3p op3 l3p 1.5k
cl3p l3p 0 4p
rl3n on3 l3n 1.5k
cl3n l3n 0 4p
rl4p op4 l4p 1.5k
cl4p l4p 0 4p
rl4n on4 l4n 1.5k
cl4n l4n 0 4p

.save v(op1) v(on1) v(op2) v(on2) v(op3) v(on3) v(op4) v(on4)

.control
ac lin 1 36.125e6 36.125e6

* each path against the mean of the four
let g1 = v(op1) - v(on1)
let g2 = v(op2) - v(on2)
let g3 = v(op3) - v(on3)
let g4 = v(op4) - v(on4)
let mean = (g1 + g2 + g3 + g4)/4
let gain_dev = vector(4)
let phase_dev = vector(4)
let gain_dev[0] = abs(100*(mag(g1)/mag(mean) - 1))
let gain_dev[1] = abs(100*(mag(g2)/mag(mean) - 1))
let gain_dev[2] = abs(100*(mag(g3)/mag(mean) - 1))
let gain_dev[3] = abs(100*(mag(g4)/mag(mean) - 1))
let phase_dev[0] = abs(180/pi*ph(g1/mean))
let phase_dev[1] = abs(180/pi*ph(g2/mean))
let phase_dev[2] = abs(180/pi*ph(g3/mean))
let phase_dev[3] = abs(180/pi*ph(g4/mean))

* figures
let gain_36_db = db(mean)
let path_gain_dev_pct = vecmax(gain_dev)
let path_phase_dev_deg = vecmax(phase_dev)
echo "gain_36_db = $&gain_36_db"
echo "path_gain_dev_pct = $&path_gain_dev_pct"
echo "path_phase_dev_deg = $&path_phase_dev_deg"
.endc
.end
