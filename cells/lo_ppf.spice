* LO polyphase filter
.subckt lo_ppf lop lon lo_i_p lo_q_p lo_i_n lo_q_n vblo vdd vss band0 band1 band2 band3 band4 vf s2_0 s2_1 s2_2 s2_3

* AC coupling, 10 pF is 13 ohm at 1.2 GHz against 200 ohm stages
XCin_p lop in_p cap_cmim w=81.6u l=81.6u
XCin_n lon in_n cap_cmim w=81.6u l=81.6u

* bias to vf, which lo_bias drives
* 0.8 kohm into the 40 pF of input and gate coupling, with 4.5 kohm at the gates, keeps the
* slowest mode of the gate-drive network near 40 ns, so that the gates settle within 0.25 us
* of the LO starting (Design notes, Gate bias settling after the LO starts). It costs 2.4 % of
* the gate amplitude.
XRb_p in_p vf vss rppd w=2u l=6.04u b=0
XRb_n in_n vf vss rppd w=2u l=6.04u b=0

* off-unit level, 0.65 vdd
* An off unit's inner node follows its stage input (0.69 V at +10 dBm in stage 1), so it is
* held midway between forward bias and 1.32 V from its grounded gate. A unit that is on
* leaves its line floating at vf through the bias resistors, so no DC reaches the filter.
XRhi_top vdd vhi vss rhigh w=0.5u l=13u b=0
XRhi_bot vhi vss vss rhigh w=0.5u l=24.2u b=0

* lines of the off bits to vhi
XMline0 line0 band0 vhi vhi sg13_lv_pmos w=1u l=0.13u
XMline1 line1 band1 vhi vhi sg13_lv_pmos w=1u l=0.13u
XMline2 line2 band2 vhi vhi sg13_lv_pmos w=1u l=0.13u
XMline3 line3 band3 vhi vhi sg13_lv_pmos w=1u l=0.13u
XMline4 line4 band4 vhi vhi sg13_lv_pmos w=1u l=0.13u

* The LO phase error reaches the image at first order, through the RF filter's unequal output
* admittance (Design notes, "RF and LO filter poles for the rejection spread"). At code 0 the
* fixed parts and the banks' off-state load put the loaded poles 2 % closer together than
* the 1220 MHz release's, so that the phase error at nominal RC falls to about 0.45 deg while
* R x 0.80 and 1.23 stay under 0.8 deg, and at code 31 the same curve falls at 437.875 MHz.

* stage 1, 200 ohm and 0.513 pF fixed; bank 31 x 36.6 fF
* R from phase k, C from phase k+1, so the q phases lag the i phases
XR1a in_p s1_0 vss rppd w=4u l=2.8u
XR1b in_p s1_1 vss rppd w=4u l=2.8u
XR1c in_n s1_2 vss rppd w=4u l=2.8u
XR1d in_n s1_3 vss rppd w=4u l=2.8u
XC1a in_p s1_0 cap_cmim w=18.44u l=18.44u
XC1b in_n s1_1 cap_cmim w=18.44u l=18.44u
XC1c in_n s1_2 cap_cmim w=18.44u l=18.44u
XC1d in_p s1_3 cap_cmim w=18.44u l=18.44u

* stage 2, 200 ohm and 0.714 pF fixed; bank 31 x 45.4 fF
XR2a s1_0 s2_0 vss rppd w=4u l=2.8u
XR2b s1_1 s2_1 vss rppd w=4u l=2.8u
XR2c s1_2 s2_2 vss rppd w=4u l=2.8u
XR2d s1_3 s2_3 vss rppd w=4u l=2.8u
XC2a s1_1 s2_0 cap_cmim w=21.77u l=21.77u
XC2b s1_2 s2_1 cap_cmim w=21.77u l=21.77u
XC2c s1_3 s2_2 cap_cmim w=21.77u l=21.77u
XC2d s1_0 s2_3 cap_cmim w=21.77u l=21.77u

