* Double-balanced passive mixer
.subckt mixer rf_p rf_n lo_p lo_n if_p if_n vss

* switches, 24/0.2 um: sigma-Vth about 1.8 mV, 300 ohm at the LO crest
XM1 if_p lo_p rf_p vss sg13_lv_nmos w=24u l=0.2u ng=4
XM2 if_n lo_p rf_n vss sg13_lv_nmos w=24u l=0.2u ng=4
XM3 if_n lo_n rf_p vss sg13_lv_nmos w=24u l=0.2u ng=4
XM4 if_p lo_n rf_n vss sg13_lv_nmos w=24u l=0.2u ng=4

* IF hold capacitor, 1 pF differential
XChold if_p if_n cap_cmim w=25.8u l=25.8u
.ends mixer
