* LO gate bias
.subckt lo_bias vdd vss vcm vblo

* string current, 16 uA at typical
XRtop vdd vrep vss rppd w=1u l=132u b=0

* threshold replica, one switch at 0.5 uA/um so that its Vgs sits at Vth
XMrep vrep vrep vcm vss sg13_lv_nmos w=24u l=0.2u ng=4

* vcm foot, 25 kohm carries the replica's 12 uA
XRcm vcm vss vss rppd w=1u l=96u b=0

* drop below the replica, 0.41 of vrep, near 0.707 of the 0.43 V LO crest
XRd1 vrep vblo vss rppd w=0.5u l=79.5u b=0
XRd2 vblo vss vss rppd w=0.5u l=114.5u b=0

* decoupling
XCcm vcm vss cap_cmim w=50u l=50u
XCblo vblo vss cap_cmim w=50u l=50u
.ends lo_bias
