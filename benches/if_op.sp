if_op: operating point of the IF amplifiers and their bias

* supplies, ramped from zero so that the run starts the bias loop from rest
* amplifier 1 has a supply of its own for its current
vbias vdd_bias 0 pwl(0 0 1u {vdd})
vamp1 vdd_amp1 0 pwl(0 0 1u {vdd})
vamps vdd_amps 0 pwl(0 0 1u {vdd})

* input common mode from the LO bias, on a supply of its own; its LO detector inputs idle,
* because only vcm reaches the amplifiers
vlo_bias vdd_lo_bias 0 pwl(0 0 1u {vdd})
xlo_bias vdd_lo_bias 0 vcm vblo vf 0 0 0 0 lo_bias

xbias vdd_bias 0 vbp if_bias
xamp1 vdd_amp1 0 vcm vcm op1 on1 vbp if_amp
xamp2 vdd_amps 0 vcm vcm op2 on2 vbp if_amp
xamp3 vdd_amps 0 vcm vcm op3 on3 vbp if_amp
xamp4 vdd_amps 0 vcm vcm op4 on4 vbp if_amp

* the IF filters and the output load, as in the chain; B takes qq and -qi
xif_ppf op1 op2 on1 on2 op4 on3 on4 op3 outp outn 0 if_ppf
cload outp outn 2p
rload outp outn 10k

.save v(vbp) v(vcm) v(vdd_amps) i(vbias) i(vamp1) i(vamps)
.save v(op1) v(on1) v(xamp1.src_p) v(xamp1.src_n)
.save @n.xamp1.xmtail_p.nsg13_lv_pmos[vdss] @n.xamp1.xmtail_n.nsg13_lv_pmos[vdss]
.save v(op2) v(on2) v(xamp2.src_p) v(xamp2.src_n)
.save @n.xamp2.xmtail_p.nsg13_lv_pmos[vdss] @n.xamp2.xmtail_n.nsg13_lv_pmos[vdss]
.save v(op3) v(on3) v(xamp3.src_p) v(xamp3.src_n)
.save @n.xamp3.xmtail_p.nsg13_lv_pmos[vdss] @n.xamp3.xmtail_n.nsg13_lv_pmos[vdss]
.save v(op4) v(on4) v(xamp4.src_p) v(xamp4.src_n)
.save @n.xamp4.xmtail_p.nsg13_lv_pmos[vdss] @n.xamp4.xmtail_n.nsg13_lv_pmos[vdss]

.control
tran 10n 4u
let last = length(time) - 1
let vsup = v(vdd_amps)[last]

* pair and tail V_SD of every device, at the end
let pair = vector(8)
let tail = vector(8)
let margin = vector(8)
let pair[0] = v(xamp1.src_p)[last] - v(on1)[last]
let pair[1] = v(xamp1.src_n)[last] - v(op1)[last]
let tail[0] = vsup - v(xamp1.src_p)[last]
let tail[1] = vsup - v(xamp1.src_n)[last]
let margin[0] = tail[0] - @n.xamp1.xmtail_p.nsg13_lv_pmos[vdss][last]
let margin[1] = tail[1] - @n.xamp1.xmtail_n.nsg13_lv_pmos[vdss][last]
let pair[2] = v(xamp2.src_p)[last] - v(on2)[last]
let pair[3] = v(xamp2.src_n)[last] - v(op2)[last]
let tail[2] = vsup - v(xamp2.src_p)[last]
let tail[3] = vsup - v(xamp2.src_n)[last]
let margin[2] = tail[2] - @n.xamp2.xmtail_p.nsg13_lv_pmos[vdss][last]
let margin[3] = tail[3] - @n.xamp2.xmtail_n.nsg13_lv_pmos[vdss][last]
let pair[4] = v(xamp3.src_p)[last] - v(on3)[last]
let pair[5] = v(xamp3.src_n)[last] - v(op3)[last]
let tail[4] = vsup - v(xamp3.src_p)[last]
let tail[5] = vsup - v(xamp3.src_n)[last]
let margin[4] = tail[4] - @n.xamp3.xmtail_p.nsg13_lv_pmos[vdss][last]
let margin[5] = tail[5] - @n.xamp3.xmtail_n.nsg13_lv_pmos[vdss][last]
let pair[6] = v(xamp4.src_p)[last] - v(on4)[last]
let pair[7] = v(xamp4.src_n)[last] - v(op4)[last]
let tail[6] = vsup - v(xamp4.src_p)[last]
let tail[7] = vsup - v(xamp4.src_n)[last]
let margin[6] = tail[6] - @n.xamp4.xmtail_p.nsg13_lv_pmos[vdss][last]
let margin[7] = tail[7] - @n.xamp4.xmtail_n.nsg13_lv_pmos[vdss][last]

* figures
let pair_vsd_v = vecmin(pair)
let tail_vsd_v = vecmin(tail)
let tail_margin_v = vecmin(margin)
let out_cm_v = (v(op1)[last] + v(on1)[last])/2
let amp_current_ma = -1000*i(vamp1)[last]
let bias_current_ma = -1000*i(vbias)[last]
let supply_power_mw = -1000*vsup*(i(vbias)[last] + i(vamp1)[last] + i(vamps)[last])
let vbp_v = v(vbp)[last]
let vcm_v = v(vcm)[last]
meas tran vbp_before find v(vbp) at=3.5u
let vbp_drift_mv = 1000*abs(vbp_v - vbp_before)
echo "pair_vsd_v = $&pair_vsd_v"
echo "tail_vsd_v = $&tail_vsd_v"
echo "tail_margin_v = $&tail_margin_v"
echo "out_cm_v = $&out_cm_v"
echo "amp_current_ma = $&amp_current_ma"
echo "bias_current_ma = $&bias_current_ma"
echo "supply_power_mw = $&supply_power_mw"
echo "vbp_v = $&vbp_v"
echo "vcm_v = $&vcm_v"
echo "vbp_drift_mv = $&vbp_drift_mv"
.endc
.end
