* LO gate bias
.subckt lo_bias vdd vss vcm vblo vf sense_i_p sense_q_p sense_i_n sense_q_n
Xcore vdd vss vcm vblo vf sense_i_p sense_q_p sense_i_n sense_q_n drive drive vf_drive vf_drive lo_bias_core
.ends lo_bias

* Both loops stay open here, vblo's between drive and gate and vf's between vf_drive and
* vf_gate, so that benches/gate_loops.sp can break them at the driving gates; lo_bias above
* closes them.
.subckt lo_bias_core vdd vss vcm vblo vf sense_i_p sense_q_p sense_i_n sense_q_n drive gate vf_drive vf_gate

* reference, PTAT over rppd
* The current at which the threshold replica's Vgs equals the switch's model threshold moves
* as T over the rppd sheet within 7 % at the four corners (17 % less at ff is the largest
* step), so every current below is a multiple of nVt ln 8 over 36 kohm, 2 uA at typical.
* Both devices sit in weak inversion at 0.05 uA/um.
XMra nref nref vss vss sg13_lv_nmos w=40u l=1u ng=4
XMrb pref nref nrs vss sg13_lv_nmos w=320u l=1u ng=32
XRrs nrs vss vss rppd w=1u l=138u b=0
XMrc pref pref vdd vdd sg13_lv_pmos w=4u l=2u
XMrd nref pref vdd vdd sg13_lv_pmos w=4u l=2u

* start-up
* With the reference off, the weak pull-up lifts nsu and XMsu3 feeds pref into nref. Running,
* XMsu2 holds nsu near vss, so XMsu3 sits 0.2 V below its threshold.
XMsu1 nsu vss vdd vdd sg13_lv_pmos w=0.5u l=40u
XMsu2 nsu nref vss vss sg13_lv_nmos w=40u l=1u ng=4
XMsu3 pref nsu nref vss sg13_lv_nmos w=1u l=1u

