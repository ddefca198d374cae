chain: image rejection from two three-tone runs
.include cells/downconverter.spice

* KLU, because the extracted IF filter's coupling capacitors slow the default solver 1.6 times.
* reltol 1e-3 and 16 steps a LO period (53 ps at 1220 MHz) keep CI's 20 runs short: against
* 21 steps, gain reads 0.12 dB lower and rejection near 50 dB 0.3 to 0.4 dB lower, and 16 steps
* put the i and q gates on the same sampling phases (doc/design_notes.rst).
.options klu reltol=1e-3

* channel and band code; the LO sits 36.125 MHz below the channel centre
.param fch_mhz = 1220
.param flo = {(fch_mhz - 36.125)*1e6}
.include benches/band_pins.spice

* levels and tones, set from the control block
.param plo_dbm = 8
.param plo = {plo_dbm}
.param alo = {sqrt(0.4*pwr(10, plo/10))/sqrt(2)}
.param atone = 0
.param atone_second_wanted = 0
.param atone_second_image = 0
.param fwanted_mhz = 32.125
.param fsecond_wanted_mhz = 40.125
.param fimage_mhz = 36.125
.param fsecond_image_mhz = 40.125

* supply
vdd vdd 0 {vdd}

* LO, 50 ohm a side
vlo_p lo_src_p 0 sin(0 {alo} {flo})
vlo_n lo_src_n 0 sin(0 {-alo} {flo})
rlo_p lo_src_p lop 50
rlo_n lo_src_n lon 50

* RF, wanted tones above and image tones below the LO, 50 ohm a side
vwanted_p rf_a_p 0 sin(0 {atone} {flo+fwanted_mhz*1e6})
vwanted2_p rf_b_p rf_a_p sin(0 {atone_second_wanted} {flo+fsecond_wanted_mhz*1e6})
vimage_p rf_c_p rf_b_p sin(0 {atone} {flo-fimage_mhz*1e6})
vimage2_p rf_src_p rf_c_p sin(0 {atone_second_image} {flo-fsecond_image_mhz*1e6})
vwanted_n rf_a_n 0 sin(0 {-atone} {flo+fwanted_mhz*1e6})
vwanted2_n rf_b_n rf_a_n sin(0 {-atone_second_wanted} {flo+fsecond_wanted_mhz*1e6})
vimage_n rf_c_n rf_b_n sin(0 {-atone} {flo-fimage_mhz*1e6})
vimage2_n rf_src_n rf_c_n sin(0 {-atone_second_image} {flo-fsecond_image_mhz*1e6})
rrf_p rf_src_p rfp 50
rrf_n rf_src_n rfn 50

xdut vdd 0 rfp rfn lop lon outp outn band0 band1 band2 band3 band4 downconverter

* load
cload outp outn 2p
rload outp outn 10k

* window, opened once the gate bias has settled after the LO starts
.param window_open = 0.25u
.param window_length = 1.5u
.csparam window_open_s = {window_open}
.csparam window_stop_s = {window_open + window_length}

* LO frequency and steps a LO period, read back by the control block for its time step
.param lo_steps = 16
vflo flo_value 0 {flo}
rflo flo_value 0 1meg
vsteps steps_value 0 {lo_steps}
rsteps steps_value 0 1meg

.save v(flo_value) v(steps_value) v(vdd) v(outp) v(outn) i(vdd) v(xdut.lo_i_p) v(xdut.rf_i_p) @n.xdut.xmix_ii.xm1.nsg13_lv_nmos[vth]

.control
set wr_singlescale
set wr_vecnames

* take lo_steps steps a LO period
op
let step_max = 1/(v(steps_value)*v(flo_value))
let step_first = step_max/2
set step_max = "$&step_max"
set step_first = "$&step_first"
destroy all

* set -40 dBm tones, available from 100 ohm differential; the LO level is plo_dbm
let emf = sqrt(0.4*10^(-40/10))*sqrt(2)
let atone = emf/2
alterparam atone = $&atone
let run = 1

* Drive every IF point in each run, so that two runs give each point its wanted and its image
* gain: 32.125 and 40.125 MHz wanted with 36.125 MHz image, then the reverse.
repeat 2
  if run = 1
    let fw = 32.125
    let fw2 = 40.125
    let fi = 36.125
    let fi2 = 36.125
    let second_wanted = atone
    let second_image = 0
    set tones = "32.125 40.125 36.125"
  else
    let fw = 36.125
    let fw2 = 36.125
    let fi = 32.125
    let fi2 = 40.125
    let second_wanted = 0
    let second_image = atone
    set tones = "36.125 32.125 40.125"
  end
  alterparam fwanted_mhz = $&fw
  alterparam fsecond_wanted_mhz = $&fw2
  alterparam fimage_mhz = $&fi
  alterparam fsecond_image_mhz = $&fi2
  alterparam atone_second_wanted = $&second_wanted
  alterparam atone_second_image = $&second_image
  reset
  tran $step_first $&window_stop_s 0 $step_max

  * conduction and power from the first run
  if run = 1
    * Take each step's share above threshold from the line between its end points, because
    * a whole number of steps a LO period samples every period at the same phases and a plain
    * count would read conduction in steps of one step's share.
    let overdrive = v(xdut.lo_i_p) - v(xdut.rf_i_p) - @n.xdut.xmix_ii.xm1.nsg13_lv_nmos[vth]
    let ends = length(time) - 1
    let firsts = ends - 1
    set ends = "$&ends"
    set firsts = "$&firsts"
    let start = time[0,$firsts]
    let width = time[1,$ends] - start
    let early = overdrive[0,$firsts]
    let late = overdrive[1,$ends]
    let share = ((early + abs(early))/2 + (late + abs(late))/2)/(abs(early) + abs(late) + 1e-30)
    let inside = (start ge window_stop_s - 0.1u)*(start lt window_stop_s)
    let conduction_pct = 100*mean(share*width*inside)/mean(width*inside)
    meas tran idd avg i(vdd) from=$&window_open_s to=$&window_stop_s
    let power_mw = -1000*idd*mean(v(vdd))
    echo "conduction_pct = $&conduction_pct"
    echo "power_mw = $&power_mw"
  end

  * write the output record for the FFT reader
  linearize v(outp) v(outn)
  let vout = v(outp) - v(outn)
  set index = $&run
  wrdata chain_{$index}.dat vout
  echo "chain_tone $&run $tones $&emf"
  destroy all
  let run = run + 1
end
.endc
.end
