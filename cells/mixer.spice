* Double-balanced passive mixer
.subckt mixer rf_p rf_n lo_p lo_n if_p if_n vcm vss

* switches, 24/0.2 um: sigma-Vth about 1.8 mV, 300 ohm at the LO crest
XM1 if_p lo_p rf_p vss sg13_lv_nmos w=24u l=0.2u ng=4
XM2 if_n lo_p rf_n vss sg13_lv_nmos w=24u l=0.2u ng=4
XM3 if_n lo_n rf_p vss sg13_lv_nmos w=24u l=0.2u ng=4
XM4 if_p lo_n rf_n vss sg13_lv_nmos w=24u l=0.2u ng=4

* No hold capacitor: the IF pair's gate holds the IF node, and a second capacitor would
* pull the path pole down to 40 MHz, where switch mismatch reaches the image almost in full.

* DC path to vcm, so the IF nodes are defined while the LO is off
* 200 kohm stays far above the IF node impedance, so gain, matching and noise barely notice it
XRdc_p if_p vcm vss rhigh w=0.5u l=68u b=0
XRdc_n if_n vcm vss rhigh w=0.5u l=68u b=0
.ends mixer
