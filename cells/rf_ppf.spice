* RF polyphase filter
.subckt rf_ppf rfp rfn rf_i_p rf_q_p rf_i_n rf_q_n vcm vss band0 band1 band2 band3 band4

* AC coupling, 10 pF is 13 ohm at 1.2 GHz and 36 ohm at 438 MHz against 200 ohm stages
XCin_p rfp in_p cap_cmim w=81.6u l=81.6u
XCin_n rfn in_n cap_cmim w=81.6u l=81.6u

* CM bias to vcm, 6.6 kohm, 33 times the stage impedance
* The switch gates kick the RF and IF nodes when the LO starts, and 6.6 kohm returns their DC
* to vcm within about 0.2 us.
XRb_p in_p vcm vss rppd w=1u l=25.3u b=0
XRb_n in_n vcm vss rppd w=1u l=25.3u b=0

* The RF notches sit at the ends of R x 0.80 to 1.20 and the LO notches inside it, so that
* the product of the RF and LO quadrature errors stays small over the whole range.

* Each stage capacitor is a fixed part and a bank of five binary units, bit k on band<k>.
* Code 0 keeps the poles below (1220 MHz mode) and code 31 multiplies every stage capacitor
* by 2.70 (channel 21). An off unit still bridges its stage by about 4 % of its own value
* through the switch's overlap capacitance, so the fixed parts sit 44 to 46 fF below the
* untuned filter's capacitors and each unit is 2^k dC plus its own residual.

* stage 1, pole 1.42 GHz at code 0 (200 ohm, 0.563 pF), notch on the band for R x 1.20
* R from phase k, C from phase k+1, so the q phases lag the i phases
XR1a in_p s1_0 vss rppd w=4u l=2.8u
XR1b in_p s1_1 vss rppd w=4u l=2.8u
XR1c in_n s1_2 vss rppd w=4u l=2.8u
XR1d in_n s1_3 vss rppd w=4u l=2.8u
XC1a in_p s1_0 cap_cmim w=18.55u l=18.55u
XC1b in_n s1_1 cap_cmim w=18.55u l=18.55u
XC1c in_n s1_2 cap_cmim w=18.55u l=18.55u
XC1d in_p s1_3 cap_cmim w=18.55u l=18.55u

* stage 2, pole 0.947 GHz at code 0 (200 ohm, 0.845 pF), notch on the band for R x 0.80
XR2a s1_0 rf_i_p vss rppd w=4u l=2.8u
XR2b s1_1 rf_q_p vss rppd w=4u l=2.8u
XR2c s1_2 rf_i_n vss rppd w=4u l=2.8u
XR2d s1_3 rf_q_n vss rppd w=4u l=2.8u
XC2a s1_1 rf_i_p cap_cmim w=23.03u l=23.03u
XC2b s1_2 rf_q_p cap_cmim w=23.03u l=23.03u
XC2c s1_3 rf_i_n cap_cmim w=23.03u l=23.03u
XC2d s1_0 rf_q_n cap_cmim w=23.03u l=23.03u

* Units are a capacitor, bottom plate on the stage node, in series with a 0.13 um switch
* whose source is the unit's inner node. Both stages put their switches on the s1 nodes.
* Widths are binary from 140 um at bit 4 (8 ohm at slow_cold), so all units share one R_on C.

* Each gate takes its band bit through 200 kohm so that it follows its channel at RF. Held at
* AC ground, the gates would add their overlap and channel capacitance to the stage nodes and
* cost 1.4 dB of gain at code 0.

* An off unit's inner node has no DC path of its own, so 200 kohm holds it at vcm.

