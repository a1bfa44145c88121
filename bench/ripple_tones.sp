Supply ripple tones after steps to the bit levels
.include ../circuit/rx_afe.sp
.include photodiode.sp

.param acin={1/0.9} rip=0 tone=100e6 level={120u/0.9}

xdut pd outp outn vdd 0 rx_afe
xpd pd popt 0 photodiode
xslp outp 0 slicer_load
xsln outn 0 slicer_load

vdc vsup0 0 {vdd}
vtone vdd vsup0 dc 0 sin(0 {rip} {tone})

* mean photocurrent, stepped to one bit level at 100 ps in the transients
vopt popt 0 dc {120u/0.9} ac {acin} pwl(0 {120u/0.9} 100p {120u/0.9} 158p {level})

.control
* transimpedance on the mean
ac dec 20 10e6 1e9
let zt = mag(v(outp) - v(outn))
set wr_singlescale
set wr_vecnames
wrdata ripple_zt.txt zt

* run one 10 mV tone a transient, right after a step to each bit level
* Several tones in one transient would put their sums and differences on one another
* (100 + 200 = 300 MHz, 700 - 500 = 200 MHz), so each tone gets its own pair of runs.
alterparam rip=0.01
foreach megahertz 100 200 300 500 700 1000
  let frequency = $megahertz * 1e6
  alterparam tone = $&frequency

  alterparam level=22.2222u
  reset
  tran 2p 22n 0 5p
  let vdiff = v(outp) - v(outn)
  wrdata ripple_low_{$megahertz}m.txt vdiff

  alterparam level=244.444u
  reset
  tran 2p 22n 0 5p
  let vdiff = v(outp) - v(outn)
  wrdata ripple_high_{$megahertz}m.txt vdiff
end
.endc
