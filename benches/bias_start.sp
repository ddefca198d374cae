bias_start: start-up of the LO gate bias from a supply ramp
.include cells/lo_bias.spice

* one cell on a supply ramped from zero, one on a steady supply for the operating point
vramp vdd_ramp 0 pwl(0 0 2u {vdd})
vdd vdd 0 {vdd}
xramp vdd_ramp 0 vcm_r vblo_r vf_r 0 0 0 0 lo_bias
xsteady vdd 0 vcm_s vblo_s vf_s 0 0 0 0 lo_bias

* the loads that the LO filter and the mixers put on vf, vcm and vblo at DC
rvf_r vf_r 0 1meg
rvf_s vf_s 0 1meg

.save v(vcm_r) v(vblo_r) v(vf_r) v(xramp.xcore.nrs) v(vcm_s) v(vblo_s) v(vf_s) v(xsteady.xcore.nrs) v(vdd_ramp)

.control
tran 10n 6u
let last = length(time) - 1

* reference current and the three outputs, ramped against steady
let ref_ratio = v(xramp.xcore.nrs)[last]/v(xsteady.xcore.nrs)[last]
let errors = vector(3)
let errors[0] = abs(v(vcm_r)[last] - v(vcm_s)[last])
let errors[1] = abs(v(vblo_r)[last] - v(vblo_s)[last])
let errors[2] = abs(v(vf_r)[last] - v(vf_s)[last])
let start_error_mv = 1000*vecmax(errors)
let ref_mv = 1000*v(xsteady.xcore.nrs)[last]
echo "ref_start_ratio = $&ref_ratio"
echo "start_error_mv = $&start_error_mv"
echo "ref_drop_mv = $&ref_mv"
.endc
.end
