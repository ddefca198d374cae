* Two filters with small banks
.subckt rf_ppf rfp rfn rf_i_p rf_q_p rf_i_n rf_q_n vcm vss band0 band1 band2 band3 band4
XR1a rfp s1_0 vss rppd w=4u l=2.8u
XCb1a0 rfp nb1a0 cap_cmim w=5u l=5u
XMb1a0 s1_0 band0 nb1a0 vss sg13_lv_nmos w=16u l=0.13u ng=2
XCb1a1 rfp nb1a1 cap_cmim w=7u l=7u
XMb1a1 s1_0 band1 nb1a1 vss sg13_lv_nmos w=32u l=0.13u ng=4
.ends rf_ppf
.subckt lo_ppf lop lon lo_i_p lo_q_p lo_i_n lo_q_n vblo vdd vss band0 band1 band2 band3 band4
XCb2c0 nb2c0 s2_2 cap_cmim w=5.5u l=5.5u
XMb2c0 s1_3 gb2c0 nb2c0 vss sg13_lv_nmos w=16u l=0.13u ng=2
XRg2c0 gb2c0 band0 vss rhigh w=0.5u l=68u b=0
XCb2c1 nb2c1 s2_2 cap_cmim w=7.8u l=7.8u
XMb2c1 s1_3 gb2c1 nb2c1 vss sg13_lv_nmos w=32u l=0.13u ng=4
XRg2c1 gb2c1 band1 vss rhigh w=0.5u l=68u b=0
.ends lo_ppf
