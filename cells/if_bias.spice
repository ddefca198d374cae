* IF bias reference
.subckt if_bias vdd vss vbp
Xcore vdd vss vbp ref ref if_bias_core
.ends if_bias

* The loop stays open between ref and sense here, so that benches/bias_loop.sp can break
* it at the amplifier's input; if_bias above closes it.
* The dominant pole is at vbp, about 56 kohm of amplifier output against the 12 pF of the
* eight tail gates that vbp drives (0.17 MHz). The other poles, at ref (8 kohm against the
* reference drain) and at the mirror node d1, lie near 100 MHz and above, five times the
* 20 MHz unity crossing of a 43 dB loop, which leaves about 80 degrees of phase margin.
* Fewer tails on vbp move the unity crossing up, so rerun bias_loop if that load changes.
.subckt if_bias_core vdd vss vbp ref sense

* divider, k = 2/3 from three units equal to R_ref, so I*R_D follows vdd and R_D/R_ref alone
XRtop vdd tap vss rppd w=4u l=123u b=0
XRmid tap mid vss rppd w=4u l=123u b=0
XRbot mid vss vss rppd w=4u l=123u b=0

* reference branch, 0.1 mA into 8 kohm; one eighth of a tail with the same l and fingers.
* Its V_SD of vdd/3 meets the tails' 0.39 V at typical; at slow_cold the tails sit at 0.25 V
* against 0.36 V and carry 3 % less than 8 x I_ref.
XMref ref vbp vdd vdd sg13_lv_pmos w=56.25u l=0.5u ng=5
XRref ref vss vss rppd w=4u l=123u b=0

* amplifier, 25 uA a side: gm/ID 14 at 2.5 uA/um for the pair (build/gmid/nmos_l1.0.csv),
* gm/ID 10 for the mirror, l = 1 um for gain
XM1 d1 sense tail vss sg13_lv_nmos w=10u l=1u ng=2
XM2 vbp tap tail vss sg13_lv_nmos w=10u l=1u ng=2
XM3 d1 d1 vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XM4 vbp d1 vdd vdd sg13_lv_pmos w=20u l=1u ng=2

* tail resistor, 50 uA from about 0.4 V; no mirror feeds it, so no start-up circuit is needed
XRtail tail vss vss rppd w=4u l=123u b=0
.ends if_bias_core
