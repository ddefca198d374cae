gate_settling: gate bias settling after the LO starts, LO alone
.include cells/downconverter.spice

* KLU and reltol 1e-3, as the chain deck runs (doc/design_notes.rst)
.options klu reltol=1e-3

* channel and band code; the LO sits 36.125 MHz below the channel centre
.param fch_mhz = 1220
.param flo = {(fch_mhz - 36.125)*1e6}
.csparam lo_hz = {flo}
.include benches/band_pins.spice

* LO level, set per run
.param plo_dbm = 8
.param plo = {plo_dbm}
.param alo = {sqrt(0.4*pwr(10, plo/10))/sqrt(2)}

vdd vdd 0 {vdd}

* LO, 50 ohm a side, starting at zero
vlo_p lo_src_p 0 sin(0 {alo} {flo})
vlo_n lo_src_n 0 sin(0 {-alo} {flo})
rlo_p lo_src_p lop 50
rlo_n lo_src_n lon 50

* RF idle, 50 ohm a side
rrf_p rfp 0 50
rrf_n rfn 0 50

xdut vdd 0 rfp rfn lop lon outp outn band0 band1 band2 band3 band4 downconverter
cload outp outn 2p
rload outp outn 10k

.save v(xdut.lo_i_p) v(xdut.lo_q_p) v(xdut.vblo) v(xdut.vcm) v(xdut.rf_i_p)
+ @n.xdut.xmix_ii.xm1.nsg13_lv_nmos[vth] @n.xdut.xmix_iq.xm1.nsg13_lv_nmos[vth]

.control
set wr_singlescale
set wr_vecnames

* 1.5 us, so that the last 0.2 us stand for the final values
tran 20p 1.5u 0 40p
let gate_i = v(xdut.lo_i_p)
let gate_q = v(xdut.lo_q_p)
let vblo = v(xdut.vblo)
let vcm = v(xdut.vcm)
let overdrive_i = v(xdut.lo_i_p) - v(xdut.rf_i_p) - @n.xdut.xmix_ii.xm1.nsg13_lv_nmos[vth]
let overdrive_q = v(xdut.lo_q_p) - v(xdut.rf_i_p) - @n.xdut.xmix_iq.xm1.nsg13_lv_nmos[vth]
wrdata settling.dat gate_i gate_q vblo vcm overdrive_i overdrive_q
echo "settling_lo_hz $&lo_hz"
.endc
.end
