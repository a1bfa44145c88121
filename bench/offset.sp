Output offset
.include ../circuit/rx_afe.sp
.include photodiode.sp

xdut pd outp outn vdd 0 rx_afe
xpd pd popt 0 photodiode
xslp outp 0 slicer_load
xsln outn 0 slicer_load
vdd vdd 0 {vdd}
vopt popt 0 dc {120u/0.9}

.control
op
let offset = (v(outp) - v(outn)) * 1e3
let vcan = v(xdut.vcan)
echo "offset = $&offset"
echo "vcan = $&vcan"
.endc
