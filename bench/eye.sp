PRBS7 eye
.include ../circuit/rx_afe.sp
.include photodiode.sp
.include prbs7.inc

xdut pd outp outn vdd 0 rx_afe
xpd pd popt 0 photodiode
xslp outp 0 slicer_load
xsln outn 0 slicer_load
vdd vdd 0 {vdd}

.control
* two PRBS7 periods after 2 ns, plus 1 ns for the latency search
* A 5 ps step moved the typical eye by 0.3 % against 2 ps and halves the run.
tran 5p 45.4n 0 5p
let vdiff = v(outp) - v(outn)
let iin = 0.9 * v(popt)
let isupply = -i(vdd)
let vsupply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata eye.txt vdiff iin vsupply isupply
.endc
