Well and shunt bias
.subckt body_bias vtune vbp vbn vdd vss

* replica inverter in the chain's wells
* Four units of half the device-study inverter, each its own instance so that their threshold
* errors average. A single unit is off by about 15 mV at 1 sigma.
xmrn1 vm vm vss vbn sg13_lv_nmos w=0.5u l=0.13u
xmrp1 vm vm vdd vbp sg13_lv_pmos w=1.25u l=0.13u
xmrn2 vm vm vss vbn sg13_lv_nmos w=0.5u l=0.13u
xmrp2 vm vm vdd vbp sg13_lv_pmos w=1.25u l=0.13u
xmrn3 vm vm vss vbn sg13_lv_nmos w=0.5u l=0.13u
xmrp3 vm vm vdd vbp sg13_lv_pmos w=1.25u l=0.13u
xmrn4 vm vm vss vbn sg13_lv_nmos w=0.5u l=0.13u
xmrp4 vm vm vdd vbp sg13_lv_pmos w=1.25u l=0.13u

* copy of the replica current into the sense resistor
* Three PMOS units, since a PMOS unit of this size matches about three times better than the
* NMOS unit. rppd, the post-amplifier's feedback type, so that a high-R corner asks for less current.
xmcp1 sense vm vdd vbp sg13_lv_pmos w=1.25u l=0.13u
xmcp2 sense vm vdd vbp sg13_lv_pmos w=1.25u l=0.13u
xmcp3 sense vm vdd vbp sg13_lv_pmos w=1.25u l=0.13u
* 18 kohm puts typical at about 0.02 V of forward bias, which keeps typical power low over mismatch
xrs sense vss vss rppd w=1.5u l=104u b=0

* reference one PMOS source-gate drop above vss
* The drop rises with the threshold, so the slow and cold corners ask for more current.
* 150 kohm, about 4 uA in a long device so that the drop follows the threshold, not the length
xmref vss vss ref ref sg13_lv_pmos w=1u l=1u
xrref vdd ref vss rhigh w=0.5u l=46u b=0

* tail bias, about 10 uA at typical for loop gain at the slow, hot crossings, long devices for the mirror ratio
xrb vdd nb vss rhigh w=0.5u l=22u b=0
xmbd nb nb vss vss sg13_lv_nmos w=2u l=1u
xmtail tail nb vss vss sg13_lv_nmos w=2u l=1u

* error amplifier, a symmetric OTA
* A sense node below the reference means too little replica current, so d1 takes more of
* the tail current.
* weak-inversion pair, for the most transconductance from the tail current
xma d1 ref tail vss sg13_lv_nmos w=4u l=0.5u
xmb d2 sense tail vss sg13_lv_nmos w=4u l=0.5u
* mirrors at L = 4 um, because their copies sit at other drain voltages than their inputs
* and a shorter length splits the two wells' bias by channel-length modulation
* 16 um wide, so that each diode drops well under 0.8 V at ss and 100 C. At 4 um the drains of the
* pair sat 30 to 40 mV above the tail there, the pair worked in triode, the amplifier could not
* steer its tail and the well loop kept only 3.2 dB of gain.
xmpa d1 d1 vdd vdd sg13_lv_pmos w=16u l=4u
xmpb d2 d2 vdd vdd sg13_lv_pmos w=16u l=4u
xmpam m1 d1 vdd vdd sg13_lv_pmos w=16u l=4u
xmpbm m2 d2 vdd vdd sg13_lv_pmos w=16u l=4u
xmnm1 m1 m1 vss vss sg13_lv_nmos w=2u l=4u
xmnm2 m2 m2 vss vss sg13_lv_nmos w=2u l=4u

* rectified drive for each well
* The difference of the two halves' currents is taken at a diode-loaded node, and only its
* positive part is mirrored onto the well. The well drivers are then plain current sources
* that stay in saturation at zero forward bias, which keeps the loop gain near typical.
xmpup up d1 vdd vdd sg13_lv_pmos w=16u l=4u
xmnup up m2 vss vss sg13_lv_nmos w=2u l=4u
xmdup up up vss vss sg13_lv_nmos w=2u l=4u
xmnp vbp up vss vss sg13_lv_nmos w=2u l=4u
xmndown down m1 vss vss sg13_lv_nmos w=2u l=4u
xmpdown down d2 vdd vdd sg13_lv_pmos w=16u l=4u
xmddown down down vdd vdd sg13_lv_pmos w=4u l=4u
xmpn vbn down vdd vdd sg13_lv_pmos w=4u l=4u

