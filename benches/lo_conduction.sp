lo_conduction: switch conduction with the LO alone
.include cells/downconverter.spice

* KLU, reltol 1e-3 and 21 steps a LO period, as the chain deck runs (doc/design_notes.rst)
.options klu reltol=1e-3

* channel and band code; the LO sits 36.125 MHz below the channel centre
.param fch_mhz = 1220
.param flo = {(fch_mhz - 36.125)*1e6}
.csparam lo_hz = {flo}
.include benches/band_pins.spice

* LO level, set per row
.param plo_dbm = 8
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

.save v(xdut.lo_i_p) v(xdut.lo_q_p) v(xdut.lo_i_n) v(xdut.lo_q_n) v(xdut.rf_i_p) v(xdut.vblo)
+ @n.xdut.xmix_ii.xm1.nsg13_lv_nmos[vth] @n.xdut.xmix_iq.xm1.nsg13_lv_nmos[vth]

.control
* Run to 1.1 us and read the last 100 ns, as the chain does. The operating point has no LO,
* so vblo starts high and the gates take their DC from it through 36 kohm behind the 5 pF
* coupling capacitors (about 190 ns); 300 ns would read the bias before it settles.
let step_max = 1/(21*lo_hz)
let step_first = step_max/2
set step_max = "$&step_max"
set step_first = "$&step_first"
tran $step_first 1.1u 0 $step_max

* conduction of an i-phase switch (mixer ii) and a q-phase switch (mixer iq)
* Each step's share above threshold is taken from the line between its end points, so that
* the figure does not move in steps of the sampling.
let overdrive_i = v(xdut.lo_i_p) - v(xdut.rf_i_p) - @n.xdut.xmix_ii.xm1.nsg13_lv_nmos[vth]
let overdrive_q = v(xdut.lo_q_p) - v(xdut.rf_i_p) - @n.xdut.xmix_iq.xm1.nsg13_lv_nmos[vth]
let ends = length(time) - 1
let firsts = ends - 1
set ends = "$&ends"
set firsts = "$&firsts"
let start = time[0,$firsts]
let width = time[1,$ends] - start
let inside = (start ge 1.0u)*(start lt 1.1u)
foreach phase i q
  let early = overdrive_{$phase}[0,$firsts]
  let late = overdrive_{$phase}[1,$ends]
  let share = ((early + abs(early))/2 + (late + abs(late))/2)/(abs(early) + abs(late) + 1e-30)
  let conduction_{$phase}_pct = 100*mean(share*width*inside)/mean(width*inside)
end

* bias and LO level at the gates
meas tran vblo_v avg v(xdut.vblo) from=1.0u to=1.1u
meas tran vblo_before avg v(xdut.vblo) from=0.9u to=1.0u
meas tran lo_swing pp v(xdut.lo_i_p) from=1.0u to=1.1u
let vblo_drift_mv = 1000*(vblo_v - vblo_before)
let lo_crest_v = lo_swing/2
let conduction_pct = min(conduction_i_pct, conduction_q_pct)
echo "conduction_i_pct = $&conduction_i_pct"
echo "conduction_q_pct = $&conduction_q_pct"
echo "conduction_pct = $&conduction_pct"
echo "lo_crest_v = $&lo_crest_v"
echo "vblo_drift_mv = $&vblo_drift_mv"

* gate DC drift over whole LO periods that end at 1.0 and 1.1 us
* The gates take their DC from vblo through their own resistors, behind the coupling
* capacitors, so they settle apart from vblo.
* Every integral runs to the end of the run, because a measure that ends inside the run stops
* at the next time point past its end.
let periods = floor(0.1u*lo_hz)
let span = periods/lo_hz
let before_start = 1.0u - span
let window_start = 1.1u - span
meas tran gate_from_before integ v(xdut.lo_i_p) from=$&before_start to=1.1u
meas tran gate_from_middle integ v(xdut.lo_i_p) from=1.0u to=1.1u
meas tran gate_from_window integ v(xdut.lo_i_p) from=$&window_start to=1.1u
let gate_drift_mv = 1000*(gate_from_window - gate_from_before + gate_from_middle)/span
echo "gate_drift_mv = $&gate_drift_mv"

* LO phase error at the gates, the i pair against the q pair
* Each pair is projected on the LO over the same whole periods, and the phase of the product
* is taken less 90 degrees, so the deviation cannot wrap.
let omega = 2*pi*lo_hz
let lo_i = v(xdut.lo_i_p) - v(xdut.lo_i_n)
let lo_q = v(xdut.lo_q_p) - v(xdut.lo_q_n)
let i_cos = lo_i*cos(omega*time)
let i_sin = lo_i*sin(omega*time)
let q_cos = lo_q*cos(omega*time)
let q_sin = lo_q*sin(omega*time)
meas tran i_cos_sum integ i_cos from=$&window_start to=1.1u
meas tran i_sin_sum integ i_sin from=$&window_start to=1.1u
meas tran q_cos_sum integ q_cos from=$&window_start to=1.1u
meas tran q_sin_sum integ q_sin from=$&window_start to=1.1u
let q_lag = (i_cos_sum - j(i_sin_sum))*(q_cos_sum + j(q_sin_sum))
let lo_phase_deviation_deg = 180/pi*ph(q_lag*(-j(1)))
let lo_phase_error_deg = abs(lo_phase_deviation_deg)
echo "lo_phase_deviation_deg = $&lo_phase_deviation_deg"
echo "lo_phase_error_deg = $&lo_phase_error_deg"
.endc
.end
