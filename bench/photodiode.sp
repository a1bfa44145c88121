* Photodiode and receiver loads
* Diode held at 27 C so that its 40 nA dark current does not scale with the
* corner temperature. The bump is a separate capacitor on the same node.
.subckt photodiode pd popt vss
gresp pd vss popt vss 0.9
ddark vss pd dark_diode temp=27
cbump pd vss 30f
.model dark_diode d is=40n n=1 cjo=10f m=0 bv=20
.ends photodiode

* slicer input, one per output
.subckt slicer_load in vss
cin in vss 60f
.ends slicer_load