* bank units, bit k worth 2^k units, switch on the s1 side of each unit
* Each switch has 16 um for every unit, so the largest reads at most 8 ohm over the cycle at
* slow_cold with +6 dBm, against a budget of 10 ohm. Its gate takes the band bit through
* 200 kohm, far above its reactance at the LO, so it rides on the channel and holds Vgs at
* vdd - vf over the whole cycle. In stage 1 a gate-to-unit capacitor makes an off gate follow
* its inner node, which keeps the gate within 1.2 V of it at +10 dBm; stage 2 swings too
* little to need one. The switches' junctions load every node when all units are off, and
* cost the 1220 MHz mode about 2 dB of gate amplitude.
* Units split with a switch from their midpoint to vss would need every switch on in the
* 1220 MHz mode, and each s1 node would then carry 5.1 pF to vss (26 ohm at 1.18 GHz).

XCb1a0 in_p nb1a0 cap_cmim w=4.89u l=4.89u
XMb1a0 s1_0 gb1a0 nb1a0 vss sg13_lv_nmos w=16u l=0.13u ng=2
XCg1a0 gb1a0 nb1a0 cap_cmim w=1.99u l=1.99u
XRg1a0 gb1a0 band0 vss rhigh w=0.5u l=68u b=0
XRn1a0 nb1a0 line0 vss rhigh w=0.5u l=68u b=0
XCb1a1 in_p nb1a1 cap_cmim w=6.93u l=6.93u
XMb1a1 s1_0 gb1a1 nb1a1 vss sg13_lv_nmos w=32u l=0.13u ng=4
XCg1a1 gb1a1 nb1a1 cap_cmim w=2.83u l=2.83u
XRg1a1 gb1a1 band1 vss rhigh w=0.5u l=68u b=0
XRn1a1 nb1a1 line1 vss rhigh w=0.5u l=68u b=0
XCb1a2 in_p nb1a2 cap_cmim w=9.825u l=9.825u
XMb1a2 s1_0 gb1a2 nb1a2 vss sg13_lv_nmos w=64u l=0.13u ng=8
XCg1a2 gb1a2 nb1a2 cap_cmim w=4.03u l=4.03u
XRg1a2 gb1a2 band2 vss rhigh w=0.5u l=68u b=0
XRn1a2 nb1a2 line2 vss rhigh w=0.5u l=68u b=0
XCb1a3 in_p nb1a3 cap_cmim w=13.915u l=13.915u
XMb1a3 s1_0 gb1a3 nb1a3 vss sg13_lv_nmos w=128u l=0.13u ng=16
XCg1a3 gb1a3 nb1a3 cap_cmim w=5.72u l=5.72u
XRg1a3 gb1a3 band3 vss rhigh w=0.5u l=68u b=0
XRn1a3 nb1a3 line3 vss rhigh w=0.5u l=68u b=0
XCb1a4 in_p nb1a4 cap_cmim w=19.705u l=19.705u
XMb1a4 s1_0 gb1a4 nb1a4 vss sg13_lv_nmos w=256u l=0.13u ng=32
XCg1a4 gb1a4 nb1a4 cap_cmim w=8.11u l=8.11u
XRg1a4 gb1a4 band4 vss rhigh w=0.5u l=68u b=0
XRn1a4 nb1a4 line4 vss rhigh w=0.5u l=68u b=0

