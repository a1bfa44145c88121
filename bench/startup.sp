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

tran 2n 30u 0 10n
let error = abs(v(outp) - v(outn) - $target)

* last time outside the 10 mV band, so a run that never settles reports 30 us
let outside = error gt 0.01
let settle = vecmax(time * outside) * 1e6
let final_error = error[length(error) - 1]
echo "settle = $&settle"
echo "final_error = $&final_error"
.endc
