* The RF filter without a bank
.subckt rf_ppf rfp rfn rf_i_p rf_q_p rf_i_n rf_q_n vcm vss band0 band1 band2 band3 band4
XR1a rfp s1_0 vss rppd w=4u l=2.8u
XC1a rfp s1_0 cap_cmim w=19.32u l=19.32u
.ends rf_ppf
.subckt lo_ppf lop lon lo_i_p lo_q_p lo_i_n lo_q_n vblo vdd vss band0 band1 band2 band3 band4
XCb1a0 lop nb1a0 cap_cmim w=5u l=5u
XMb1a0 s1_0 gb1a0 nb1a0 vss sg13_lv_nmos w=16u l=0.13u ng=2
.ends lo_ppf