XCb1b0 in_n nb1b0 cap_cmim w=4.89u l=4.89u
XMb1b0 s1_1 gb1b0 nb1b0 vss sg13_lv_nmos w=16u l=0.13u ng=2
XCg1b0 gb1b0 nb1b0 cap_cmim w=1.99u l=1.99u
XRg1b0 gb1b0 band0 vss rhigh w=0.5u l=68u b=0
XRn1b0 nb1b0 line0 vss rhigh w=0.5u l=68u b=0
XCb1b1 in_n nb1b1 cap_cmim w=6.93u l=6.93u
XMb1b1 s1_1 gb1b1 nb1b1 vss sg13_lv_nmos w=32u l=0.13u ng=4
XCg1b1 gb1b1 nb1b1 cap_cmim w=2.83u l=2.83u
XRg1b1 gb1b1 band1 vss rhigh w=0.5u l=68u b=0
XRn1b1 nb1b1 line1 vss rhigh w=0.5u l=68u b=0
XCb1b2 in_n nb1b2 cap_cmim w=9.825u l=9.825u
XMb1b2 s1_1 gb1b2 nb1b2 vss sg13_lv_nmos w=64u l=0.13u ng=8
XCg1b2 gb1b2 nb1b2 cap_cmim w=4.03u l=4.03u
XRg1b2 gb1b2 band2 vss rhigh w=0.5u l=68u b=0
XRn1b2 nb1b2 line2 vss rhigh w=0.5u l=68u b=0
XCb1b3 in_n nb1b3 cap_cmim w=13.915u l=13.915u
XMb1b3 s1_1 gb1b3 nb1b3 vss sg13_lv_nmos w=128u l=0.13u ng=16
XCg1b3 gb1b3 nb1b3 cap_cmim w=5.72u l=5.72u
XRg1b3 gb1b3 band3 vss rhigh w=0.5u l=68u b=0
XRn1b3 nb1b3 line3 vss rhigh w=0.5u l=68u b=0
XCb1b4 in_n nb1b4 cap_cmim w=19.705u l=19.705u
XMb1b4 s1_1 gb1b4 nb1b4 vss sg13_lv_nmos w=256u l=0.13u ng=32
XCg1b4 gb1b4 nb1b4 cap_cmim w=8.11u l=8.11u
XRg1b4 gb1b4 band4 vss rhigh w=0.5u l=68u b=0
XRn1b4 nb1b4 line4 vss rhigh w=0.5u l=68u b=0

XCb1c0 in_n nb1c0 cap_cmim w=4.89u l=4.89u
XMb1c0 s1_2 gb1c0 nb1c0 vss sg13_lv_nmos w=16u l=0.13u ng=2
XCg1c0 gb1c0 nb1c0 cap_cmim w=1.99u l=1.99u
XRg1c0 gb1c0 band0 vss rhigh w=0.5u l=68u b=0
XRn1c0 nb1c0 line0 vss rhigh w=0.5u l=68u b=0
XCb1c1 in_n nb1c1 cap_cmim w=6.93u l=6.93u
XMb1c1 s1_2 gb1c1 nb1c1 vss sg13_lv_nmos w=32u l=0.13u ng=4
XCg1c1 gb1c1 nb1c1 cap_cmim w=2.83u l=2.83u
XRg1c1 gb1c1 band1 vss rhigh w=0.5u l=68u b=0
XRn1c1 nb1c1 line1 vss rhigh w=0.5u l=68u b=0
XCb1c2 in_n nb1c2 cap_cmim w=9.825u l=9.825u
XMb1c2 s1_2 gb1c2 nb1c2 vss sg13_lv_nmos w=64u l=0.13u ng=8
XCg1c2 gb1c2 nb1c2 cap_cmim w=4.03u l=4.03u
XRg1c2 gb1c2 band2 vss rhigh w=0.5u l=68u b=0
XRn1c2 nb1c2 line2 vss rhigh w=0.5u l=68u b=0
XCb1c3 in_n nb1c3 cap_cmim w=13.915u l=13.915u
XMb1c3 s1_2 gb1c3 nb1c3 vss sg13_lv_nmos w=128u l=0.13u ng=16
XCg1c3 gb1c3 nb1c3 cap_cmim w=5.72u l=5.72u
XRg1c3 gb1c3 band3 vss rhigh w=0.5u l=68u b=0
XRn1c3 nb1c3 line3 vss rhigh w=0.5u l=68u b=0
XCb1c4 in_n nb1c4 cap_cmim w=19.705u l=19.705u
XMb1c4 s1_2 gb1c4 nb1c4 vss sg13_lv_nmos w=256u l=0.13u ng=32
XCg1c4 gb1c4 nb1c4 cap_cmim w=8.11u l=8.11u
XRg1c4 gb1c4 band4 vss rhigh w=0.5u l=68u b=0
XRn1c4 nb1c4 line4 vss rhigh w=0.5u l=68u b=0

