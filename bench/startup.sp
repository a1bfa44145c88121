Supply start-up
.include ../circuit/rx_afe.sp
.include photodiode.sp

xdut pd outp outn vdd 0 rx_afe
xpd pd popt 0 photodiode
xslp outp 0 slicer_load
xsln outn 0 slicer_load

* operating point at the DC value, transient from 0 V with C_I, the well bypasses and vtune discharged
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vopt popt 0 dc {120u/0.9}

.control
op
let target = v(outp) - v(outn)
set target = "$&target"
echo "op_diff = $target"
let op_tiap = v(xdut.tiap)
let op_tian = v(xdut.tian)
set op_tiap = "$&op_tiap"
set op_tian = "$&op_tian"
echo "op_tiap = $op_tiap"
echo "op_tian = $op_tian"
let bias_n = v(xdut.vbn)
let bias_p = v(xdut.vbp)
let bias_tune = v(xdut.vtune)
let bias_tail = v(xdut.xbias.nb)
let bias_drop = v(xdut.xbias.ra) - v(xdut.xbias.rb)
set bias_n = "$&bias_n"
set bias_p = "$&bias_p"
set bias_tune = "$&bias_tune"
set bias_tail = "$&bias_tail"
set bias_drop = "$&bias_drop"
echo "op_vbn = $bias_n"
echo "op_vbp = $bias_p"
echo "op_vtune = $bias_tune"

tran 2n 30u 0 10n

* last time outside the 10 mV band, so a run that never settles reports 30 us
* Each half's TIA output is judged as well, because both halves latched alike leave the
* difference at its operating point.
let error = abs(v(outp) - v(outn) - $target)
let error_p = abs(v(xdut.tiap) - $op_tiap)
let error_n = abs(v(xdut.tian) - $op_tian)
let outside = (error gt 0.01) + (error_p gt 0.01) + (error_n gt 0.01)
let settle = vecmax(time * (outside gt 0)) * 1e6
let final_error = error[length(error) - 1]
echo "settle = $&settle"
echo "final_error = $&final_error"

* well biases, vtune and the bias block's currents against the operating point
* The tail reference and the replica resistor's drop are judged as well, because at fast_cold
* both wells settle at zero forward bias, where a bias block with no current would also leave them.
let bias_error = abs(v(xdut.vbn) - $bias_n)
let bias_error_p = abs(v(xdut.vbp) - $bias_p)
let bias_error_tune = abs(v(xdut.vtune) - $bias_tune)
let bias_error_tail = abs(v(xdut.xbias.nb) - $bias_tail)
let bias_error_drop = abs(v(xdut.xbias.ra) - v(xdut.xbias.rb) - $bias_drop)
let bias_outside = (bias_error gt 0.01) + (bias_error_p gt 0.01) + (bias_error_tune gt 0.01)
let bias_outside = bias_outside + (bias_error_tail gt 0.01) + (bias_error_drop gt 0.005)
let bias_settle = vecmax(time * (bias_outside gt 0)) * 1e6

* check that the wells end where the well amplifier drives them
* A loop of the wrong sign latches at a limit that its own .op shares, so the .op alone can't
* catch it. Off balance by more than 30 mV, the amplifier pushes both wells to one limit, above
* 0.3 V of forward bias for too little replica current and below 0.05 V for too much.
let last = length(time) - 1
let demand = v(xdut.xbias.ref)[last] - v(xdut.xbias.sense)[last]
let forward_n = v(xdut.vbn)[last]
let forward_p = v(vdd)[last] - v(xdut.vbp)[last]
let pushed_up = (demand gt 0.03) * ((forward_n lt 0.3) + (forward_p lt 0.3))
let pushed_down = (demand lt -0.03) * ((forward_n gt 0.05) + (forward_p gt 0.05))
let wrong_limit = (pushed_up + pushed_down) gt 0
echo "bias_demand = $&demand"
if wrong_limit
  let bias_settle = time[last] * 1e6
  echo "bias_loop: the wells sit at the limit that the well amplifier pushes away from"
end

* check that vtune ends where the shunt amplifier drives it
* Off balance by more than 30 mV, the amplifier cuts the level stage off for too much replica
* resistance, which leaves vtune within 50 mV of vdd, or opens it to its limit for too little,
* which leaves vtune 0.1 V or more below vdd (about 0.33 V at the sink limit of the slow, low-R
* crossings).
let tune_demand = v(xdut.xbias.ra)[last] - v(xdut.xbias.tr)[last]
let end_vtune = v(xdut.vtune)[last]
let tune_up = (tune_demand gt 0.03) * (end_vtune lt (v(vdd)[last] - 0.05))
let tune_down = (tune_demand lt -0.03) * (end_vtune gt (v(vdd)[last] - 0.1))
echo "tune_demand = $&tune_demand"
if (tune_up + tune_down) gt 0
  let bias_settle = time[last] * 1e6
  echo "bias_loop: vtune sits at the limit that the shunt amplifier pushes away from"
end

* highest vtune during the supply ramp, which must leave the shunts off
let ramp = time le 1u
let ramp_vtune = vecmax(v(xdut.vtune) * ramp)
let end_vbn = v(xdut.vbn)[last]
let end_vbp = v(xdut.vbp)[last]
echo "bias_settle = $&bias_settle"
echo "end_vbn = $&end_vbn"
echo "end_vbp = $&end_vbp"
echo "end_vtune = $&end_vtune"
echo "ramp_vtune = $&ramp_vtune"
.endc
