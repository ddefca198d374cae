gate_loops: loop gain and output impedance of the vblo and vf drivers
.include cells/lo_ppf.spice
.include cells/lo_bias.spice
.include cells/mixer.spice

* band code of the channel
.param fch_mhz = 1220
.include benches/band_pins.spice

vdd vdd 0 {vdd}

* The front end as the top cell wires it, LO idle: the LO filter with its gate coupling, the
* gate bias and the 16 switch gates, with the switches' RF and IF nodes at vcm.
.subckt front vdd vss vcm vblo vf drive gate vf_drive vf_gate band0 band1 band2 band3 band4
rlo_p lop vss 50
rlo_n lon vss 50
xlo lop lon g_ip g_qp g_in g_qn vblo vdd vss band0 band1 band2 band3 band4 vf p_ip p_qp p_in p_qn lo_ppf
xbias vdd vss vcm vblo vf p_ip p_qp p_in p_qn drive gate vf_drive vf_gate lo_bias_core
xmix_ii vcm vcm g_ip g_in vcm vcm vcm vss mixer
xmix_iq vcm vcm g_qp g_qn vcm vcm vcm vss mixer
xmix_qi vcm vcm g_ip g_in vcm vcm vcm vss mixer
xmix_qq vcm vcm g_qp g_qn vcm vcm vcm vss mixer
xw_ip g_ip vss cparasitic c=30f
xw_qp g_qp vss cparasitic c=30f
xw_in g_in vss cparasitic c=30f
xw_qn g_qn vss cparasitic c=30f
xwp_ip p_ip vss cparasitic c=20f
xwp_qp p_qp vss cparasitic c=20f
xwp_in p_in vss cparasitic c=20f
xwp_qn p_qn vss cparasitic c=20f
.ends front

* vblo loop broken at the sink's gate; a large inductor closes it at DC
xa vdd 0 vcm_a vblo_a vf_a drive_a gate_a vfd_a vfd_a band0 band1 band2 band3 band4 front
lbreak_a drive_a gate_a 1e6
cinject_a gate_a inject_a 1
vinject_a inject_a 0 dc 0 ac 1

* vf loop broken at the driver's gate
xb vdd 0 vcm_b vblo_b vf_b drive_b drive_b vfd_b vfg_b band0 band1 band2 band3 band4 front
lbreak_b vfd_b vfg_b 1e6
cinject_b vfg_b inject_b 1
vinject_b inject_b 0 dc 0 ac 1

* the closed cell on its own, because signoff takes a cell's file only into a bench that
* names the cell; the two front ends below show that the breaks keep the operating point
xclosed vdd 0 vcm_e vblo_e vf_e 0 0 0 0 lo_bias

* both loops closed, 1 A into vblo and into vf, for the output impedances
xc vdd 0 vcm_c vblo_c vf_c drive_c drive_c vfd_c vfd_c band0 band1 band2 band3 band4 front
iblo 0 vblo_c dc 0 ac 1
xd vdd 0 vcm_d vblo_d vf_d drive_d drive_d vfd_d vfd_d band0 band1 band2 band3 band4 front
ivf 0 vf_d dc 0 ac 1

.save v(vblo_e) v(vf_e) v(drive_a) v(gate_a) v(vfd_b) v(vfg_b) v(vblo_c) v(vf_d) v(vblo_a) v(vf_b)

.control
op
let vblo_op_v = v(vblo_a)
let vf_op_v = v(vf_b)
echo "vblo_op_v = $&vblo_op_v"
echo "vf_op_v = $&vf_op_v"
let vblo_op_shift_mv = 1000*(v(vblo_a) - v(vblo_c))
let vf_op_shift_mv = 1000*(v(vf_b) - v(vf_d))
echo "vblo_op_shift_mv = $&vblo_op_shift_mv"
echo "vf_op_shift_mv = $&vf_op_shift_mv"

ac dec 40 1k 10g

* loop gains, phase starting at 0 and falling
* Each loop has measures of its own names, because a failed measure keeps an earlier value.
* 360 degrees come off a loop that starts near 180 degrees, so that positive feedback reads as
* a failing margin.
let vblo_gain = -v(drive_a)/v(gate_a)
let vblo_db = db(vblo_gain)
let vblo_deg = 180/pi*cph(vblo_gain)
let vblo_loop_gain_db = vblo_db[0]
echo "vblo_loop_gain_db = $&vblo_loop_gain_db"
meas ac vblo_unity_hz when vblo_db=0
meas ac vblo_unity_deg find vblo_deg when vblo_db=0
let vblo_unity_mhz = vblo_unity_hz/1e6
let vblo_phase_margin_deg = 180 + vblo_unity_deg - 360*(abs(vblo_deg[0]) gt 90)
echo "vblo_unity_mhz = $&vblo_unity_mhz"
echo "vblo_phase_margin_deg = $&vblo_phase_margin_deg"

let vf_gain = -v(vfd_b)/v(vfg_b)
let vf_db = db(vf_gain)
let vf_deg = 180/pi*cph(vf_gain)
let vf_loop_gain_db = vf_db[0]
echo "vf_loop_gain_db = $&vf_loop_gain_db"
meas ac vf_unity_hz when vf_db=0
meas ac vf_unity_deg find vf_deg when vf_db=0
let vf_unity_mhz = vf_unity_hz/1e6
let vf_phase_margin_deg = 180 + vf_unity_deg - 360*(abs(vf_deg[0]) gt 90)
echo "vf_unity_mhz = $&vf_unity_mhz"
echo "vf_phase_margin_deg = $&vf_phase_margin_deg"

* output impedances at 1 and 5 MHz
let zblo = mag(v(vblo_c))
let zvf = mag(v(vf_d))
meas ac vblo_zout_1mhz_ohm find zblo at=1e6
meas ac vblo_zout_5mhz_ohm find zblo at=5e6
meas ac vf_zout_1mhz_ohm find zvf at=1e6
meas ac vf_zout_5mhz_ohm find zvf at=5e6
echo "vblo_zout_1mhz_ohm = $&vblo_zout_1mhz_ohm"
echo "vblo_zout_5mhz_ohm = $&vblo_zout_5mhz_ohm"
echo "vf_zout_1mhz_ohm = $&vf_zout_1mhz_ohm"
echo "vf_zout_5mhz_ohm = $&vf_zout_5mhz_ohm"
.endc
.end