XCb1d0 in_p nb1d0 cap_cmim w=4.89u l=4.89u
XMb1d0 s1_3 gb1d0 nb1d0 vss sg13_lv_nmos w=16u l=0.13u ng=2
XCg1d0 gb1d0 nb1d0 cap_cmim w=1.99u l=1.99u
XRg1d0 gb1d0 band0 vss rhigh w=0.5u l=68u b=0
XRn1d0 nb1d0 line0 vss rhigh w=0.5u l=68u b=0
XCb1d1 in_p nb1d1 cap_cmim w=6.93u l=6.93u
XMb1d1 s1_3 gb1d1 nb1d1 vss sg13_lv_nmos w=32u l=0.13u ng=4
XCg1d1 gb1d1 nb1d1 cap_cmim w=2.83u l=2.83u
XRg1d1 gb1d1 band1 vss rhigh w=0.5u l=68u b=0
XRn1d1 nb1d1 line1 vss rhigh w=0.5u l=68u b=0
XCb1d2 in_p nb1d2 cap_cmim w=9.825u l=9.825u
XMb1d2 s1_3 gb1d2 nb1d2 vss sg13_lv_nmos w=64u l=0.13u ng=8
XCg1d2 gb1d2 nb1d2 cap_cmim w=4.03u l=4.03u
XRg1d2 gb1d2 band2 vss rhigh w=0.5u l=68u b=0
XRn1d2 nb1d2 line2 vss rhigh w=0.5u l=68u b=0
XCb1d3 in_p nb1d3 cap_cmim w=13.915u l=13.915u
XMb1d3 s1_3 gb1d3 nb1d3 vss sg13_lv_nmos w=128u l=0.13u ng=16
XCg1d3 gb1d3 nb1d3 cap_cmim w=5.72u l=5.72u
XRg1d3 gb1d3 band3 vss rhigh w=0.5u l=68u b=0
XRn1d3 nb1d3 line3 vss rhigh w=0.5u l=68u b=0
XCb1d4 in_p nb1d4 cap_cmim w=19.705u l=19.705u
XMb1d4 s1_3 gb1d4 nb1d4 vss sg13_lv_nmos w=256u l=0.13u ng=32
XCg1d4 gb1d4 nb1d4 cap_cmim w=8.11u l=8.11u
XRg1d4 gb1d4 band4 vss rhigh w=0.5u l=68u b=0
XRn1d4 nb1d4 line4 vss rhigh w=0.5u l=68u b=0

XCb2a0 nb2a0 s2_0 cap_cmim w=5.445u l=5.445u
XMb2a0 s1_1 gb2a0 nb2a0 vss sg13_lv_nmos w=16u l=0.13u ng=2
XRg2a0 gb2a0 band0 vss rhigh w=0.5u l=68u b=0
XRn2a0 nb2a0 line0 vss rhigh w=0.5u l=68u b=0
XCb2a1 nb2a1 s2_0 cap_cmim w=7.72u l=7.72u
XMb2a1 s1_1 gb2a1 nb2a1 vss sg13_lv_nmos w=32u l=0.13u ng=4
XRg2a1 gb2a1 band1 vss rhigh w=0.5u l=68u b=0
XRn2a1 nb2a1 line1 vss rhigh w=0.5u l=68u b=0
XCb2a2 nb2a2 s2_0 cap_cmim w=10.94u l=10.94u
XMb2a2 s1_1 gb2a2 nb2a2 vss sg13_lv_nmos w=64u l=0.13u ng=8
XRg2a2 gb2a2 band2 vss rhigh w=0.5u l=68u b=0
XRn2a2 nb2a2 line2 vss rhigh w=0.5u l=68u b=0
XCb2a3 nb2a3 s2_0 cap_cmim w=15.495u l=15.495u
XMb2a3 s1_1 gb2a3 nb2a3 vss sg13_lv_nmos w=128u l=0.13u ng=16
XRg2a3 gb2a3 band3 vss rhigh w=0.5u l=68u b=0
XRn2a3 nb2a3 line3 vss rhigh w=0.5u l=68u b=0
XCb2a4 nb2a4 s2_0 cap_cmim w=21.935u l=21.935u
XMb2a4 s1_1 gb2a4 nb2a4 vss sg13_lv_nmos w=256u l=0.13u ng=32
XRg2a4 gb2a4 band4 vss rhigh w=0.5u l=68u b=0
XRn2a4 nb2a4 line4 vss rhigh w=0.5u l=68u b=0

