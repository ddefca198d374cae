* LO polyphase filter
.subckt lo_ppf lop lon lo_i_p lo_q_p lo_i_n lo_q_n vblo vdd vss band0 band1 band2 band3 band4

* AC coupling, 10 pF is 13 ohm at 1.2 GHz against 200 ohm stages
XCin_p lop in_p cap_cmim w=81.6u l=81.6u
XCin_n lon in_n cap_cmim w=81.6u l=81.6u

* gate bias from vblo, 20 kohm stays 100x above the stage impedance
XRb_p in_p vblo vss rppd w=1u l=76.6u b=0
XRb_n in_n vblo vss rppd w=1u l=76.6u b=0

* The LO phase error reaches the image at first order, through the RF filter's unequal output
* admittance (Design notes, "RF and LO filter poles for the rejection spread"). The
* poles are therefore set, with the 16 gates as load, for an equal phase error of at most
* 0.6 deg over R x 0.80 to 1.20, with its zeros near R x 0.84 and 1.13.

* stage 1, pole 1.34 GHz (200 ohm, 0.597 pF)
* R from phase k, C from phase k+1, so the q phases lag the i phases
XR1a in_p s1_0 vss rppd w=4u l=2.8u
XR1b in_p s1_1 vss rppd w=4u l=2.8u
XR1c in_n s1_2 vss rppd w=4u l=2.8u
XR1d in_n s1_3 vss rppd w=4u l=2.8u
XC1a in_p s1_0 cap_cmim w=19.9u l=19.9u
XC1b in_n s1_1 cap_cmim w=19.9u l=19.9u
XC1c in_n s1_2 cap_cmim w=19.9u l=19.9u
XC1d in_p s1_3 cap_cmim w=19.9u l=19.9u

* stage 2, pole 1.00 GHz (200 ohm, 0.800 pF)
XR2a s1_0 lo_i_p vss rppd w=4u l=2.8u
XR2b s1_1 lo_q_p vss rppd w=4u l=2.8u
XR2c s1_2 lo_i_n vss rppd w=4u l=2.8u
XR2d s1_3 lo_q_n vss rppd w=4u l=2.8u
XC2a s1_1 lo_i_p cap_cmim w=23.04u l=23.04u
XC2b s1_2 lo_q_p cap_cmim w=23.04u l=23.04u
XC2c s1_3 lo_i_n cap_cmim w=23.04u l=23.04u
XC2d s1_0 lo_q_n cap_cmim w=23.04u l=23.04u
.ends lo_ppf
