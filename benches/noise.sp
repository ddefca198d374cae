noise: noise figure, an estimate from .noise with the front-end term added by hand
.include cells/downconverter.spice

* reltol 1e-3 and 40 ps steps, as the chain deck runs (doc/design_notes.rst); .noise is linear
.options reltol=1e-3

* levels and tones, set from the control block
.param fch_mhz = 1220
.param flo = {(fch_mhz - 36.125)*1e6}
.include benches/band_pins.spice
.param alo = 0
.param atone = 0
.param fwanted = 36.125e6
.param finject = {33*36.125e6/36}
.param ainject = 0
.param rfe = 1000

* supply
vdd vdd 0 {vdd}

* chain, for gain and port impedance

* LO, 50 ohm a side
vlo_p lo_src_p 0 sin(0 {alo} {flo})
vlo_n lo_src_n 0 sin(0 {-alo} {flo})
rlo_p lo_src_p lop 50
rlo_n lo_src_n lon 50

* RF, wanted tone above the LO, 50 ohm a side
vrf_p rf_src_p 0 sin(0 {atone} {flo+fwanted})
vrf_n rf_src_n 0 sin(0 {-atone} {flo+fwanted})
rrf_p rf_src_p rfp 50
rrf_n rf_src_n rfn 50

xdut vdd 0 rfp rfn lop lon outp outn band0 band1 band2 band3 band4 downconverter

* test current into the ii port, positive into ii_p
* The port's impedance and its gain to the output give the front-end term, which
* benches/noise_post.py adds by hand, because devices are silent in a transient.
iinject xdut.ii_n xdut.ii_p sin(0 {ainject} {finject})

* load
cload outp outn 2p
rload outp outn 10k

* IF section on its own, for .noise

* input common mode from a copy of the LO bias, as the mixers give it; its LO detector
* inputs idle, because only vcm reaches the amplifiers
xnbias vdd 0 nvcm nvblo nvf 0 0 0 0 lo_bias
xnifb vdd 0 nvbp if_bias

* Feed each port through a noiseless rfe, so that .noise holds the IF section's own noise.
* The ac source in series with the ii port only names the input of the analysis.
vnin nii_s nvcm dc 0 ac 1
rnii_p nii_s nii_p {rfe/2} noisy=0
rnii_n nvcm nii_n {rfe/2} noisy=0
rniq_p nvcm niq_p {rfe/2} noisy=0
rniq_n nvcm niq_n {rfe/2} noisy=0
rnqi_p nvcm nqi_p {rfe/2} noisy=0
rnqi_n nvcm nqi_n {rfe/2} noisy=0
rnqq_p nvcm nqq_p {rfe/2} noisy=0
rnqq_n nvcm nqq_n {rfe/2} noisy=0

xnamp_ii vdd 0 nii_p nii_n nii_op nii_on nvbp if_amp
xnamp_iq vdd 0 niq_p niq_n niq_op niq_on nvbp if_amp
xnamp_qi vdd 0 nqi_p nqi_n nqi_op nqi_on nvbp if_amp
xnamp_qq vdd 0 nqq_p nqq_n nqq_op nqq_on nvbp if_amp
xnppf nii_op niq_op nii_on niq_on nqq_op nqi_on nqq_on nqi_op noutp noutn 0 if_ppf

* the load stands for the next stage, whose noise is its own
cnload noutp noutn 2p
rnload noutp noutn 10k noisy=0

.control
set wr_singlescale
set wr_vecnames

* +8 dBm LO and a -40 dBm wanted tone, available from 100 ohm differential
let alo = sqrt(0.4*10^(8/10))/sqrt(2)
let emf = sqrt(0.4*10^(-40/10))*sqrt(2)
let atone = emf/2
alterparam alo = $&alo
alterparam atone = $&atone
* 5 uA peak: a few mV across the port, small against the LO
let ainject = 5e-6
alterparam ainject = $&ainject
reset

* the record is 36 periods of 36.125 MHz, 33 of 33.115 MHz, sampled 1024 times a period
let window = 36/36.125e6
let step = window/36864
let tstart = 0.35e-6
let tstop = tstart + window
* the saves go before delete all, which clears them for .noise
save v(outp) v(outn) v(xdut.ii_p) v(xdut.ii_n)
tran $&step $&tstop $&tstart 40p

linearize v(outp) v(outn) v(xdut.ii_p) v(xdut.ii_n)
let vout = v(outp) - v(outn)
let vport = v(xdut.ii_p) - v(xdut.ii_n)
let iport = ainject*sin(2*pi*(33*36.125e6/36)*time)
wrdata noise_out.dat vout
wrdata noise_port.dat vport
wrdata noise_inject.dat iport
let finject = 33*36.125e6/36
echo "noise_tone 36.125e6 $&finject $&window $&emf"
destroy all

* the IF section's own noise at three feed resistances
delete all
let rlist = vector(3)
let rlist[0] = 300
let rlist[1] = 1000
let rlist[2] = 3000
let k = 0
repeat 3
  let r = rlist[k]
  alterparam rfe = $&r
  reset
  noise v(noutp,noutn) vnin lin 1 36.125e6 36.125e6
  let onoise = onoise_spectrum
  echo "noise_if $&r $&onoise"
  destroy all
  let k = k + 1
end
.endc
.end
