AC transimpedance
.include ../circuit/rx_afe.sp
.include photodiode.sp

xdut pd outp outn vdd 0 rx_afe
xpd pd popt 0 photodiode
xslp outp 0 slicer_load
xsln outn 0 slicer_load
vdd vdd 0 {vdd}

* 1 A of photocurrent on the mean
vopt popt 0 dc {120u/0.9} ac {1/0.9}

.control
ac dec 100 1k 20g
let zt = mag(v(outp) - v(outn))
let phase = cph(v(outp) - v(outn)) * 180 / pi
set wr_singlescale
set wr_vecnames
wrdata ac.txt zt phase
.endc
