bias_loop: loop gain of the IF bias reference

* The loop is broken at the amplifier's input: a large inductor closes it at DC between ref
* and sense, and a large capacitor injects the test signal into sense.
vdd vdd 0 {vdd}
rcm_top vdd vcm 30k
rcm_bot vcm 0 10k

xcore vdd 0 vbp ref sense if_bias_core
lbreak ref sense 1e6
cinject sense inject 1
vinject inject 0 dc 0 ac 1

* the closed cell beside it, to show that the break keeps the operating point
xbias vdd 0 vbp_closed if_bias

* the four amplifiers on vbp, inputs at vcm
xamp1 vdd 0 vcm vcm op1 on1 vbp if_amp
xamp2 vdd 0 vcm vcm op2 on2 vbp if_amp
xamp3 vdd 0 vcm vcm op3 on3 vbp if_amp
xamp4 vdd 0 vcm vcm op4 on4 vbp if_amp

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

.save v(ref) v(sense) v(vbp) v(vbp_closed)

.control
op
let op_shift_mv = 1000*(v(vbp) - v(vbp_closed))
echo "op_shift_mv = $&op_shift_mv"

ac dec 40 10 10g

* loop gain, its phase starts at 0 and falls
let loop = -v(ref)/v(sense)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let loop_gain_db = loop_db[0]
meas ac unity_hz when loop_db=0
meas ac unity_deg find loop_deg when loop_db=0
let unity_mhz = unity_hz/1e6

* Take 360 degrees off a loop that starts near 180 degrees, because positive feedback must
* read as a failing margin.
let phase_margin_deg = 180 + unity_deg - 360*(abs(loop_deg[0]) gt 90)
echo "loop_gain_db = $&loop_gain_db"
echo "unity_mhz = $&unity_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
