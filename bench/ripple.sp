Supply ripple
.include ../circuit/rx_afe.sp
.include photodiode.sp

.param acin={1/0.9} acrip=0 rip=0 level={120u/0.9}

xdut pd outp outn vdd 0 rx_afe
xpd pd popt 0 photodiode
xslp outp 0 slicer_load
xsln outn 0 slicer_load

* supply with two ripple tones for the transients
vdc vsup0 0 {vdd}
vtone1 vsup1 vsup0 dc 0 sin(0 {rip} 100e6)
vtone2 vdd vsup1 dc 0 ac {acrip} sin(0 {rip} 1e9)

* mean photocurrent, stepped to one bit level at 100 ps in the transients
vopt popt 0 dc {120u/0.9} ac {acin} pwl(0 {120u/0.9} 100p {120u/0.9} 158p {level})

.control
* transimpedance on the mean
ac dec 20 10e6 1e9
let zt = mag(v(outp) - v(outn))
set wr_singlescale
set wr_vecnames
wrdata ripple_zt.txt zt

* 10 mV on the supply, on the mean
alterparam acin=0
alterparam acrip=0.01
reset
ac dec 20 10e6 1e9
let ripple = mag(v(outp) - v(outn))
wrdata ripple_ac.txt ripple

* both tones right after a step to each bit level, loop state held by C_I
alterparam rip=0.01
alterparam level=22.2222u
reset
tran 2p 22n 0 5p
let vdiff = v(outp) - v(outn)
wrdata ripple_low.txt vdiff

alterparam level=244.444u
reset
tran 2p 22n 0 5p
let vdiff = v(outp) - v(outn)
wrdata ripple_high.txt vdiff
.endc
