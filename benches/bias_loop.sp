bias_loop: loop gain of the IF bias reference

* The loop is broken at the amplifier's input: a large inductor closes it at DC between ref
* and sense, and a large capacitor injects the test signal into sense.
vdd vdd 0 {vdd}

* input common mode from the LO bias, as the mixers pass it on; its LO detector inputs
* idle, because only vcm reaches the amplifiers
xlo_bias vdd 0 vcm vblo vf 0 0 0 0 lo_bias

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
xwire_vbp vbp 0 cparasitic c=60f

* the IF filters and the output load, as in the chain; B takes qq and -qi
xif_ppf op1 op2 on1 on2 op4 on3 on4 op3 outp outn 0 if_ppf
cload outp outn 2p
rload outp outn 10k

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
