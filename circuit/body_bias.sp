Well bias
.subckt body_bias vtune vbp vbn vdd vss

* replica inverter in the chain's wells
* Half the device-study inverter, at the chain's length and P/N ratio.
xmrn vm vm vss vbn sg13_lv_nmos w=0.5u l=0.13u
xmrp vm vm vdd vbp sg13_lv_pmos w=1.25u l=0.13u

* copy of the replica current into the sense resistor
* rppd, the post-amplifier's feedback type, so that a high-R corner asks for less current.
xmcn sense vm vss vbn sg13_lv_nmos w=0.5u l=0.13u
* 54 kohm puts typical at about 0.05 V of forward bias
xrs vdd sense vss rppd w=0.5u l=104u b=0

* reference one PMOS source-gate drop below the supply
* The drop rises with the threshold, so the slow and cold corners ask for more current.
* 150 kohm, about 4 uA in a long device so that the drop follows the threshold, not the length
xmref ref ref vdd vdd sg13_lv_pmos w=1u l=1u
xrref ref vss vss rhigh w=0.5u l=46u b=0

* tail bias, about 10 uA at typical for loop gain at the slow, hot crossings, long devices for the mirror ratio
xrb vdd nb vss rhigh w=0.5u l=22u b=0
xmbd nb nb vss vss sg13_lv_nmos w=2u l=1u
xmtail tail nb vss vss sg13_lv_nmos w=2u l=1u

* error amplifier, a symmetric OTA
* A sense node above the reference means too little replica current, so d1 takes more of
* the tail current.
* weak-inversion pair, for the most transconductance from the tail current
xma d1 sense tail vss sg13_lv_nmos w=4u l=0.5u
xmb d2 ref tail vss sg13_lv_nmos w=4u l=0.5u
* mirrors at L = 4 um, because their copies sit at other drain voltages than their inputs
* and a shorter length splits the two wells' bias by channel-length modulation
xmpa d1 d1 vdd vdd sg13_lv_pmos w=4u l=4u
xmpb d2 d2 vdd vdd sg13_lv_pmos w=4u l=4u
xmpam m1 d1 vdd vdd sg13_lv_pmos w=4u l=4u
xmpbm m2 d2 vdd vdd sg13_lv_pmos w=4u l=4u
xmnm1 m1 m1 vss vss sg13_lv_nmos w=2u l=4u
xmnm2 m2 m2 vss vss sg13_lv_nmos w=2u l=4u

* rectified drive for each well
* The difference of the two halves' currents is taken at a diode-loaded node, and only its
* positive part is mirrored onto the well. The well drivers are then plain current sources
* that stay in saturation at zero forward bias, which keeps the loop gain near typical.
xmpup up d1 vdd vdd sg13_lv_pmos w=4u l=4u
xmnup up m2 vss vss sg13_lv_nmos w=2u l=4u
xmdup up up vss vss sg13_lv_nmos w=2u l=4u
xmnp vbp up vss vss sg13_lv_nmos w=2u l=4u
xmndown down m1 vss vss sg13_lv_nmos w=2u l=4u
xmpdown down d2 vdd vdd sg13_lv_pmos w=4u l=4u
xmddown down down vdd vdd sg13_lv_pmos w=4u l=4u
xmpn vbn down vdd vdd sg13_lv_pmos w=4u l=4u

* rest drive, pulling each well to its rail once the amplifier steers the other way
* Without it a well that the amplifier releases rests only on its 150 kohm load, and at 100 C
* the n-well's junction leakage holds it 0.1 V or more forward of vdd.
* The copy of the forward half is 1.25 times the copy of the other half, so the rest drive stays
* off near balance, where mirror offsets would otherwise turn it on and split the two wells.
* The output devices are four times their diodes. At the rail they sit in triode and carry only
* the well's leakage.
xmprest restp d1 vdd vdd sg13_lv_pmos w=2.5u l=4u
xmnrest restp m2 vss vss sg13_lv_nmos w=1u l=4u
xmdrest restp restp vdd vdd sg13_lv_pmos w=2u l=4u
xmpp vbp restp vdd vdd sg13_lv_pmos w=8u l=4u
xmnrestn restn m1 vss vss sg13_lv_nmos w=1.25u l=4u
xmprestn restn d2 vdd vdd sg13_lv_pmos w=2u l=4u
xmdrestn restn restn vss vss sg13_lv_nmos w=1u l=4u
xmnn vbn restn vss vss sg13_lv_nmos w=4u l=4u

* well loads, equal so that both wells take the same forward bias
* 150 kohm with the whole tail current gives about 1.4 V, above the junction limit
xrn vbn vss vss rhigh w=0.5u l=47u b=0
xrp vdd vbp vss rhigh w=0.5u l=47u b=0

* forward-bias limit
* Each well's full drive current ends in a junction of the chain's own kind, so the bias
* stops where that junction's density is reached and falls about 2 mV/K with temperature.
* 400 um with the drive's excess current in it stops near 0.68 V at 0 C and 0.45 V at 100 C
xmln vss vss vss vbn sg13_lv_nmos w=400u l=0.13u ng=40
xmlp vdd vdd vdd vbp sg13_lv_pmos w=400u l=0.13u ng=40

* vertical PNP of the n-well limit junction, both of its p+ regions at vdd
xpnp vss vbp vdd pnpMPA a=240p p=1.6m ac=400p pc=100u

* well bypasses, at least 20 times each well's junction to the other rail
* p-well to its buried layer and ring: 1.95 pF at slow_cold and 1.61 pF at fast_cold for the four
* isolbox devices at the loop's bias, against 42 to 51 pF here over the MIM corners.
xcn vbn vss cap_cmim w=175u l=175u
* n-well to substrate: 0.62 pF at slow_cold for an estimated 5600 um2 of chain n-well and this
* block's own, against 15 to 18 pF. No simulated netlist carries this junction.
xcp vbp vdd cap_cmim w=104u l=104u

* p-well of the replica, its copy and the limit junction, ring and buried layer at vdd
xiso vbn vdd vss isolbox l=26u w=16u

* interim shunt drive, a fixed divider until the g_m R loop is built
xrt1 vdd vtune vss rhigh w=0.5u l=10u b=0
xrt2 vtune vss vss rhigh w=0.5u l=40u b=0
xct vtune vdd cap_cmim w=20u l=20u
.ends body_bias
