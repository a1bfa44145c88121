Supply start-up
.include ../circuit/rx_afe.sp
.include photodiode.sp

xdut pd outp outn vdd 0 rx_afe
xpd pd popt 0 photodiode
xslp outp 0 slicer_load
xsln outn 0 slicer_load

* operating point at the DC value, transient from 0 V with C_I discharged
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vopt popt 0 dc {120u/0.9}

.control
op
let target = v(outp) - v(outn)
set target = "$&target"
echo "op_diff = $target"
let bias_n = v(xdut.vbn)
let bias_p = v(xdut.vbp)
let bias_tail = v(xdut.xbias.nb)
set bias_n = "$&bias_n"
set bias_p = "$&bias_p"
set bias_tail = "$&bias_tail"
echo "op_vbn = $bias_n"
echo "op_vbp = $bias_p"

tran 2n 30u 0 10n
let error = abs(v(outp) - v(outn) - $target)

* last time outside the 10 mV band, so a run that never settles reports 30 us
let outside = error gt 0.01
let settle = vecmax(time * outside) * 1e6
let final_error = error[length(error) - 1]
echo "settle = $&settle"
echo "final_error = $&final_error"

* well biases and the bias block's current reference against the operating point
* The reference is judged as well because at fast_cold both wells settle at zero forward
* bias, where a bias block with no current would also leave them.
let bias_error = abs(v(xdut.vbn) - $bias_n)
let bias_error_p = abs(v(xdut.vbp) - $bias_p)
let bias_error_tail = abs(v(xdut.xbias.nb) - $bias_tail)
let bias_outside = (bias_error gt 0.01) + (bias_error_p gt 0.01) + (bias_error_tail gt 0.01)
let bias_settle = vecmax(time * (bias_outside gt 0)) * 1e6

* check that the wells end where the error amplifier drives them
* A loop of the wrong sign latches at a limit that its own .op shares, so the .op alone can't
* catch it. Off balance by more than 30 mV, the amplifier pushes both wells to one limit, above
* 0.3 V of forward bias for too little replica current and below 0.05 V for too much.
let last = length(time) - 1
let demand = v(xdut.xbias.sense)[last] - v(xdut.xbias.ref)[last]
let forward_n = v(xdut.vbn)[last]
let forward_p = v(vdd)[last] - v(xdut.vbp)[last]
let pushed_up = (demand gt 0.03) * ((forward_n lt 0.3) + (forward_p lt 0.3))
let pushed_down = (demand lt -0.03) * ((forward_n gt 0.05) + (forward_p gt 0.05))
let wrong_limit = (pushed_up + pushed_down) gt 0
echo "bias_demand = $&demand"
if wrong_limit
  let bias_settle = time[last] * 1e6
  echo "bias_loop: the wells sit at the limit that the error amplifier pushes away from"
end
let end_vbn = v(xdut.vbn)[length(time) - 1]
let end_vbp = v(xdut.vbp)[length(time) - 1]
echo "bias_settle = $&bias_settle"
echo "end_vbn = $&end_vbn"
echo "end_vbp = $&end_vbp"
.endc
