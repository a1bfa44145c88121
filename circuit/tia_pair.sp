AVCF TIA pair with dark replica
.subckt tia_pair pd vcan tiap tian vdd vss

* signal and replica halves
xsig pd tiap vdd vss tia_pair_half
xref ref tian vdd vss tia_pair_half

* mean-current source
* R_C holds G_C near 0.26 mS and the source noise near 2.4 pA/rtHz. W = 8 um still reaches
* 160 uA at vcan = 0.1 V at typical while adding only about 4 fF to pd. The body sits on the
* source because a body at vdd would add the R_C drop to the threshold.
xmcan pd vcan cs cs sg13_lv_pmos w=8u l=0.13u ng=4
xrc vdd cs vss rppd w=0.5u l=4.59u b=0
xwcs cs vss cparasitic c=1f

* replica input load
xmdum ref vdd cd cd sg13_lv_pmos w=8u l=0.13u ng=4
xrcd vdd cd vss rppd w=0.5u l=4.59u b=0
xwcd cd vss cparasitic c=1f

* stand-in for the photodiode and bump (40 fF) and the pd wire (4 fF)
xcref ref vss cap_cmim w=5.1u l=5.1u
xwref ref vss cparasitic c=4f
.ends tia_pair

.subckt tia_pair_half in out vdd vss

* feedback pair
* 130 uA with a 60 mV drop on each 462 ohm resistor. The short length and P/N = 2.75 keep
* the balance voltage of this pair within 10 mV of the inverter threshold at every corner, so
* the input node stays at the G_m2 threshold.
xmn1 in out sn vss sg13_lv_nmos w=10.3u l=0.13u ng=5
xmp1 in out sp vdd sg13_lv_pmos w=28.3u l=0.13u ng=14
xrsn sn vss vss rppd w=1u l=1.52u b=0
xrsp vdd sp vss rppd w=1u l=1.52u b=0

* input inverter G_m2
* small, because its gate loads the input node; about 100 uA
xmn2 x in vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xmp2 x in vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5

* output inverter G_m3 and R_FB
* A_v = G_m2 R_FB - G_m2/G_m3 changes sign when G_m3 R_FB falls to about 1, and the
* operating point then latches. G_m3 R_FB is near 2.2 at typical, so it stays above 1 at
* slow_hot while A_v stays low enough for 45 deg of AVCF margin at fast_cold.
xmn3 out x vss vss sg13_lv_nmos w=28u l=0.13u ng=14
xmp3 out x vdd vdd sg13_lv_pmos w=70u l=0.13u ng=35
xrfb out x vss rppd w=1u l=1.01u b=0

* wire loads
xwin in vss cparasitic c=2f
xwx x vss cparasitic c=2f
xwout out vss cparasitic c=2f
xwsn sn vss cparasitic c=1f
xwsp sp vss cparasitic c=1f
.ends tia_pair_half
