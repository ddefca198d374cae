* IF amplifier
.subckt if_amp vdd vss in_p in_n out_p out_n vbp

* split tails, 8x the if_bias reference device: 1.8 uA/um at l = 0.5 um gives gm/ID 11.6
* and Vdsat 0.17 V (build/gmid/pmos_l0.5.csv), 225 um2 for 0.15 mV sigma-Vth
XMtail_p src_p vbp vdd vdd sg13_lv_pmos w=450u l=0.5u ng=40
XMtail_n src_n vbp vdd vdd sg13_lv_pmos w=450u l=0.5u ng=40

* input pair, 2.3 uA/um at l = 0.2 um gives gm/ID 14 at 0.8 mA (build/gmid/pmos_l0.2.csv).
* Half the width of a gm/ID 18 design, because its gate and Miller capacitance set the
* mixer's IF pole, and path mismatch follows that pole. The well on vdd lifts V_SG to about
* 0.55 V; 70 um2, 0.26 mV sigma-Vth
XMin_p out_n in_p src_p vdd sg13_lv_pmos w=352u l=0.2u ng=32
XMin_n out_p in_n src_n vdd sg13_lv_pmos w=352u l=0.2u ng=32

* degeneration, 42 ohm: with 1/gm of 90 ohm it sets 11 dB into the filter; 60 um2 for matching
XRdeg src_p src_n vss rppd w=20u l=3u b=0

* loads, 567 ohm: I*R_D = 0.45 V at 0.8 mA; 8 um wide, 138 um2 for 0.13 % sigma
XRload_p out_p vss vss rppd w=8u l=17.2u b=0
XRload_n out_n vss vss rppd w=8u l=17.2u b=0
.ends if_amp
