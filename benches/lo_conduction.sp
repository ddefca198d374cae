lo_conduction: switch conduction with the LO alone
.include cells/downconverter.spice

* KLU and reltol 1e-3, as the chain deck runs (doc/design_notes.rst)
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

* RF probe at the wanted frequency, -40 dBm, 50 ohm a side
.param probe_dbm = -40
.param aprobe = {sqrt(0.4*pwr(10, probe_dbm/10))/sqrt(2)}
vprobe_p rf_src_p 0 sin(0 {aprobe} {flo + 32.125e6})
vprobe_n rf_src_n 0 sin(0 {-aprobe} {flo + 32.125e6})
rrf_p rf_src_p rfp 50
rrf_n rf_src_n rfn 50

xdut vdd 0 rfp rfn lop lon outp outn band0 band1 band2 band3 band4 downconverter
cload outp outn 2p
rload outp outn 10k

.save v(xdut.lo_i_p) v(xdut.lo_q_p) v(xdut.lo_i_n) v(xdut.lo_q_n) v(xdut.rf_i_p) v(xdut.vblo)
+ @n.xdut.xmix_ii.xm1.nsg13_lv_nmos[vth] @n.xdut.xmix_iq.xm1.nsg13_lv_nmos[vth]
+ v(lop) v(lon) v(lo_src_p) v(lo_src_n) v(rfp) v(rfn) v(rf_src_p) v(rf_src_n)

.control
* Run to 0.5 us and read the last 100 ns. The operating point has no LO, so vblo and the gates
* start from their no-LO levels; they settle within 0.35 us of the LO starting at every
* corner and level (Design notes, Gate bias settling after the LO starts), and the drift
* prints below show it.
* 40 ps at every channel, because the phase and impedance projections need more than
* 21 points a period at the UHF channels to hold 0.02 deg
tran 20p 0.5u 0 40p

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
let inside = (start ge 0.4u)*(start lt 0.5u)
foreach phase i q
  let early = overdrive_{$phase}[0,$firsts]
  let late = overdrive_{$phase}[1,$ends]
  let share = ((early + abs(early))/2 + (late + abs(late))/2)/(abs(early) + abs(late) + 1e-30)
  let conduction_{$phase}_pct = 100*mean(share*width*inside)/mean(width*inside)
end

* bias and LO level at the gates
meas tran vblo_v avg v(xdut.vblo) from=0.4u to=0.5u
meas tran vblo_before avg v(xdut.vblo) from=0.3u to=0.4u
meas tran lo_swing pp v(xdut.lo_i_p) from=0.4u to=0.5u
let vblo_drift_mv = 1000*(vblo_v - vblo_before)
let lo_crest_v = lo_swing/2
let conduction_pct = min(conduction_i_pct, conduction_q_pct)
echo "conduction_i_pct = $&conduction_i_pct"
echo "conduction_q_pct = $&conduction_q_pct"
echo "conduction_pct = $&conduction_pct"
echo "lo_crest_v = $&lo_crest_v"
echo "vblo_drift_mv = $&vblo_drift_mv"

* gate DC drift of an i and a q gate over whole LO periods that end at 0.4 and 0.5 us
* The gates take their DC from vblo through their own resistors, behind the coupling
* capacitors, so they settle apart from vblo.
* Every integral runs to the end of the run, because a measure that ends inside the run stops
* at the next time point past its end.
let periods = floor(0.1u*lo_hz)
let span = periods/lo_hz
let before_start = 0.4u - span
let window_start = 0.5u - span
foreach phase i q
  meas tran gate_from_before integ v(xdut.lo_{$phase}_p) from=$&before_start to=0.5u
  meas tran gate_from_middle integ v(xdut.lo_{$phase}_p) from=0.4u to=0.5u
  meas tran gate_from_window integ v(xdut.lo_{$phase}_p) from=$&window_start to=0.5u
  let gate_{$phase}_drift_mv = 1000*(gate_from_window - gate_from_before + gate_from_middle)/span
