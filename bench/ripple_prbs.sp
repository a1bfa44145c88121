PRBS7 eye with supply tones
.include ../circuit/rx_afe.sp
.include photodiode.sp
.include prbs7.inc

xdut pd outp outn vdd 0 rx_afe
xpd pd popt 0 photodiode
xslp outp 0 slicer_load
xsln outn 0 slicer_load

* 10 mV at 100 MHz and at 1 GHz on the supply
vdc vsup0 0 {vdd}
vtone1 vsup1 vsup0 dc 0 sin(0 10m 100e6)
vtone2 vdd vsup1 dc 0 sin(0 10m 1e9)

.control
tran 5p 45.4n 0 5p
let vdiff = v(outp) - v(outn)
let iin = 0.9 * v(popt)
let isupply = -i(vtone2)
let vsupply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata eye.txt vdiff iin vsupply isupply
.endc
