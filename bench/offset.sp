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

* well biases and the parasitic PNP of the chain
let vbn = v(xdut.vbn)
let vbp = v(xdut.vbp)
let forward_n = v(xdut.vbn)
let forward_p = v(vdd) - v(xdut.vbp)
let pnp_ua = @q.xdut.xpnp.qpnpmpa[ic] * -1e6
let pnp_limit_ua = @q.xdut.xbias.xpnp.qpnpmpa[ic] * -1e6
echo "vbn = $&vbn"
echo "vbp = $&vbp"
echo "forward_n = $&forward_n"
echo "forward_p = $&forward_p"
echo "pnp_ua = $&pnp_ua"
echo "pnp_limit_ua = $&pnp_limit_ua"
.endc