* stage 1 bank, phase a
XCb1a0 x1a0 in_p cap_cmim w=4.59u l=4.59u
XMb1a0 s1_0 g1a0 x1a0 vss sg13_lv_nmos w=8.75u l=0.13u ng=1
XRg1a0 band0 g1a0 vss rhigh w=0.5u l=68u b=0
XRx1a0 x1a0 vcm vss rhigh w=0.5u l=68u b=0
XCb1a1 x1a1 in_p cap_cmim w=6.51u l=6.51u
XMb1a1 s1_0 g1a1 x1a1 vss sg13_lv_nmos w=17.5u l=0.13u ng=1
XRg1a1 band1 g1a1 vss rhigh w=0.5u l=68u b=0
XRx1a1 x1a1 vcm vss rhigh w=0.5u l=68u b=0
XCb1a2 x1a2 in_p cap_cmim w=9.23u l=9.23u
XMb1a2 s1_0 g1a2 x1a2 vss sg13_lv_nmos w=35u l=0.13u ng=2
XRg1a2 band2 g1a2 vss rhigh w=0.5u l=68u b=0
XRx1a2 x1a2 vcm vss rhigh w=0.5u l=68u b=0
XCb1a3 x1a3 in_p cap_cmim w=13.07u l=13.07u
XMb1a3 s1_0 g1a3 x1a3 vss sg13_lv_nmos w=70u l=0.13u ng=4
XRg1a3 band3 g1a3 vss rhigh w=0.5u l=68u b=0
XRx1a3 x1a3 vcm vss rhigh w=0.5u l=68u b=0
XCb1a4 x1a4 in_p cap_cmim w=18.5u l=18.5u
XMb1a4 s1_0 g1a4 x1a4 vss sg13_lv_nmos w=140u l=0.13u ng=8
XRg1a4 band4 g1a4 vss rhigh w=0.5u l=68u b=0
XRx1a4 x1a4 vcm vss rhigh w=0.5u l=68u b=0

* stage 1 bank, phase b
XCb1b0 x1b0 in_n cap_cmim w=4.59u l=4.59u
XMb1b0 s1_1 g1b0 x1b0 vss sg13_lv_nmos w=8.75u l=0.13u ng=1
XRg1b0 band0 g1b0 vss rhigh w=0.5u l=68u b=0
XRx1b0 x1b0 vcm vss rhigh w=0.5u l=68u b=0
XCb1b1 x1b1 in_n cap_cmim w=6.51u l=6.51u
XMb1b1 s1_1 g1b1 x1b1 vss sg13_lv_nmos w=17.5u l=0.13u ng=1
XRg1b1 band1 g1b1 vss rhigh w=0.5u l=68u b=0
XRx1b1 x1b1 vcm vss rhigh w=0.5u l=68u b=0
XCb1b2 x1b2 in_n cap_cmim w=9.23u l=9.23u
XMb1b2 s1_1 g1b2 x1b2 vss sg13_lv_nmos w=35u l=0.13u ng=2
XRg1b2 band2 g1b2 vss rhigh w=0.5u l=68u b=0
XRx1b2 x1b2 vcm vss rhigh w=0.5u l=68u b=0
XCb1b3 x1b3 in_n cap_cmim w=13.07u l=13.07u
XMb1b3 s1_1 g1b3 x1b3 vss sg13_lv_nmos w=70u l=0.13u ng=4
XRg1b3 band3 g1b3 vss rhigh w=0.5u l=68u b=0
XRx1b3 x1b3 vcm vss rhigh w=0.5u l=68u b=0
XCb1b4 x1b4 in_n cap_cmim w=18.5u l=18.5u
XMb1b4 s1_1 g1b4 x1b4 vss sg13_lv_nmos w=140u l=0.13u ng=8
XRg1b4 band4 g1b4 vss rhigh w=0.5u l=68u b=0
XRx1b4 x1b4 vcm vss rhigh w=0.5u l=68u b=0

