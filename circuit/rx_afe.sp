* Receiver top level
.subckt rx_afe pd outp outn vdd vss
xtia pd vcan tiap tian vtune vbp vbn vdd vss tia_pair
xpost tiap tian pap pan vtune vbp vbn vdd vss postamp
xbuf pap pan outp outn vbp vbn vdd vss outbuf
xloop outp outn vcan vdd vss avg_loop
xbias vtune vbp vbn vdd vss body_bias

* isolated p-well of each block, ring and buried layer at vdd
* Kept here because signoff can't extract a drawn cell that holds an isolbox.
xisotia vbn vdd vss isolbox l=97.88u w=9.99u
xisopost vbn vdd vss isolbox l=101.2u w=8.49u
xisobuf vbn vdd vss isolbox l=20u w=12u

* isolated p-well of each feedback shunt, sizes as drawn, one in each half
xisoshtp vbn vdd vss isolbox l=10.87u w=5.4u
xisoshtn vbn vdd vss isolbox l=10.87u w=5.4u
xisosh1p vbn vdd vss isolbox l=9.85u w=5.4u
xisosh1n vbn vdd vss isolbox l=9.85u w=5.4u
xisosh2p vbn vdd vss isolbox l=9.85u w=5.4u
xisosh2n vbn vdd vss isolbox l=9.85u w=5.4u
xisosh3p vbn vdd vss isolbox l=12.4u w=5.4u
xisosh3n vbn vdd vss isolbox l=12.4u w=5.4u

* vertical PNP of the chain's PMOS sources, n-well base, substrate collector
* The MOS models leave it out. 718 um of PMOS source width on vbp with about 0.3 um of
* diffusion each gives the emitter area. Its collector junction is the n-well's junction to
* the substrate, sized from the drawn vbp n-wells (647 and 622 um2) and the buffer's
* estimate (300 um2).
xpnp vss vbp vdd pnpMPA a=215p p=1.44m ac=1569p pc=482u

* estimated wire loads between blocks
xwpd pd vss cparasitic c=4f
xwtp tiap vss cparasitic c=3f
xwtn tian vss cparasitic c=3f
xwpp pap vss cparasitic c=3f
xwpn pan vss cparasitic c=3f
xwop outp vss cparasitic c=5f
xwon outn vss cparasitic c=5f
xwcan vcan vss cparasitic c=5f
xwbp vbp vss cparasitic c=10f
xwbn vbn vss cparasitic c=10f
xwtune vtune vss cparasitic c=10f
.ends rx_afe
