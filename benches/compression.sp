compression: input 1 dB compression point
.include cells/downconverter.spice

* KLU, because the extracted IF filter's coupling capacitors slow the default solver 1.6 times.
* reltol 1e-3 and a 40 ps step (21 a LO period) halve the run: against reltol 1e-4 and
* 20 ps, gain reads 0.09 dB lower and rejection below 65 dB within 0.4 dB (doc/design_notes.rst).
.options klu reltol=1e-3

* tone and LO, set from the control block
.param fch_mhz = 1220
.param flo = {(fch_mhz - 36.125)*1e6}
.include benches/band_pins.spice
.param fif = 36.125e6
.param alo = 0
.param atone = 0

vdd vdd 0 {vdd}

* LO, 50 ohm a side
vlo_p lo_src_p 0 sin(0 {alo} {flo})
vlo_n lo_src_n 0 sin(0 {-alo} {flo})
rlo_p lo_src_p lop 50
rlo_n lo_src_n lon 50

* wanted tone, 50 ohm a side
vrf_p rf_src_p 0 sin(0 {atone} {flo+fif})
vrf_n rf_src_n 0 sin(0 {-atone} {flo+fif})
rrf_p rf_src_p rfp 50
rrf_n rf_src_n rfn 50

xdut vdd 0 rfp rfn lop lon outp outn band0 band1 band2 band3 band4 downconverter
cload outp outn 2p
rload outp outn 10k

.save v(outp) v(outn)

.control
set wr_singlescale
set wr_vecnames
let alo = sqrt(0.4*10^(8/10))/sqrt(2)
alterparam alo = $&alo

* step the tone until the gain has fallen by more than 1 dB
* the gain is flat within 0.02 dB up to -24 dBm, so the steps start at -20 dBm after the reference
let levels = vector(6)
let levels[0] = -40
let levels[1] = -20
let levels[2] = -16
let levels[3] = -12
let levels[4] = -8
let levels[5] = -4
let step = 0
let small_gain = 0
let drop = 0
while step < 6
  let level = levels[step]
  let emf = sqrt(0.4*10^(level/10))*sqrt(2)
  let atone = emf/2
  alterparam atone = $&atone
  reset
  tran 20p 1.3u 0 40p

  * estimate the gain from the output swing, to stop early
  let vout = v(outp) - v(outn)
  meas tran swing pp vout from=0.3u to=1.3u
  let gain = swing/(2*emf)
  if step = 0
    let small_gain = gain
  end
  let drop = 20*log10(small_gain/gain)

  * write the record for the FFT reader
  linearize v(outp) v(outn)
  let vout = v(outp) - v(outn)
  let index = step + 1
  set index = $&index
  wrdata compression_{$index}.dat vout
  echo "compression_step $&index $&level $&emf"
  destroy all
  let step = step + 1
  if drop > 1.5
    break
  end
end
.endc
.end
