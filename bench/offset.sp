Output offset
.include ../circuit/rx_afe.sp
.include photodiode.sp

xdut pd outp outn vdd 0 rx_afe
xpd pd popt 0 photodiode
xslp outp 0 slicer_load
xsln outn 0 slicer_load
vdd vdd 0 {vdd}
* mean light for the operating point, then 1010 at 6 Gb/s from 20 to 220 uA for the power
vopt popt 0 dc {120u/0.9} pulse({20u/0.9} {220u/0.9} 0 35p 35p {166.67p - 35p} 333.33p)

* probe of the chain's p-well body current, outside the receiver
* An NMOS of the chain's summed width and fingers on vbn (474 um, 332 fingers) with its
* source, drain and gate on vss, so both junctions count and the chain's body current is
* bounded from above. The copy draws nothing from vbn.
ewell pwell_copy 0 xdut.vbn 0 1
vprobe pwell_copy pwell_probe dc 0
xprobe 0 0 0 pwell_probe sg13_lv_nmos w=474u l=0.13u ng=332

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
let vtune = v(xdut.vtune)
let pnp_ua = @q.xdut.xpnp.qpnpmpa[ic] * -1e6
let pnp_limit_ua = @q.xdut.xbias.xpnp.qpnpmpa[ic] * -1e6
echo "vbn = $&vbn"
echo "vbp = $&vbp"
echo "forward_n = $&forward_n"
echo "forward_p = $&forward_p"
echo "vtune = $&vtune"
echo "pnp_ua = $&pnp_ua"
echo "pnp_limit_ua = $&pnp_limit_ua"

* vertical NPN of the chain's NMOS sources, p-well base, n-buried collector at vdd
* The kit has no model for it, so its collector current is bounded by an assumed current gain
* of 20 on the probe's body current.
let npn_base_ua = i(vprobe) * 1e6
let npn_ua = 20 * npn_base_ua
let npn_mw = npn_ua * v(vdd) * 1e-3
set npn_mw = "$&npn_mw"
echo "npn_base_ua = $&npn_base_ua"
echo "npn_ua = $&npn_ua"

* supply power over eight periods of 1010 around the mean light, with the NPN bound
* Large swings draw current through every feedback resistor, so the static current alone read
* 2.6 mW under the PRBS7 power at typical, and 1010 reads within 0.4 mW of it. A failed
* operating point silently becomes a transient one, so its current can't be trusted either.
tran 5p 4n 1.3333n 5p
linearize i(vdd) v(vdd)
let supply = -mean(i(vdd) * v(vdd)) * 1e3 + $npn_mw
echo "power = $&supply"
.endc