* rest drive, pulling each well to its rail once the amplifier steers the other way
* Without it a well that the amplifier releases rests only on its 150 kohm load, and at 100 C
* the base current of the vertical PNPs, about 0.9 uA out of vbp, holds the n-well 0.1 V or more
* forward of vdd.
* The copy of the forward half is 1.25 times the copy of the other half, so the rest drive stays
* off near balance, where mirror offsets would otherwise turn it on and split the two wells.
* The output devices are four times their diodes. At the rail they sit in triode and carry only
* the well's leakage.
xmprest restp d1 vdd vdd sg13_lv_pmos w=10u l=4u
xmnrest restp m2 vss vss sg13_lv_nmos w=1u l=4u
xmdrest restp restp vdd vdd sg13_lv_pmos w=2u l=4u
xmpp vbp restp vdd vdd sg13_lv_pmos w=8u l=4u
xmnrestn restn m1 vss vss sg13_lv_nmos w=1.25u l=4u
xmprestn restn d2 vdd vdd sg13_lv_pmos w=8u l=4u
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
* p-well to its buried layer and ring: 2.05 pF at slow_bcs_cold and 1.68 pF at fast_cold for the
* twelve isolbox devices at the loop's bias, against 43.8 to 53.5 pF here over the MIM corners.
xcn vbn vss cap_cmim w=180u l=180u
* n-well to substrate: 0.62 pF at slow_cold for an estimated 5600 um2 of chain n-well and this
* block's own, against 15 to 18 pF. No simulated netlist carries this junction.
xcp vbp vdd cap_cmim w=104u l=104u

* p-well of the replica, its copy and the limit junction, ring and buried layer at vdd
xiso vbn vdd vss isolbox l=26u w=16u

* replica of the tuned resistor
* Three segments in series, each a first-stage feedback resistor with its full shunt across the
* x end, body on vbn as in the chain, so that R_eff follows vtune as the chain's does. Four PMOS
* units of the replica current flow in it from ra to rb, each its own instance, because a single
* copy unit spread vtune by about 80 mV at 1 sigma at typical.
xmtp1 ra vm vdd vbp sg13_lv_pmos w=1.25u l=0.13u
xmtp2 ra vm vdd vbp sg13_lv_pmos w=1.25u l=0.13u
xmtp3 ra vm vdd vbp sg13_lv_pmos w=1.25u l=0.13u
xmtp4 ra vm vdd vbp sg13_lv_pmos w=1.25u l=0.13u
xrt1 ra rf1 vss rsil w=0.5u l=11u b=0
xrth1 rf1 r1 vss rppd w=0.5u l=1.32u b=0
xmts1 r1 vtune rf1 vbn sg13_lv_nmos w=30u l=0.13u ng=15
xrt2 r1 rf2 vss rsil w=0.5u l=11u b=0
xrth2 rf2 r2 vss rppd w=0.5u l=1.32u b=0
xmts2 r2 vtune rf2 vbn sg13_lv_nmos w=30u l=0.13u ng=15
xrt3 r2 rf3 vss rsil w=0.5u l=11u b=0
xrth3 rf3 rb vss rppd w=0.5u l=1.32u b=0
xmts3 rb vtune rf3 vbn sg13_lv_nmos w=30u l=0.13u ng=15

* hold rb at the inverter threshold
* Eight NMOS units carry the replica resistor's and the reference's current, about one unit's
* current each, so that rb sits at the replica's own threshold as x does in the chain.
xmtd1 rb rb vss vbn sg13_lv_nmos w=0.5u l=0.13u
xmtd2 rb rb vss vbn sg13_lv_nmos w=0.5u l=0.13u
xmtd3 rb rb vss vbn sg13_lv_nmos w=0.5u l=0.13u
xmtd4 rb rb vss vbn sg13_lv_nmos w=0.5u l=0.13u
xmtd5 rb rb vss vbn sg13_lv_nmos w=0.5u l=0.13u
xmtd6 rb rb vss vbn sg13_lv_nmos w=0.5u l=0.13u
xmtd7 rb rb vss vbn sg13_lv_nmos w=0.5u l=0.13u
xmtd8 rb rb vss vbn sg13_lv_nmos w=0.5u l=0.13u

* target current of the shunt reference, the reference drop over rhigh
* A small OTA holds va at ref with a PMOS source, so the current is V_SG over rhigh at every
* corner, whether or not the wells are at a limit. In rppd at tr it gives a drop that falls with
* the resistor corner (rhigh spreads 25 %, rppd 10 %), so that the high-R slow corners ask for
* more shunt and the low-R ones for none.
xmvt vt nb vss vss sg13_lv_nmos w=0.5u l=1u
xmvx vo va vt vss sg13_lv_nmos w=2u l=1u
xmvy vg ref vt vss sg13_lv_nmos w=2u l=1u
xmvxd vo vo vdd vdd sg13_lv_pmos w=2u l=2u
xmvym vg vo vdd vdd sg13_lv_pmos w=2u l=2u
xmvs va vg vdd vdd sg13_lv_pmos w=2u l=1u
xrv va vss vss rhigh w=0.5u l=57.4u b=0
* compensation of the local loop at vg
xcv vg vdd cap_cmim w=8u l=8u

