* Receiver top level
.subckt rx_afe pd outp outn vdd vss
xtia pd vcan tiap tian vdd vss tia_pair
xpost tiap tian pap pan vdd vss postamp
xbuf pap pan outp outn vdd vss outbuf
xloop outp outn vcan vdd vss avg_loop

* estimated wire loads between blocks
xwpd pd vss cparasitic c=4f
xwtp tiap vss cparasitic c=3f
xwtn tian vss cparasitic c=3f
xwpp pap vss cparasitic c=3f
xwpn pan vss cparasitic c=3f
xwop outp vss cparasitic c=5f
xwon outn vss cparasitic c=5f
xwcan vcan vss cparasitic c=5f
.ends rx_afe
