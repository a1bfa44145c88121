Supply ripple along the chain at several input steps
.include ../circuit/rx_afe.sp
.include photodiode.sp

.param rip=0.01 level={120u/0.9}

xdut pd outp outn vdd 0 rx_afe
xpd pd popt 0 photodiode
xslp outp 0 slicer_load
xsln outn 0 slicer_load

vdc vsup0 0 {vdd}
vtone1 vsup1 vsup0 dc 0 sin(0 {rip} 100e6)
vtone2 vdd vsup1 dc 0 sin(0 {rip} 1e9)

* mean photocurrent, stepped to the level under test at 100 ps
vopt popt 0 pwl(0 {120u/0.9} 100p {120u/0.9} 158p {level})

.control
set num_threads=1
set positive = ( xdut.tiap xdut.xpost.p1 xdut.xpost.p2 xdut.pap outp )
set negative = ( xdut.tian xdut.xpost.n1 xdut.xpost.n2 xdut.pan outn )

* steps from the 120 uA mean, uA
foreach step 0 -15 15 -30 30 -60 60 -100 100
  let optical = (120 + $step) * 1e-6 / 0.9
  alterparam level = $&optical

  * the same step with and without both tones, on one time grid
  alterparam rip = 0.01
  reset
  tran 5p 22n 1.5n 5p
  linearize v(xdut.tiap) v(xdut.tian) v(xdut.xpost.p1) v(xdut.xpost.n1) v(xdut.xpost.p2) v(xdut.xpost.n2) v(xdut.pap) v(xdut.pan) v(outp) v(outn)
  set ripple_plot = $curplot
  alterparam rip = 0
  reset
  tran 5p 22n 1.5n 5p
  linearize v(xdut.tiap) v(xdut.tian) v(xdut.xpost.p1) v(xdut.xpost.n1) v(xdut.xpost.p2) v(xdut.xpost.n2) v(xdut.pap) v(xdut.pan) v(outp) v(outn)

  * each stage's two halves: mean levels, ripple of each and of their difference, mV
  let index = 1
  foreach stage tia ch1 ch2 ch3 buffer
    set pos = $positive[$&index]
    set neg = $negative[$&index]
    let index = index + 1
    let ripple_pos = {$ripple_plot}.v($pos) - v($pos)
    let ripple_neg = {$ripple_plot}.v($neg) - v($neg)
    let ripple_diff = ripple_pos - ripple_neg
    let level_pos = mean(v($pos)) * 1e3
    let level_neg = mean(v($neg)) * 1e3
    let span_pos = (vecmax(ripple_pos) - vecmin(ripple_pos)) * 1e3
    let span_neg = (vecmax(ripple_neg) - vecmin(ripple_neg)) * 1e3
    let span_diff = (vecmax(ripple_diff) - vecmin(ripple_diff)) * 1e3
    echo "ripple step_ua $step stage $stage level_mv $&level_pos $&level_neg ripple_pp_mv $&span_pos $&span_neg diff_pp_mv $&span_diff"
  end
end
.endc
