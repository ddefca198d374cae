* LO gate bias
.subckt lo_bias vdd vss vcm vblo lo_i_p lo_q_p lo_i_n lo_q_n

* string current, 17 uA at typical
XRtop vdd vrep vss rppd w=1u l=132u b=0

* threshold replica, one switch at 0.5 uA/um so that its Vgs sits at Vth
XMrep vrep vrep vcm vss sg13_lv_nmos w=24u l=0.2u ng=4

* vcm foot, 25 kohm carries the replica's 11 uA
XRcm vcm vss vss rppd w=1u l=96u b=0

* string load
* The former fixed divider stays as a plain load, so that the replica current and vcm are
* those the IF amplifiers were sized for.
XRload1 vrep nload vss rppd w=0.5u l=79.5u b=0
XRload2 nload vss vss rppd w=0.5u l=114.5u b=0

* reference current, 1 uA from 0.71 Mohm
XMref pref pref vdd vdd sg13_lv_pmos w=1u l=2u
XRref pref vss vss rhigh w=0.5u l=240u b=0

* mirror outputs, 1 uA a finger, long channel for matching
XMup vblo pref vdd vdd sg13_lv_pmos w=8u l=2u ng=8
XMfeed vrep pref vdd vdd sg13_lv_pmos w=10u l=2u ng=10
XMsink_feed nsink pref vdd vdd sg13_lv_pmos w=10u l=2u ng=10
XMsink_diode nsink nsink vss vss sg13_lv_nmos w=20u l=2u ng=4
XMsink vdet nsink vss vss sg13_lv_nmos w=20u l=2u ng=4

* detector bias, one Vsg below the replica
* XMfeed returns to vrep the 10 uA that XMdet_rep takes, so the NMOS replica keeps its current.
* 0.31 uA/um is well below the detectors' density at the valley. The lower Vsg lifts vblo by
* a fixed step, which with the coupling ratio holds conduction at +6 dBm as well as at +10 dBm,
* and keeps vdet at 0.18 V at slow_cold, enough for XMsink.
XMdet_rep vdet vdet vrep vrep sg13_lv_pmos w=32u l=0.3u ng=8

* coupling to the LO phases
* 300 fF against 46 fF plus the detector gate and wire load passes about 0.8 of the gate
* amplitude; the valley detector reads that as 0.707. Every phase carries the same network,
* so the LO filter's quadrature balance is kept.
XCc_ip lo_i_p det_ip cap_cmim w=14.1u l=14.1u
XCc_qp lo_q_p det_qp cap_cmim w=14.1u l=14.1u
XCc_in lo_i_n det_in cap_cmim w=14.1u l=14.1u
XCc_qn lo_q_n det_qn cap_cmim w=14.1u l=14.1u
XCs_ip det_ip vss cap_cmim w=5.5u l=5.5u
XCs_qp det_qp vss cap_cmim w=5.5u l=5.5u
XCs_in det_in vss cap_cmim w=5.5u l=5.5u
XCs_qn det_qn vss cap_cmim w=5.5u l=5.5u

* detector gate bias, 200 kohm: 75 ns against 0.85 ns LO period
XRb_ip det_ip vdet vss rhigh w=0.5u l=68u b=0
XRb_qp det_qp vdet vss rhigh w=0.5u l=68u b=0
XRb_in det_in vdet vss rhigh w=0.5u l=68u b=0
XRb_qn det_qn vdet vss rhigh w=0.5u l=68u b=0

* valley detector onto vblo
* vblo takes the deepest of the four gates plus one Vsg. 8 uA keeps its output resistance low,
* so vblo settles well within the gates' own 190 ns behind the LO filter's 5 pF and 36 kohm.
XMdet_ip vss det_ip vblo vblo sg13_lv_pmos w=8u l=0.3u ng=2
XMdet_qp vss det_qp vblo vblo sg13_lv_pmos w=8u l=0.3u ng=2
XMdet_in vss det_in vblo vblo sg13_lv_pmos w=8u l=0.3u ng=2
XMdet_qn vss det_qn vblo vblo sg13_lv_pmos w=8u l=0.3u ng=2

* decoupling
XCcm vcm vss cap_cmim w=50u l=50u
XCblo vblo vss cap_cmim w=50u l=50u

* wire loads, estimated
XWdet_ip det_ip vss cparasitic c=5f
XWdet_qp det_qp vss cparasitic c=5f
XWdet_in det_in vss cparasitic c=5f
XWdet_qn det_qn vss cparasitic c=5f
.ends lo_bias
