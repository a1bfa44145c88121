AVCF TIA pair with dark replica
.subckt tia_pair pd vcan tiap tian vbp vbn vdd vss

* signal and replica halves
xsig pd tiap vbp vbn vdd vss tia_pair_half
xref ref tian vbp vbn vdd vss tia_pair_half

* mean-current source
* R_C holds G_C near 0.26 mS and the source noise near 2.4 pA/rtHz. W = 8 um still reaches
* 160 uA at vcan = 0.1 V at typical while adding only about 4 fF to pd. The body sits on the
* source because a body at vdd would add the R_C drop to the threshold.
xmcan pd vcan cs cs sg13_lv_pmos w=8u l=0.13u ng=4
xrc vdd cs vss rppd w=0.5u l=4.59u b=0

* replica input load
xmdum ref vdd cd cd sg13_lv_pmos w=8u l=0.13u ng=4
xrcd vdd cd vss rppd w=0.5u l=4.59u b=0

* stand-in for the photodiode and bump (40 fF) and the pd wire (4 fF)
xcref ref vss cap_cmim w=5.1u l=5.1u
.ends tia_pair

.subckt tia_pair_half in out vbp vbn vdd vss

* feedback pair
* 130 uA with a 60 mV drop on each 462 ohm resistor. The short length and P/N = 2.75 keep
* the balance voltage of this pair within 10 mV of the inverter threshold at every corner, so
* the input node stays at the G_m2 threshold.
xmn1 in out sn vbn sg13_lv_nmos w=10.3u l=0.13u ng=5
xmp1 in out sp vbp sg13_lv_pmos w=28.3u l=0.13u ng=14
xrsn sn vss vss rppd w=1u l=1.52u b=0
xrsp vdd sp vss rppd w=1u l=1.52u b=0

* input inverter G_m2
* G_m2 sets A_v, with G_m3 R_FB near 1.7 at typical. The 10 um width lets R_FB stay low
* at the same forward gain, which keeps its noise down.
xmn2 x in vss vbn sg13_lv_nmos w=10u l=0.13u ng=5
xmp2 x in vdd vbp sg13_lv_pmos w=25u l=0.13u ng=12

* output inverter G_m3 and R_FB
* R_FB is silicided poly because its resistance falls about 20 % from typical to fast_cold
* (rppd falls 8 %). That offsets the g_m rise of G_m2 and G_m3, so the AVCF crossover moves
* less and keeps 45 deg at fast_cold with about 3.3 GHz at typical. Its rise at slow_hot
* keeps G_m3 R_FB above 1 there. 235 ohm, about 33 squares.
xmn3 out x vss vbn sg13_lv_nmos w=30u l=0.13u ng=15
xmp3 out x vdd vbp sg13_lv_pmos w=75u l=0.13u ng=38
xrfb out x vss rsil w=1u l=32.9u b=0

.ends tia_pair_half
