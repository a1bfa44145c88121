AVCF TIA pair with dark replica
.subckt tia_pair pd vcan tiap tian vtune vbp vbn vdd vss

* signal and replica halves
xsig pd tiap vtune vbp vbn vdd vss tia_pair_half
xref ref tian vtune vbp vbn vdd vss tia_pair_half

* mean-current source
* R_C of 1.25 kohm lets MCAN give 140 uA with vcan at 0.2 V at slow_hot and 0.16 V at
* slow_cold. W = 8 um adds only about 4 fF to pd. The body sits on the source because a
* body at vdd would add the R_C drop to the threshold.
xmcan pd vcan cs cs sg13_lv_pmos w=8u l=0.13u ng=4
xrc vdd cs vss rppd w=1u l=4.59u b=0

* replica input load
xmdum ref vdd cd cd sg13_lv_pmos w=8u l=0.13u ng=4
xrcd vdd cd vss rppd w=1u l=4.59u b=0

* stand-in for the photodiode and bump (40 fF)
xcref ref vss cap_cmim w=5.1u l=5.1u
* vtune bypass, as large as the free corner above R_C holds
xcvt vtune vdd cap_cmim w=4u l=10u
.ends tia_pair

.subckt tia_pair_half in out vtune vbp vbn vdd vss

* feedback pair
* About 77 uA on 690 ohm resistors gives Z_T1 near 910 ohm, and the heavier degeneration
* lowers the noise of the pair and its resistors. The short length and P/N = 2.75 keep the
* balance voltage of this pair near the inverter threshold at every corner, so the input
* node stays at the G_m2 threshold.
xmn1 in out sn vbn sg13_lv_nmos w=5u l=0.13u ng=2
xmp1 in out sp vbp sg13_lv_pmos w=13.75u l=0.13u ng=7
xrsn sn vss vss rppd w=1u l=2.4u b=0
xrsp vdd sp vss rppd w=1u l=2.4u b=0
* bypass each degeneration resistor with about 28 fF
* The zero it adds in the pair's transconductance gives the AVCF loop phase lead near its
* crossover, which R_FB spends on slow-corner bandwidth. 40 fF lowered the margin at the
* fast, hot crossing (ff, 1.32 V, 100 C) below 45 deg once the cell was extracted.
xcsn sn vss cap_cmim w=4.2u l=4.2u
xcsp sp vdd cap_cmim w=4.2u l=4.2u

* input inverter G_m2
* G_m2 sets A_v. The 12 um width keeps its noise, and that of R_FB referred through it, low.
xmn2 x in vss vbn sg13_lv_nmos w=12u l=0.13u ng=6
xmp2 x in vdd vbp sg13_lv_pmos w=30u l=0.13u ng=6

* output inverter G_m3
xmn3 out x vss vbn sg13_lv_nmos w=30u l=0.13u ng=15
xmp3 out x vdd vbp sg13_lv_pmos w=75u l=0.13u ng=38

* tuned R_FB, 88 ohm of silicided poly at out and 342 ohm of p+ poly at x
* With the shunt off this is 430 ohm at typical. The p+ poly moves only about 10 % with the
* resistor corner, so the slow crossings with low R keep their gain with the shunt off, and
* the shunt does the rest. The x part is 1.06 um, not 0.96 um, because the higher A_v lifts
* the AVCF crossover where the shunt is off and the wells at their limit. That buys the slow,
* hot corners about 0.15 GHz and leaves 48.9 deg of AVCF margin at slow_cold.
xrfb out xf vss rsil w=1u l=11.4u b=0
xrfbh xf x vss rppd w=1u l=1.06u b=0

* triode shunt across the x segment, on as vtune rises
* 24 um keeps the AVCF margin above 50 deg at fast_cold from vtune = 1.22 V, where the
* post-amplifier's shunts still leave the supply ripple within its fast_cold figure.
* Its body is the chain's p-well, because with the body at vss and the source near 0.56 V
* the threshold is too high for the shunt to trim at 1.08 V. At the fast corners vbn is
* at vss anyway.
xmsh x vtune xf vbn sg13_lv_nmos w=24u l=0.13u ng=12
.ends tia_pair_half
