* Image-reject downconverter
.subckt downconverter vdd vss rfp rfn lop lon outp outn band0 band1 band2 band3 band4

* quadrature generation, both filters tuned by one band code
Xrf_ppf rfp rfn rf_i_p rf_q_p rf_i_n rf_q_n vcm vss band0 band1 band2 band3 band4 rf_ppf
Xlo_ppf lop lon lo_i_p lo_q_p lo_i_n lo_q_n vblo vdd vss band0 band1 band2 band3 band4 vf lo_pre_i_p lo_pre_q_p lo_pre_i_n lo_pre_q_n lo_ppf
Xlo_bias vdd vss vcm vblo vf lo_pre_i_p lo_pre_q_p lo_pre_i_n lo_pre_q_n lo_bias

* mixers, RF phase times LO phase
Xmix_ii rf_i_p rf_i_n lo_i_p lo_i_n ii_p ii_n vcm vss mixer
Xmix_iq rf_i_p rf_i_n lo_q_p lo_q_n iq_p iq_n vcm vss mixer
Xmix_qi rf_q_p rf_q_n lo_i_p lo_i_n qi_p qi_n vcm vss mixer
Xmix_qq rf_q_p rf_q_n lo_q_p lo_q_n qq_p qq_n vcm vss mixer

* IF amplifiers
Xif_bias vdd vss vbp if_bias
Xamp_ii vdd vss ii_p ii_n ii_op ii_on vbp if_amp
Xamp_iq vdd vss iq_p iq_n iq_op iq_on vbp if_amp
Xamp_qi vdd vss qi_p qi_n qi_op qi_on vbp if_amp
Xamp_qq vdd vss qq_p qq_n qq_op qq_on vbp if_amp

* IF filters; B takes qq as its i phase and -qi as its q phase, so that it adds in phase with A
Xif_ppf ii_op iq_op ii_on iq_on qq_op qi_on qq_on qi_op outp outn vss if_ppf

* wire loads, estimated; the IF filter's ports take theirs from its extracted layout
XWrf_ip rf_i_p vss cparasitic c=20f
XWrf_qp rf_q_p vss cparasitic c=20f
XWrf_in rf_i_n vss cparasitic c=20f
XWrf_qn rf_q_n vss cparasitic c=20f
XWlo_ip lo_i_p vss cparasitic c=30f
XWlo_qp lo_q_p vss cparasitic c=30f
XWlo_in lo_i_n vss cparasitic c=30f
XWlo_qn lo_q_n vss cparasitic c=30f
XWpre_ip lo_pre_i_p vss cparasitic c=20f
XWpre_qp lo_pre_q_p vss cparasitic c=20f
XWpre_in lo_pre_i_n vss cparasitic c=20f
XWpre_qn lo_pre_q_n vss cparasitic c=20f
XWii_p ii_p vss cparasitic c=15f
XWii_n ii_n vss cparasitic c=15f
XWiq_p iq_p vss cparasitic c=15f
XWiq_n iq_n vss cparasitic c=15f
XWqi_p qi_p vss cparasitic c=15f
XWqi_n qi_n vss cparasitic c=15f
XWqq_p qq_p vss cparasitic c=15f
XWqq_n qq_n vss cparasitic c=15f
XWvbp vbp vss cparasitic c=60f
.ends downconverter
