lo_stress: gate-to-channel voltage of the mixer switches
.include cells/downconverter.spice

* KLU, because the extracted IF filter's coupling capacitors slow the default solver 1.6 times,
* and reltol 1e-3 as the chain deck runs, which at +20 dBm keeps the run from cutting its step
.options klu reltol=1e-3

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

* LO frequency, read back by the control block for its time step
vflo flo_value 0 {flo}
rflo flo_value 0 1meg

.save v(flo_value) v(xdut.lo_i_p) v(xdut.lo_q_p) v(xdut.lo_i_n) v(xdut.lo_q_n)
+ v(xdut.rf_i_p) v(xdut.rf_q_p) v(xdut.rf_i_n) v(xdut.rf_q_n)
+ v(xdut.ii_p) v(xdut.ii_n) v(xdut.iq_p) v(xdut.iq_n)
+ v(xdut.qi_p) v(xdut.qi_n) v(xdut.qq_p) v(xdut.qq_n)

.control
* Run 0.5 us and read the last 100 ns. The operating point has no LO, so vblo and the gates
* start from their no-LO levels; they settle within 0.25 us of the LO starting at every corner
* with +6 and +10 dBm, and vgc_drift_mv prints the change from the 100 ns before the window.
* 21 steps a LO period, as the chain takes, read a crest at most 1.2 % low, which is 10 mV at
* the limit.
op
let step_max = 1/(21*v(flo_value))
let step_first = step_max/2
set step_max = "$&step_max"
set step_first = "$&step_first"
destroy all
tran $step_first 0.5u 0 $step_max
let worst = 0
let worst_before = 0

* Take the window before from the samples, because a measure that ends inside the run can
* stop at the wrong point and read zero.
let early = (time ge 0.3u)*(time lt 0.4u)

* scan the 16 switches, each gate against the RF and IF nets it meets, both signs
foreach rf i q
  foreach lo i q
    foreach gate_side p n
      foreach channel_side p n
        let to_rf = abs(v(xdut.lo_{$lo}_{$gate_side}) - v(xdut.rf_{$rf}_{$channel_side}))
        let to_if = abs(v(xdut.lo_{$lo}_{$gate_side}) - v(xdut.{$rf}{$lo}_{$channel_side}))
        meas tran stress_rf max to_rf from=0.4u to=0.5u
        meas tran stress_if max to_if from=0.4u to=0.5u
        let stress = vector(3)
        let stress[0] = worst
        let stress[1] = stress_rf
        let stress[2] = stress_if
        let worst = vecmax(stress)
        let stress[0] = worst_before
        let stress[1] = vecmax(to_rf*early)
        let stress[2] = vecmax(to_if*early)
        let worst_before = vecmax(stress)
      end
    end
  end
end
let vgc_drift_mv = 1000*(worst - worst_before)
echo "vgc_max_v = $&worst"
echo "vgc_drift_mv = $&vgc_drift_mv"
.endc
.end