end
echo "gate_i_drift_mv = $&gate_i_drift_mv"
echo "gate_q_drift_mv = $&gate_q_drift_mv"
let gate_drift_mv = gate_i_drift_mv
if abs(gate_q_drift_mv) gt abs(gate_i_drift_mv)
  let gate_drift_mv = gate_q_drift_mv
end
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
meas tran i_cos_sum integ i_cos from=$&window_start to=0.5u
meas tran i_sin_sum integ i_sin from=$&window_start to=0.5u
meas tran q_cos_sum integ q_cos from=$&window_start to=0.5u
meas tran q_sin_sum integ q_sin from=$&window_start to=0.5u
let q_lag = (i_cos_sum - j(i_sin_sum))*(q_cos_sum + j(q_sin_sum))
let lo_phase_deviation_deg = 180/pi*ph(q_lag*(-j(1)))
let lo_phase_error_deg = abs(lo_phase_deviation_deg)
echo "lo_phase_deviation_deg = $&lo_phase_deviation_deg"
echo "lo_phase_error_deg = $&lo_phase_error_deg"

* LO port impedance at the fundamental, over the same whole periods
* The differential current is half the difference of the two sides' currents.
let lo_port_v = v(lop) - v(lon)
let lo_port_i = (v(lo_src_p) - v(lop) - v(lo_src_n) + v(lon))/100
let lo_v_cos = lo_port_v*cos(omega*time)
let lo_v_sin = lo_port_v*sin(omega*time)
let lo_i_cos = lo_port_i*cos(omega*time)
let lo_i_sin = lo_port_i*sin(omega*time)
meas tran lo_v_cos_sum integ lo_v_cos from=$&window_start to=0.5u
meas tran lo_v_sin_sum integ lo_v_sin from=$&window_start to=0.5u
meas tran lo_i_cos_sum integ lo_i_cos from=$&window_start to=0.5u
meas tran lo_i_sin_sum integ lo_i_sin from=$&window_start to=0.5u
let lo_zin = (lo_v_cos_sum - j(lo_v_sin_sum))/(lo_i_cos_sum - j(lo_i_sin_sum))
let lo_zin_re_ohm = real(lo_zin)
let lo_zin_im_ohm = imag(lo_zin)
echo "lo_zin_re_ohm = $&lo_zin_re_ohm"
echo "lo_zin_im_ohm = $&lo_zin_im_ohm"

* RF port impedance at the probe, Hann-weighted over the settled 0.25 to 0.5 us
* The window keeps the LO's feedthrough, 32 MHz away, out of the projection.
let rf_omega = 2*pi*(lo_hz + 32.125e6)
let hann = 0.5 - 0.5*cos(2*pi*(time - 0.25u)/0.25u)
let rf_port_v = hann*(v(rfp) - v(rfn))
let rf_port_i = hann*(v(rf_src_p) - v(rfp) - v(rf_src_n) + v(rfn))/100
let rf_v_cos = rf_port_v*cos(rf_omega*time)
let rf_v_sin = rf_port_v*sin(rf_omega*time)
let rf_i_cos = rf_port_i*cos(rf_omega*time)
let rf_i_sin = rf_port_i*sin(rf_omega*time)
meas tran rf_v_cos_sum integ rf_v_cos from=0.25u to=0.5u
meas tran rf_v_sin_sum integ rf_v_sin from=0.25u to=0.5u
meas tran rf_i_cos_sum integ rf_i_cos from=0.25u to=0.5u
meas tran rf_i_sin_sum integ rf_i_sin from=0.25u to=0.5u
let rf_zin = (rf_v_cos_sum - j(rf_v_sin_sum))/(rf_i_cos_sum - j(rf_i_sin_sum))
let rf_zin_re_ohm = real(rf_zin)
let rf_zin_im_ohm = imag(rf_zin)
echo "rf_zin_re_ohm = $&rf_zin_re_ohm"
echo "rf_zin_im_ohm = $&rf_zin_im_ohm"
.endc
.end
