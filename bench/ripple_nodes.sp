Supply ripple along the chain
.include ../circuit/rx_afe.sp
.include photodiode.sp

.param rip=0.01

xdut pd outp outn vdd 0 rx_afe
xpd pd popt 0 photodiode
xslp outp 0 slicer_load
xsln outn 0 slicer_load

vdc vsup0 0 {vdd}
vtone1 vsup1 vsup0 dc 0 sin(0 {rip} 100e6)
vtone2 vdd vsup1 dc 0 sin(0 {rip} 1e9)

* mean photocurrent, stepped to 20 uA at 100 ps
vopt popt 0 pwl(0 {120u/0.9} 100p {120u/0.9} 158p 22.2222u)

.control
* the same step with and without both tones, on one time grid
tran 5p 22n 1.5n 5p
linearize v(xdut.tiap) v(xdut.tian) v(xdut.xpost.p1) v(xdut.xpost.n1) v(xdut.xpost.p2) v(xdut.xpost.n2) v(xdut.pap) v(xdut.pan) v(outp) v(outn)
set ripple_plot = $curplot
alterparam rip=0
reset
tran 5p 22n 1.5n 5p
linearize v(xdut.tiap) v(xdut.tian) v(xdut.xpost.p1) v(xdut.xpost.n1) v(xdut.xpost.p2) v(xdut.xpost.n2) v(xdut.pap) v(xdut.pan) v(outp) v(outn)

* peak-to-peak ripple and mean level of each node, mV
foreach node xdut.tiap xdut.tian xdut.xpost.p1 xdut.xpost.n1 xdut.xpost.p2 xdut.xpost.n2 xdut.pap xdut.pan outp outn
  let ripple = {$ripple_plot}.v($node) - v($node)
  let span = (vecmax(ripple) - vecmin(ripple)) * 1e3
  let level = mean(v($node)) * 1e3
  echo "node $node level_mv $&level ripple_pp_mv $&span"
end
.endc
