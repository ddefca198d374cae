if_amp_ac: differential gain of one IF amplifier into its load

* supply and input common mode, vdd/4
vdd vdd 0 {vdd}
rcm_top vdd vcm 30k
rcm_bot vcm 0 10k

* differential input, 1 V
vin_p in_p vcm dc 0 ac 0.5
vin_n in_n vcm dc 0 ac 0.5 180

xbias vdd 0 vbp if_bias
xamp vdd 0 in_p in_n out_p out_n vbp if_amp

* filter stand-in, 1.5 kohm and 4 pF an output
rl_p out_p l_p 1.5k
cl_p l_p 0 4p
rl_n out_n l_n 1.5k
cl_n l_n 0 4p

.save v(out_p) v(out_n)

.control
ac lin 3 32.125e6 40.125e6
let gain = db(v(out_p) - v(out_n))
let gain_32_db = gain[0]
let gain_36_db = gain[1]
let gain_40_db = gain[2]
let flatness_db = vecmax(gain) - vecmin(gain)
let phase_36_deg = 180/pi*cph(v(out_p) - v(out_n))[1]
echo "gain_32_db = $&gain_32_db"
echo "gain_36_db = $&gain_36_db"
echo "gain_40_db = $&gain_40_db"
echo "flatness_db = $&flatness_db"
echo "phase_36_deg = $&phase_36_deg"
.endc
.end
