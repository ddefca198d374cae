* RF polyphase filter
.subckt rf_ppf rfp rfn rf_i_p rf_q_p rf_i_n rf_q_n vcm vss band0 band1 band2 band3 band4

* AC coupling, 10 pF is 13 ohm at 1.2 GHz against 200 ohm stages
XCin_p rfp in_p cap_cmim w=81.6u l=81.6u
XCin_n rfn in_n cap_cmim w=81.6u l=81.6u

* CM bias to vcm, 20 kohm stays 100x above the stage impedance
XRb_p in_p vcm vss rppd w=1u l=76.6u b=0
XRb_n in_n vcm vss rppd w=1u l=76.6u b=0

* The RF notches sit at the ends of R x 0.80 to 1.20 and the LO notches inside it, so that
* the product of the RF and LO quadrature errors stays small over the whole range.

* stage 1, pole 1.42 GHz (200 ohm, 0.563 pF), notch on the band for R x 1.20
* R from phase k, C from phase k+1, so the q phases lag the i phases
XR1a in_p s1_0 vss rppd w=4u l=2.8u
XR1b in_p s1_1 vss rppd w=4u l=2.8u
XR1c in_n s1_2 vss rppd w=4u l=2.8u
XR1d in_n s1_3 vss rppd w=4u l=2.8u
XC1a in_p s1_0 cap_cmim w=19.32u l=19.32u
XC1b in_n s1_1 cap_cmim w=19.32u l=19.32u
XC1c in_n s1_2 cap_cmim w=19.32u l=19.32u
XC1d in_p s1_3 cap_cmim w=19.32u l=19.32u

* stage 2, pole 0.947 GHz (200 ohm, 0.845 pF), notch on the band for R x 0.80
XR2a s1_0 rf_i_p vss rppd w=4u l=2.8u
XR2b s1_1 rf_q_p vss rppd w=4u l=2.8u
XR2c s1_2 rf_i_n vss rppd w=4u l=2.8u
XR2d s1_3 rf_q_n vss rppd w=4u l=2.8u
XC2a s1_1 rf_i_p cap_cmim w=23.68u l=23.68u
XC2b s1_2 rf_q_p cap_cmim w=23.68u l=23.68u
XC2c s1_3 rf_i_n cap_cmim w=23.68u l=23.68u
XC2d s1_0 rf_q_n cap_cmim w=23.68u l=23.68u
.ends rf_ppf
