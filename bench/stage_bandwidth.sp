Bandwidth of each stage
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
set num_threads=1
save xdut.tiap xdut.tian xdut.xpost.p1 xdut.xpost.n1 xdut.xpost.p2 xdut.xpost.n2 xdut.pap xdut.pan outp outn
ac dec 100 1meg 20g

* differential output of each stage
let tia = mag(v(xdut.tiap) - v(xdut.tian))
let ch1 = mag(v(xdut.xpost.p1) - v(xdut.xpost.n1))
let ch2 = mag(v(xdut.xpost.p2) - v(xdut.xpost.n2))
let ch3 = mag(v(xdut.pap) - v(xdut.pan))
let buffer = mag(v(outp) - v(outn))
set wr_singlescale
set wr_vecnames
wrdata stage.txt tia ch1 ch2 ch3 buffer
.endc