* stage 1 bank, phase c
XCb1c0 x1c0 in_n cap_cmim w=4.59u l=4.59u
XMb1c0 s1_2 g1c0 x1c0 vss sg13_lv_nmos w=8.75u l=0.13u ng=1
XRg1c0 band0 g1c0 vss rhigh w=0.5u l=68u b=0
XRx1c0 x1c0 vcm vss rhigh w=0.5u l=68u b=0
XCb1c1 x1c1 in_n cap_cmim w=6.51u l=6.51u
XMb1c1 s1_2 g1c1 x1c1 vss sg13_lv_nmos w=17.5u l=0.13u ng=1
XRg1c1 band1 g1c1 vss rhigh w=0.5u l=68u b=0
XRx1c1 x1c1 vcm vss rhigh w=0.5u l=68u b=0
XCb1c2 x1c2 in_n cap_cmim w=9.23u l=9.23u
XMb1c2 s1_2 g1c2 x1c2 vss sg13_lv_nmos w=35u l=0.13u ng=2
XRg1c2 band2 g1c2 vss rhigh w=0.5u l=68u b=0
XRx1c2 x1c2 vcm vss rhigh w=0.5u l=68u b=0
XCb1c3 x1c3 in_n cap_cmim w=13.07u l=13.07u
XMb1c3 s1_2 g1c3 x1c3 vss sg13_lv_nmos w=70u l=0.13u ng=4
XRg1c3 band3 g1c3 vss rhigh w=0.5u l=68u b=0
XRx1c3 x1c3 vcm vss rhigh w=0.5u l=68u b=0
XCb1c4 x1c4 in_n cap_cmim w=18.5u l=18.5u
XMb1c4 s1_2 g1c4 x1c4 vss sg13_lv_nmos w=140u l=0.13u ng=8
XRg1c4 band4 g1c4 vss rhigh w=0.5u l=68u b=0
XRx1c4 x1c4 vcm vss rhigh w=0.5u l=68u b=0

* stage 1 bank, phase d
XCb1d0 x1d0 in_p cap_cmim w=4.59u l=4.59u
XMb1d0 s1_3 g1d0 x1d0 vss sg13_lv_nmos w=8.75u l=0.13u ng=1
XRg1d0 band0 g1d0 vss rhigh w=0.5u l=68u b=0
XRx1d0 x1d0 vcm vss rhigh w=0.5u l=68u b=0
XCb1d1 x1d1 in_p cap_cmim w=6.51u l=6.51u
XMb1d1 s1_3 g1d1 x1d1 vss sg13_lv_nmos w=17.5u l=0.13u ng=1
XRg1d1 band1 g1d1 vss rhigh w=0.5u l=68u b=0
XRx1d1 x1d1 vcm vss rhigh w=0.5u l=68u b=0
XCb1d2 x1d2 in_p cap_cmim w=9.23u l=9.23u
XMb1d2 s1_3 g1d2 x1d2 vss sg13_lv_nmos w=35u l=0.13u ng=2
XRg1d2 band2 g1d2 vss rhigh w=0.5u l=68u b=0
XRx1d2 x1d2 vcm vss rhigh w=0.5u l=68u b=0
XCb1d3 x1d3 in_p cap_cmim w=13.07u l=13.07u
XMb1d3 s1_3 g1d3 x1d3 vss sg13_lv_nmos w=70u l=0.13u ng=4
XRg1d3 band3 g1d3 vss rhigh w=0.5u l=68u b=0
XRx1d3 x1d3 vcm vss rhigh w=0.5u l=68u b=0
XCb1d4 x1d4 in_p cap_cmim w=18.5u l=18.5u
XMb1d4 s1_3 g1d4 x1d4 vss sg13_lv_nmos w=140u l=0.13u ng=8
XRg1d4 band4 g1d4 vss rhigh w=0.5u l=68u b=0
XRx1d4 x1d4 vcm vss rhigh w=0.5u l=68u b=0