XCb2b0 nb2b0 s2_1 cap_cmim w=5.445u l=5.445u
XMb2b0 s1_2 gb2b0 nb2b0 vss sg13_lv_nmos w=16u l=0.13u ng=2
XRg2b0 gb2b0 band0 vss rhigh w=0.5u l=68u b=0
XRn2b0 nb2b0 line0 vss rhigh w=0.5u l=68u b=0
XCb2b1 nb2b1 s2_1 cap_cmim w=7.72u l=7.72u
XMb2b1 s1_2 gb2b1 nb2b1 vss sg13_lv_nmos w=32u l=0.13u ng=4
XRg2b1 gb2b1 band1 vss rhigh w=0.5u l=68u b=0
XRn2b1 nb2b1 line1 vss rhigh w=0.5u l=68u b=0
XCb2b2 nb2b2 s2_1 cap_cmim w=10.94u l=10.94u
XMb2b2 s1_2 gb2b2 nb2b2 vss sg13_lv_nmos w=64u l=0.13u ng=8
XRg2b2 gb2b2 band2 vss rhigh w=0.5u l=68u b=0
XRn2b2 nb2b2 line2 vss rhigh w=0.5u l=68u b=0
XCb2b3 nb2b3 s2_1 cap_cmim w=15.495u l=15.495u
XMb2b3 s1_2 gb2b3 nb2b3 vss sg13_lv_nmos w=128u l=0.13u ng=16
XRg2b3 gb2b3 band3 vss rhigh w=0.5u l=68u b=0
XRn2b3 nb2b3 line3 vss rhigh w=0.5u l=68u b=0
XCb2b4 nb2b4 s2_1 cap_cmim w=21.935u l=21.935u
XMb2b4 s1_2 gb2b4 nb2b4 vss sg13_lv_nmos w=256u l=0.13u ng=32
XRg2b4 gb2b4 band4 vss rhigh w=0.5u l=68u b=0
XRn2b4 nb2b4 line4 vss rhigh w=0.5u l=68u b=0

XCb2c0 nb2c0 s2_2 cap_cmim w=5.445u l=5.445u
XMb2c0 s1_3 gb2c0 nb2c0 vss sg13_lv_nmos w=16u l=0.13u ng=2
XRg2c0 gb2c0 band0 vss rhigh w=0.5u l=68u b=0
XRn2c0 nb2c0 line0 vss rhigh w=0.5u l=68u b=0
XCb2c1 nb2c1 s2_2 cap_cmim w=7.72u l=7.72u
XMb2c1 s1_3 gb2c1 nb2c1 vss sg13_lv_nmos w=32u l=0.13u ng=4
XRg2c1 gb2c1 band1 vss rhigh w=0.5u l=68u b=0
XRn2c1 nb2c1 line1 vss rhigh w=0.5u l=68u b=0
XCb2c2 nb2c2 s2_2 cap_cmim w=10.94u l=10.94u
XMb2c2 s1_3 gb2c2 nb2c2 vss sg13_lv_nmos w=64u l=0.13u ng=8
XRg2c2 gb2c2 band2 vss rhigh w=0.5u l=68u b=0
XRn2c2 nb2c2 line2 vss rhigh w=0.5u l=68u b=0
XCb2c3 nb2c3 s2_2 cap_cmim w=15.495u l=15.495u
XMb2c3 s1_3 gb2c3 nb2c3 vss sg13_lv_nmos w=128u l=0.13u ng=16
XRg2c3 gb2c3 band3 vss rhigh w=0.5u l=68u b=0
XRn2c3 nb2c3 line3 vss rhigh w=0.5u l=68u b=0
XCb2c4 nb2c4 s2_2 cap_cmim w=21.935u l=21.935u
XMb2c4 s1_3 gb2c4 nb2c4 vss sg13_lv_nmos w=256u l=0.13u ng=32
XRg2c4 gb2c4 band4 vss rhigh w=0.5u l=68u b=0
XRn2c4 nb2c4 line4 vss rhigh w=0.5u l=68u b=0