* shunt reference above rb
* Four unit copies of the replica current in one unshunted segment hold R_eff at a fixed ratio
* of the resistors where the wells hold g_m. Twice the target current in rppd adds a part that
* falls against the replica current where the inverters are strong and rises where the wells
* stop at their limit.
xmtc1 tc vm vdd vbp sg13_lv_pmos w=1.25u l=0.13u
xmtc2 tc vm vdd vbp sg13_lv_pmos w=1.25u l=0.13u
xmtc3 tc vm vdd vbp sg13_lv_pmos w=1.25u l=0.13u
xmtc4 tc vm vdd vbp sg13_lv_pmos w=1.25u l=0.13u
xrc1 tc cf1 vss rsil w=0.5u l=11u b=0
xrch1 cf1 rb vss rppd w=0.5u l=1.32u b=0
xmtv tr vg vdd vdd sg13_lv_pmos w=4u l=1u
* pull towards the shunts' on side while the wells are driven forward
* A fifth of the n-well's forward drive lowers tr where the wells sit at their limit, so that
* the high-R slow corners regulate with the shunts on. An eighth left slow_hot short of the gain
* to regulate, resting partly on. The drive is largest at the low-R slow crossings, and a quarter
* left slow_bcs_cold only 10 mV from its turn-on, where vtune took 22.6 us to settle. Near
* balance it carries only the well's leakage.
xmpull tr up vss vss sg13_lv_nmos w=0.4u l=4u
* 21 um puts typical near 1.12 V, where the spread over mismatch stays inside its window
xrtd tr tc vss rppd w=0.5u l=21u b=0

* shunt error amplifier, a symmetric OTA into u
* ra above tr means too much resistance, so u falls, the level stage pulls less current from
* vtune, and the shunts turn on. The mirrored output swings u to either rail, so that the level
* stage can be cut off. 8 um by 1 um inputs keep the offset near 2 mV against about 80 mV across
* the replica.
xmt2 t2 nb vss vss sg13_lv_nmos w=1u l=3u
xmea e1 ra t2 vss sg13_lv_nmos w=8u l=1u
xmeb e2 tr t2 vss sg13_lv_nmos w=8u l=1u
xme1d e1 e1 vdd vdd sg13_lv_pmos w=4u l=2u
xme2d e2 e2 vdd vdd sg13_lv_pmos w=4u l=2u
xme2m u e2 vdd vdd sg13_lv_pmos w=4u l=2u
xme1m f1 e1 vdd vdd sg13_lv_pmos w=4u l=2u
xmefd f1 f1 vss vss sg13_lv_nmos w=2u l=2u
xmef u f1 vss vss sg13_lv_nmos w=2u l=2u
* dominant pole of the shunt loop, returned to vss so that u holds the level stage's current
* against supply ripple
xcu u vss cap_cmim w=73u l=73u

* level stage from u to vtune
* A partly-on shunt needs vtune within about 0.1 V of vdd, where a transistor load has no
* gain left. vtune therefore hangs from vdd on 120 kohm, and a degenerated NMOS sink sets how far
* below vdd it sits. With u and the sink current steady, vtune follows vdd above the loop's
* bandwidth. 120 kohm of degeneration holds the stage's gain near 1, which lets the amplifier
* run 3 uA and still put the dominant pole at u.
xmlev vtune u sd vss sg13_lv_nmos w=2u l=1u
xrlev vdd vtune vss rhigh w=0.5u l=37u b=0
xrsd sd sl vss rhigh w=0.5u l=37u b=0
* sink limit, about 4 uA at typical, so that where the target can't be reached vtune rests 0.3 V
* or more below vdd with every shunt off. A shunt resting just on changes its conductance with
* the signal at x and compressed the eye at the slow, low-R, hot crossing (note on the shunt rest).
xmlim sl nb vss vss sg13_lv_nmos w=0.85u l=1u

* vtune bypass to vdd, the level stage's pole near 1.2 MHz
xct vtune vdd cap_cmim w=26u l=26u

* power-up clamp
* The bypass and the level stage's resistor pull vtune up with the supply ramp, which would
* start every shunt fully on. por follows the ramp through its MIM and is discharged by a small
* copy of the tail bias, so the clamp holds vtune at vss until about 1 us after the ramp.
xcpor por vdd cap_cmim w=20u l=20u
xmporn por nb vss vss sg13_lv_nmos w=0.5u l=8u
xmclamp vtune por vss vss sg13_lv_nmos w=1u l=0.13u
* tie u to the tail bias while por is high
* nb lets the level stage pass its full limit, so vtune leaves the clamp at its off level and
* the shunts come on from the off side. A precharge to vdd left u slewing for over 20 us.
xmpre u por nb vss sg13_lv_nmos w=1u l=0.13u
.ends body_bias
