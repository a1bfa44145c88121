Well and shunt bias
.subckt body_bias vtune vbp vbn vdd vss

* replica inverter in the chain's wells
* Separate unit instances, so that their threshold errors average (one unit: 15 mV at 1 sigma).
xmrn1 vm vm vss vbn sg13_lv_nmos w=0.5u l=0.13u
xmrp1 vm vm vdd vbp sg13_lv_pmos w=1.25u l=0.13u
xmrn2 vm vm vss vbn sg13_lv_nmos w=0.5u l=0.13u
xmrp2 vm vm vdd vbp sg13_lv_pmos w=1.25u l=0.13u
xmrn3 vm vm vss vbn sg13_lv_nmos w=0.5u l=0.13u
xmrp3 vm vm vdd vbp sg13_lv_pmos w=1.25u l=0.13u
xmrn4 vm vm vss vbn sg13_lv_nmos w=0.5u l=0.13u
xmrp4 vm vm vdd vbp sg13_lv_pmos w=1.25u l=0.13u

* replica current into the sense resistor
* PMOS units, because they match about three times better than NMOS units of this size. rppd, as
* in the post-amplifier's feedback, so that a high-R corner asks for less current.
xmcp1 sense vm vdd vbp sg13_lv_pmos w=1.25u l=0.13u
xmcp2 sense vm vdd vbp sg13_lv_pmos w=1.25u l=0.13u
xmcp3 sense vm vdd vbp sg13_lv_pmos w=1.25u l=0.13u
* 18 kohm, typical near 0.02 V forward
xrs sense vss vss rppd w=1.5u l=104u b=0

* reference one PMOS source-gate drop above vss
xmref vss vss ref ref sg13_lv_pmos w=1u l=1u
xrref vdd ref vss rhigh w=0.5u l=46u b=0

* tail bias, about 10 uA
xrb vdd nb vss rhigh w=0.5u l=22u b=0
xmbd nb nb vss vss sg13_lv_nmos w=2u l=1u
xmtail tail nb vss vss sg13_lv_nmos w=2u l=1u

* well error amplifier
xma d1 ref tail vss sg13_lv_nmos w=4u l=0.5u
xmb d2 sense tail vss sg13_lv_nmos w=4u l=0.5u
* mirror loads
* L = 4 um, because a shorter length splits the two wells' bias by channel-length modulation.
* 16 um wide, so that each diode drops well under 0.8 V at ss and 100 C. At 4 um the input pair
* sat in triode there and the well loop kept only 3.2 dB of gain.
xmpa d1 d1 vdd vdd sg13_lv_pmos w=16u l=4u
xmpb d2 d2 vdd vdd sg13_lv_pmos w=16u l=4u
xmpam m1 d1 vdd vdd sg13_lv_pmos w=16u l=4u
xmpbm m2 d2 vdd vdd sg13_lv_pmos w=16u l=4u
xmnm1 m1 m1 vss vss sg13_lv_nmos w=2u l=4u
xmnm2 m2 m2 vss vss sg13_lv_nmos w=2u l=4u

* rectified drive for each well
* Only the positive part of the two halves' difference reaches a well, so each driver is a plain
* current source that stays in saturation at zero forward bias.
xmpup up d1 vdd vdd sg13_lv_pmos w=16u l=4u
xmnup up m2 vss vss sg13_lv_nmos w=2u l=4u
xmdup up up vss vss sg13_lv_nmos w=2u l=4u
xmnp vbp up vss vss sg13_lv_nmos w=2u l=4u
xmndown down m1 vss vss sg13_lv_nmos w=2u l=4u
xmpdown down d2 vdd vdd sg13_lv_pmos w=16u l=4u
xmddown down down vdd vdd sg13_lv_pmos w=4u l=4u
xmpn vbn down vdd vdd sg13_lv_pmos w=4u l=4u