* stage 2 bank, phase a
XCb2a0 x2a0 rf_i_p cap_cmim w=5.59u l=5.59u
XMb2a0 s1_1 g2a0 x2a0 vss sg13_lv_nmos w=8.75u l=0.13u ng=1
XRg2a0 band0 g2a0 vss rhigh w=0.5u l=68u b=0
XRx2a0 x2a0 vcm vss rhigh w=0.5u l=68u b=0
XCb2a1 x2a1 rf_i_p cap_cmim w=7.93u l=7.93u
XMb2a1 s1_1 g2a1 x2a1 vss sg13_lv_nmos w=17.5u l=0.13u ng=1
XRg2a1 band1 g2a1 vss rhigh w=0.5u l=68u b=0
XRx2a1 x2a1 vcm vss rhigh w=0.5u l=68u b=0
XCb2a2 x2a2 rf_i_p cap_cmim w=11.24u l=11.24u
XMb2a2 s1_1 g2a2 x2a2 vss sg13_lv_nmos w=35u l=0.13u ng=2
XRg2a2 band2 g2a2 vss rhigh w=0.5u l=68u b=0
XRx2a2 x2a2 vcm vss rhigh w=0.5u l=68u b=0
XCb2a3 x2a3 rf_i_p cap_cmim w=15.91u l=15.91u
XMb2a3 s1_1 g2a3 x2a3 vss sg13_lv_nmos w=70u l=0.13u ng=4
XRg2a3 band3 g2a3 vss rhigh w=0.5u l=68u b=0
XRx2a3 x2a3 vcm vss rhigh w=0.5u l=68u b=0
XCb2a4 x2a4 rf_i_p cap_cmim w=22.53u l=22.53u
XMb2a4 s1_1 g2a4 x2a4 vss sg13_lv_nmos w=140u l=0.13u ng=8
XRg2a4 band4 g2a4 vss rhigh w=0.5u l=68u b=0
XRx2a4 x2a4 vcm vss rhigh w=0.5u l=68u b=0

* stage 2 bank, phase b
XCb2b0 x2b0 rf_q_p cap_cmim w=5.59u l=5.59u
XMb2b0 s1_2 g2b0 x2b0 vss sg13_lv_nmos w=8.75u l=0.13u ng=1
XRg2b0 band0 g2b0 vss rhigh w=0.5u l=68u b=0
XRx2b0 x2b0 vcm vss rhigh w=0.5u l=68u b=0
XCb2b1 x2b1 rf_q_p cap_cmim w=7.93u l=7.93u
XMb2b1 s1_2 g2b1 x2b1 vss sg13_lv_nmos w=17.5u l=0.13u ng=1
XRg2b1 band1 g2b1 vss rhigh w=0.5u l=68u b=0
XRx2b1 x2b1 vcm vss rhigh w=0.5u l=68u b=0
XCb2b2 x2b2 rf_q_p cap_cmim w=11.24u l=11.24u
XMb2b2 s1_2 g2b2 x2b2 vss sg13_lv_nmos w=35u l=0.13u ng=2
XRg2b2 band2 g2b2 vss rhigh w=0.5u l=68u b=0
XRx2b2 x2b2 vcm vss rhigh w=0.5u l=68u b=0
XCb2b3 x2b3 rf_q_p cap_cmim w=15.91u l=15.91u
XMb2b3 s1_2 g2b3 x2b3 vss sg13_lv_nmos w=70u l=0.13u ng=4
XRg2b3 band3 g2b3 vss rhigh w=0.5u l=68u b=0
XRx2b3 x2b3 vcm vss rhigh w=0.5u l=68u b=0
XCb2b4 x2b4 rf_q_p cap_cmim w=22.53u l=22.53u
XMb2b4 s1_2 g2b4 x2b4 vss sg13_lv_nmos w=140u l=0.13u ng=8
XRg2b4 band4 g2b4 vss rhigh w=0.5u l=68u b=0
XRx2b4 x2b4 vcm vss rhigh w=0.5u l=68u b=0