* vcm string
* The string of the release at four times its current, so that vcm keeps its value within
* 7 mV at every corner (the IF amplifiers' headroom follows it) from a quarter of the source
* resistance.
XRtop vdd vstr vss rppd w=1u l=33u b=0
XMstr vstr vstr vcm vss sg13_lv_nmos w=96u l=0.2u ng=16
XRcm vcm vss vss rppd w=1u l=24u b=0
XRload1 vstr nload vss rppd w=0.5u l=19.875u b=0
XRload2 nload vss vss rppd w=0.5u l=28.625u b=0

* threshold replica, one switch at the current of its model threshold
* XMth is a switch with its source at vcm, so vrep - vcm follows the model threshold within
* -4 to +9 mV over the corners. XMret takes its 40 uA back out of vcm.
XMth vrep vrep vcm vss sg13_lv_nmos w=24u l=0.2u ng=4
XMfeed vtop pref vdd vdd sg13_lv_pmos w=100u l=2u ng=25
XMnf nret pref vdd vdd sg13_lv_pmos w=4u l=2u
XMnd nret nret vss vss sg13_lv_nmos w=4u l=2u
XMret vcm nret vss vss sg13_lv_nmos w=80u l=2u ng=20

* level shift above the replica, 92 mV at typical
* rppd under the PTAT current makes the shift PTAT and free of the resistor corner. It takes
* up the detectors' offset against their replica, which falls with temperature. A shift in
* rhigh would move with the rhigh to rppd ratio, by 15 to 26 mV between the RC corners.
XRshift vtop vrep vss rppd w=2u l=17.62u b=0

* detector bias, one detector Vsg below vtop
* 10 uA in one 4 um finger is 2.5 uA/um, near the detectors' density at the valley, where the
* difference of the two Vsg moves least with process and temperature.
XMdet_rep vdet vdet vtop vtop sg13_lv_pmos w=4u l=0.3u
XMvdet vdet nref vss vss sg13_lv_nmos w=200u l=1u ng=20

* coupling to the LO filter outputs, ahead of the gate coupling capacitors
* Sensing there keeps the gates' DC step off the detectors, which would otherwise carry it into
* vdet and back to vblo. 216 fF against the shunt, the detector gate and the wire passes
* 0.86 of the gate amplitude, which with the detector's own rise against A_LO holds vblo at
* vcm + Vth - A_LO sin 45 degrees from +6 to +10 dBm.
XCc_ip sense_i_p det_ip cap_cmim w=11.96u l=11.96u
XCc_qp sense_q_p det_qp cap_cmim w=11.96u l=11.96u
XCc_in sense_i_n det_in cap_cmim w=11.96u l=11.96u
XCc_qn sense_q_n det_qn cap_cmim w=11.96u l=11.96u
XCs_ip det_ip vss cap_cmim w=3.9u l=3.9u
XCs_qp det_qp vss cap_cmim w=3.9u l=3.9u
XCs_in det_in vss cap_cmim w=3.9u l=3.9u
XCs_qn det_qn vss cap_cmim w=3.9u l=3.9u

* detector gate bias, 27 kohm: 10 ns, so the filter's DC recovery reaches vblo only briefly
XRb_ip det_ip vdet vss rhigh w=0.5u l=10u b=0
XRb_qp det_qp vdet vss rhigh w=0.5u l=10u b=0
XRb_in det_in vdet vss rhigh w=0.5u l=10u b=0
XRb_qn det_qn vdet vss rhigh w=0.5u l=10u b=0

* valley detector, folded into the vblo loop
* The detectors' drains meet at fold, which XMfold holds at 16 uA while the cascode takes
* the 8 uA of XMload, so the detectors carry 8 uA on average (5.7 uA at slow_cold) whatever
* vblo must sink. fold sits where the cascode replica puts it, 2 uA across 50 kohm, about
* 0.1 V and PTAT: four Vt at every temperature for the sink, and at least 0.16 V below vblo
* for the detectors.
XMdet_ip fold det_ip vblo vblo sg13_lv_pmos w=8u l=0.3u ng=2
XMdet_qp fold det_qp vblo vblo sg13_lv_pmos w=8u l=0.3u ng=2
XMdet_in fold det_in vblo vblo sg13_lv_pmos w=8u l=0.3u ng=2
XMdet_qn fold det_qn vblo vblo sg13_lv_pmos w=8u l=0.3u ng=2

* fold sink, a low-voltage cascode mirror
* At four Vt XMfold sits at the edge of saturation, so XMfold_rc, a copy of the cascode at
* its density, holds XMfold_ref at the same drain voltage and the 2:1 ratio holds at every
* corner. A reference at Vds = Vgs gives 60 % of the ratio at slow_cold, and mismatch can
* then leave the detectors no current. Long channels and 8 uA in the reference keep the
* detectors' current within about 5 % a sigma.
XMfold fold nfold vss vss sg13_lv_nmos w=80u l=1u ng=8
XMfold_ref nfd nfold vss vss sg13_lv_nmos w=40u l=1u ng=4
XMfold_rc nfold vcas nfd vss sg13_lv_nmos w=8u l=0.5u ng=2
XMfold_feed nfold pref vdd vdd sg13_lv_pmos w=16u l=2u ng=4
XMcas drive vcas fold vss sg13_lv_nmos w=8u l=0.5u ng=2
XMcasb vcas vcas ncas vss sg13_lv_nmos w=2u l=0.5u
XRcas ncas vss vss rppd w=1u l=192u b=0
XMicas vcas pref vdd vdd sg13_lv_pmos w=4u l=2u
XMload drive pref vdd vdd sg13_lv_pmos w=16u l=2u ng=4

* vblo loop compensation
* 0.27 pF sets the crossing at 90 to 510 MHz over the corners. The gate network behind vblo
* holds the loop's phase near -118 degrees from 3 to 100 MHz, so the 22 kohm zero near
* 26 MHz is needed for the margin (gate_loops).
XCdrive drive nz cap_cmim w=13.4u l=13.4u
XRz nz vss vss rhigh w=0.5u l=8.22u b=0

* vblo output
* XMsink takes the gates' charge when the LO starts, up to about 0.3 mA. The pull-up is a
* resistor, because a mirror output here coupled vblo's 0.3 V step into pref through its
* gate-drain capacitance and left a 200 ns tail on every current.
XMsink vblo gate vss vss sg13_lv_nmos w=20u l=0.3u ng=4
XRup vdd vblo vss rppd w=1u l=56u b=0

* LO filter DC, one bank switch Vgs below vdd
* The bank switches carry no DC and their gates sit at vdd, so the replica sets their drive.
* vf reads 0.26 V at slow_cold and 0.47 V at fast_cold, about 10 mV below the release, whose
* replica drain sat at vdd.
XMrep vfd vdd vfr vss sg13_lv_nmos w=1u l=0.13u
XRrep vfr vss vss rppd w=1u l=22u b=0
XMrep_load vfd vfd vdd vdd sg13_lv_pmos w=80u l=1u ng=8

* vf follower
* XMfol copies XMrep at its current and XMdrv supplies the filter's DC charge, so vf reads
* 60 to 130 ohm up to 5 MHz in place of the replica's 1.2 kohm.
XMfol vf_drive vdd vf vss sg13_lv_nmos w=1u l=0.13u
XMfol_load vf_drive vfd vdd vdd sg13_lv_pmos w=80u l=1u ng=8
XMdrv vf vf_gate vdd vdd sg13_lv_pmos w=60u l=0.3u ng=12
XRdrv vf vss vss rppd w=1u l=11u b=0
XCvf_drive vf_drive vss cap_cmim w=13u l=13u

* decoupling
XCcm vcm vss cap_cmim w=50u l=50u
XCdet vdet vss cap_cmim w=50u l=50u
XCrep vrep vss cap_cmim w=25u l=25u

* wire loads, estimated
XWdet_ip det_ip vss cparasitic c=5f
XWdet_qp det_qp vss cparasitic c=5f
XWdet_in det_in vss cparasitic c=5f
XWdet_qn det_qn vss cparasitic c=5f
.ends lo_bias_core