XCb2d0 nb2d0 s2_3 cap_cmim w=5.445u l=5.445u
XMb2d0 s1_0 gb2d0 nb2d0 vss sg13_lv_nmos w=16u l=0.13u ng=2
XRg2d0 gb2d0 band0 vss rhigh w=0.5u l=68u b=0
XRn2d0 nb2d0 line0 vss rhigh w=0.5u l=68u b=0
XCb2d1 nb2d1 s2_3 cap_cmim w=7.72u l=7.72u
XMb2d1 s1_0 gb2d1 nb2d1 vss sg13_lv_nmos w=32u l=0.13u ng=4
XRg2d1 gb2d1 band1 vss rhigh w=0.5u l=68u b=0
XRn2d1 nb2d1 line1 vss rhigh w=0.5u l=68u b=0
XCb2d2 nb2d2 s2_3 cap_cmim w=10.94u l=10.94u
XMb2d2 s1_0 gb2d2 nb2d2 vss sg13_lv_nmos w=64u l=0.13u ng=8
XRg2d2 gb2d2 band2 vss rhigh w=0.5u l=68u b=0
XRn2d2 nb2d2 line2 vss rhigh w=0.5u l=68u b=0
XCb2d3 nb2d3 s2_3 cap_cmim w=15.495u l=15.495u
XMb2d3 s1_0 gb2d3 nb2d3 vss sg13_lv_nmos w=128u l=0.13u ng=16
XRg2d3 gb2d3 band3 vss rhigh w=0.5u l=68u b=0
XRn2d3 nb2d3 line3 vss rhigh w=0.5u l=68u b=0
XCb2d4 nb2d4 s2_3 cap_cmim w=21.935u l=21.935u
XMb2d4 s1_0 gb2d4 nb2d4 vss sg13_lv_nmos w=256u l=0.13u ng=32
XRg2d4 gb2d4 band4 vss rhigh w=0.5u l=68u b=0
XRn2d4 nb2d4 line4 vss rhigh w=0.5u l=68u b=0

* gate coupling, 5 pF against the four gates and the wire load
* vblo reaches the gates through 4.5 kohm, 24 ns with the coupling, from lo_bias's low output
* resistance. The detector senses s2, ahead of these capacitors.
XCo_ip s2_0 lo_i_p cap_cmim w=57.68u l=57.68u
XCo_qp s2_1 lo_q_p cap_cmim w=57.68u l=57.68u
XCo_in s2_2 lo_i_n cap_cmim w=57.68u l=57.68u
XCo_qn s2_3 lo_q_n cap_cmim w=57.68u l=57.68u
XRo_ip lo_i_p vblo vss rppd w=1u l=17.25u b=0
XRo_qp lo_q_p vblo vss rppd w=1u l=17.25u b=0
XRo_in lo_i_n vblo vss rppd w=1u l=17.25u b=0
XRo_qn lo_q_n vblo vss rppd w=1u l=17.25u b=0
.ends lo_ppf
