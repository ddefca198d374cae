lo_stress: gate-to-channel voltage of the mixer switches
.include cells/downconverter.spice

* KLU, because the extracted IF filter's coupling capacitors slow the default solver 1.6 times
.options klu

* channel and band code; the LO sits 36.125 MHz below the channel centre
.param fch_mhz = 1220
.param flo = {(fch_mhz - 36.125)*1e6}
.include benches/band_pins.spice

* LO level, +10 dBm from 100 ohm differential
.param plo_dbm = 10
.param plo = {plo_dbm}
.param alo = {sqrt(0.4*pwr(10, plo/10))/sqrt(2)}

vdd vdd 0 {vdd}

* LO, 50 ohm a side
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

.save v(xdut.lo_i_p) v(xdut.lo_q_p) v(xdut.lo_i_n) v(xdut.lo_q_n)
+ v(xdut.rf_i_p) v(xdut.rf_q_p) v(xdut.rf_i_n) v(xdut.rf_q_n)
+ v(xdut.ii_p) v(xdut.ii_n) v(xdut.iq_p) v(xdut.iq_n)
+ v(xdut.qi_p) v(xdut.qi_n) v(xdut.qq_p) v(xdut.qq_n)

.control
tran 10p 300n 0 10p
linearize
let worst = 0

* scan the 16 switches, each gate against the RF and IF nets it meets, both signs
foreach rf i q
  foreach lo i q
    foreach gate_side p n
      let gate = v(xdut.lo_{$lo}_{$gate_side})
      foreach channel_side p n
        let rf_net = v(xdut.rf_{$rf}_{$channel_side})
        let if_net = v(xdut.{$rf}{$lo}_{$channel_side})
        let stress = vector(3)
        let stress[0] = worst
        let stress[1] = vecmax(abs(gate[20000,30000] - rf_net[20000,30000]))
        let stress[2] = vecmax(abs(gate[20000,30000] - if_net[20000,30000]))
        let worst = vecmax(stress)
      end
    end
  end
end
echo "vgc_max_v = $&worst"
.endc
.end