* stage 2 bank, phase c
XCb2c0 x2c0 rf_i_n cap_cmim w=5.59u l=5.59u
XMb2c0 s1_3 g2c0 x2c0 vss sg13_lv_nmos w=8.75u l=0.13u ng=1
XRg2c0 band0 g2c0 vss rhigh w=0.5u l=68u b=0
XRx2c0 x2c0 vcm vss rhigh w=0.5u l=68u b=0
XCb2c1 x2c1 rf_i_n cap_cmim w=7.93u l=7.93u
XMb2c1 s1_3 g2c1 x2c1 vss sg13_lv_nmos w=17.5u l=0.13u ng=1
XRg2c1 band1 g2c1 vss rhigh w=0.5u l=68u b=0
XRx2c1 x2c1 vcm vss rhigh w=0.5u l=68u b=0
XCb2c2 x2c2 rf_i_n cap_cmim w=11.24u l=11.24u
XMb2c2 s1_3 g2c2 x2c2 vss sg13_lv_nmos w=35u l=0.13u ng=2
XRg2c2 band2 g2c2 vss rhigh w=0.5u l=68u b=0
XRx2c2 x2c2 vcm vss rhigh w=0.5u l=68u b=0
XCb2c3 x2c3 rf_i_n cap_cmim w=15.91u l=15.91u
XMb2c3 s1_3 g2c3 x2c3 vss sg13_lv_nmos w=70u l=0.13u ng=4
XRg2c3 band3 g2c3 vss rhigh w=0.5u l=68u b=0
XRx2c3 x2c3 vcm vss rhigh w=0.5u l=68u b=0
XCb2c4 x2c4 rf_i_n cap_cmim w=22.53u l=22.53u
XMb2c4 s1_3 g2c4 x2c4 vss sg13_lv_nmos w=140u l=0.13u ng=8
XRg2c4 band4 g2c4 vss rhigh w=0.5u l=68u b=0
XRx2c4 x2c4 vcm vss rhigh w=0.5u l=68u b=0

* stage 2 bank, phase d
XCb2d0 x2d0 rf_q_n cap_cmim w=5.59u l=5.59u
XMb2d0 s1_0 g2d0 x2d0 vss sg13_lv_nmos w=8.75u l=0.13u ng=1
XRg2d0 band0 g2d0 vss rhigh w=0.5u l=68u b=0
XRx2d0 x2d0 vcm vss rhigh w=0.5u l=68u b=0
XCb2d1 x2d1 rf_q_n cap_cmim w=7.93u l=7.93u
XMb2d1 s1_0 g2d1 x2d1 vss sg13_lv_nmos w=17.5u l=0.13u ng=1
XRg2d1 band1 g2d1 vss rhigh w=0.5u l=68u b=0
XRx2d1 x2d1 vcm vss rhigh w=0.5u l=68u b=0
XCb2d2 x2d2 rf_q_n cap_cmim w=11.24u l=11.24u
XMb2d2 s1_0 g2d2 x2d2 vss sg13_lv_nmos w=35u l=0.13u ng=2
XRg2d2 band2 g2d2 vss rhigh w=0.5u l=68u b=0
XRx2d2 x2d2 vcm vss rhigh w=0.5u l=68u b=0
XCb2d3 x2d3 rf_q_n cap_cmim w=15.91u l=15.91u
XMb2d3 s1_0 g2d3 x2d3 vss sg13_lv_nmos w=70u l=0.13u ng=4
XRg2d3 band3 g2d3 vss rhigh w=0.5u l=68u b=0
XRx2d3 x2d3 vcm vss rhigh w=0.5u l=68u b=0
XCb2d4 x2d4 rf_q_n cap_cmim w=22.53u l=22.53u
XMb2d4 s1_0 g2d4 x2d4 vss sg13_lv_nmos w=140u l=0.13u ng=8
XRg2d4 band4 g2d4 vss rhigh w=0.5u l=68u b=0
XRx2d4 x2d4 vcm vss rhigh w=0.5u l=68u b=0
.ends rf_ppf