* rest drive to each well's rail
* Without it, at 100 C the vertical PNPs draw about 0.9 uA out of vbp, which holds the released
* n-well 0.1 V or more forward. The forward half's copy is 1.25 times the other's, so the rest
* drive stays off near balance, where mirror offsets would otherwise split the two wells.
xmprest restp d1 vdd vdd sg13_lv_pmos w=10u l=4u
xmnrest restp m2 vss vss sg13_lv_nmos w=1u l=4u
xmdrest restp restp vdd vdd sg13_lv_pmos w=2u l=4u
xmpp vbp restp vdd vdd sg13_lv_pmos w=8u l=4u
xmnrestn restn m1 vss vss sg13_lv_nmos w=1.25u l=4u
xmprestn restn d2 vdd vdd sg13_lv_pmos w=8u l=4u
xmdrestn restn restn vss vss sg13_lv_nmos w=1u l=4u
xmnn vbn restn vss vss sg13_lv_nmos w=4u l=4u

* well loads
xrn vbn vss vss rhigh w=0.5u l=47u b=0
xrp vdd vbp vss rhigh w=0.5u l=47u b=0

* forward-bias limit
* The drive's excess current ends in a junction of the chain's own kind, so the bias stops near
* 0.68 V at 0 C and 0.45 V at 100 C.
xmln vss vss vss vbn sg13_lv_nmos w=400u l=0.13u ng=40
xmlp vdd vdd vdd vbp sg13_lv_pmos w=400u l=0.13u ng=40

* vertical PNP of the n-well limit junction
xpnp vss vbp vdd pnpMPA a=240p p=1.6m ac=400p pc=100u

* well bypasses
* Each is at least 20 times its well's junction to the other rail (p-wells 1.68 to 2.05 pF, n-wells
* 0.62 pF at slow_cold), so the bodies carry under 5 % of the supply ripple.
xcn vbn vss cap_cmim w=180u l=180u
xcp vbp vdd cap_cmim w=104u l=104u

* p-well of the replica and the limit junction
xiso vbn vdd vss isolbox l=26u w=16u

* replica of the tuned resistor
* Three first-stage feedback resistors with their shunts, fed by separate copy units, because a
* single copy spread vtune by about 80 mV at 1 sigma.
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

* hold rb at the replica's threshold
xmtd1 rb rb vss vbn sg13_lv_nmos w=0.5u l=0.13u
xmtd2 rb rb vss vbn sg13_lv_nmos w=0.5u l=0.13u
xmtd3 rb rb vss vbn sg13_lv_nmos w=0.5u l=0.13u
xmtd4 rb rb vss vbn sg13_lv_nmos w=0.5u l=0.13u
xmtd5 rb rb vss vbn sg13_lv_nmos w=0.5u l=0.13u
xmtd6 rb rb vss vbn sg13_lv_nmos w=0.5u l=0.13u
xmtd7 rb rb vss vbn sg13_lv_nmos w=0.5u l=0.13u
xmtd8 rb rb vss vbn sg13_lv_nmos w=0.5u l=0.13u

* shunt target current, the reference drop over rhigh
* rhigh spreads 25 % and rppd 10 %, so the drop that this current makes in rppd at tr falls at the
* high-R corners, which then ask for shunt, and rises at the low-R ones, which ask for none.
xmvt vt nb vss vss sg13_lv_nmos w=0.5u l=1u
xmvx vo va vt vss sg13_lv_nmos w=2u l=1u
xmvy vg ref vt vss sg13_lv_nmos w=2u l=1u
xmvxd vo vo vdd vdd sg13_lv_pmos w=2u l=2u
xmvym vg vo vdd vdd sg13_lv_pmos w=2u l=2u
xmvs va vg vdd vdd sg13_lv_pmos w=2u l=1u
xrv va vss vss rhigh w=0.5u l=57.4u b=0
* compensate the local loop
* Miller capacitor across xmvs, with rhigh near 1/g_m of xmvs in series, so that its zero stays in
* the left half-plane over the resistor corner. A capacitor to vdd followed the supply ramp, held
* the target current off for up to 1.5 us after it and slowed the bias start-up.
* 0.43 pF, crossover near 7 MHz, below the mirror pole at vo
xcv vg vz cap_cmim w=17u l=17u
* 40 kohm
xrz vz va vss rhigh w=0.5u l=12.3u b=0

* estimated wire loads of the local loop
xwva va vss cparasitic c=5f
xwvo vo vss cparasitic c=5f
xwvg vg vss cparasitic c=5f

* shunt reference above rb
xmtc1 tc vm vdd vbp sg13_lv_pmos w=1.25u l=0.13u
xmtc2 tc vm vdd vbp sg13_lv_pmos w=1.25u l=0.13u
xmtc3 tc vm vdd vbp sg13_lv_pmos w=1.25u l=0.13u
xmtc4 tc vm vdd vbp sg13_lv_pmos w=1.25u l=0.13u
xrc1 tc cf1 vss rsil w=0.5u l=11u b=0
xrch1 cf1 rb vss rppd w=0.5u l=1.32u b=0
xmtv tr vg vdd vdd sg13_lv_pmos w=4u l=1u
* pull towards the shunts' on side while the wells are driven forward
* A quarter of the n-well drive, so that slow_hot regulates with its shunts on. A fifth left
* slow_hot resting partly on once the p-well push below was in place.
xmpull tr up vss vss sg13_lv_nmos w=0.5u l=4u

* push towards the shunts' off side while the p-well sits far forward
* Thick-oxide NMOS on vbn, so that it conducts at the cold junction limit (0.68 V) and hardly at
* the hot one (0.44 V). Without it rhigh's -2300 ppm/K set the target lowest at slow_cold, which
* trimmed hardest there and raised its supply ripple. 64 um sets how soon slow_cold leaves its
* trim after the ramp, 32 um took 24.3 us.
xmpg pg vbn vss vss sg13_hv_nmos w=64u l=1u
xmpgd pg pg vdd vdd sg13_lv_pmos w=2u l=2u
xmpgm tr pg vdd vdd sg13_lv_pmos w=2u l=2u
* typical near 1.12 V
xrtd tr tc vss rppd w=0.5u l=21u b=0

* shunt error amplifier
* ra above tr lowers u, so the level stage sinks less and the shunts turn on.
xmt2 t2 nb vss vss sg13_lv_nmos w=1u l=3u
xmea e1 ra t2 vss sg13_lv_nmos w=8u l=1u
xmeb e2 tr t2 vss sg13_lv_nmos w=8u l=1u
xme1d e1 e1 vdd vdd sg13_lv_pmos w=4u l=2u
xme2d e2 e2 vdd vdd sg13_lv_pmos w=4u l=2u
xme2m u e2 vdd vdd sg13_lv_pmos w=4u l=2u
xme1m f1 e1 vdd vdd sg13_lv_pmos w=4u l=2u
xmefd f1 f1 vss vss sg13_lv_nmos w=2u l=2u
xmef u f1 vss vss sg13_lv_nmos w=2u l=2u
* dominant pole of the shunt loop
* Returned to vss, so that u holds the level stage's current against supply ripple.
xcu u vss cap_cmim w=73u l=73u

* level stage from u to vtune
* A shunt conducts only within about 0.1 V of vdd, where a transistor load has no gain left, so
* vtune hangs from vdd on a resistor and follows vdd above the loop's bandwidth.
xmlev vtune u sd vss sg13_lv_nmos w=2u l=1u
xrlev vdd vtune vss rhigh w=0.5u l=37u b=0
xrsd sd sl vss rhigh w=0.5u l=37u b=0
* sink limit, about 4 uA
* Where the target can't be reached, vtune rests 0.3 V or more below vdd with every shunt off. A
* shunt resting just on changes its conductance with the signal at x and compresses the eye.
xmlim sl nb vss vss sg13_lv_nmos w=0.85u l=1u

* vtune bypass to vdd
xct vtune vdd cap_cmim w=26u l=26u

* power-up clamp
* The bypass would start every shunt fully on with the supply ramp, where the TIA can latch, so
* vtune is held at vss until about 1 us after the ramp.
xcpor por vdd cap_cmim w=20u l=20u
xmporn por nb vss vss sg13_lv_nmos w=0.5u l=8u
xmclamp vtune por vss vss sg13_lv_nmos w=1u l=0.13u
* tie u to the tail bias while por is high
* vtune then leaves the clamp at its off level. A precharge to vdd left u slewing for over 20 us.
xmpre u por nb vss sg13_lv_nmos w=1u l=0.13u
.ends body_bias
