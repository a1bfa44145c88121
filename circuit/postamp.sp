Cherry-Hooper post-amplifier
.subckt postamp inp inn outp outn vbp vbn vdd vss

* signal side
xp1 inp p1 vbp vbn vdd vss postamp_ch1
xp2 p1 p2 vbp vbn vdd vss postamp_ch2
xp3 p2 outp vbp vbn vdd vss postamp_ch3

* replica side, separate instances for mismatch
xn1 inn n1 vbp vbn vdd vss postamp_ch1
xn2 n1 n2 vbp vbn vdd vss postamp_ch2
xn3 n2 outn vbp vbn vdd vss postamp_ch3
.ends postamp

* First stage, whose input noise adds to the TIA's
.subckt postamp_ch1 in out vbp vbn vdd vss
* transconductor, 12 fingers of 1 um
xmn1 x in vss vbn sg13_lv_nmos w=12u l=0.13u ng=12
xmp1 x in vdd vbp sg13_lv_pmos w=30u l=0.13u ng=12
* feedback inverter, equal size so both nodes settle at one threshold
xmn2 out x vss vbn sg13_lv_nmos w=12u l=0.13u ng=12
xmp2 out x vdd vbp sg13_lv_pmos w=30u l=0.13u ng=12
* 840 ohm sets about 2.7x of gain with no peaking
xrf out x vss rppd w=1u l=3u b=0
.ends postamp_ch1

.subckt postamp_ch2 in out vbp vbn vdd vss
xmn1 x in vss vbn sg13_lv_nmos w=10u l=0.13u ng=10
xmp1 x in vdd vbp sg13_lv_pmos w=25u l=0.13u ng=10
xmn2 out x vss vbn sg13_lv_nmos w=13u l=0.13u ng=13
xmp2 out x vdd vbp sg13_lv_pmos w=32.5u l=0.13u ng=13
* 890 ohm, gain taken here because it lowers the noise figure
xrf out x vss rppd w=1u l=3.2u b=0
.ends postamp_ch2

* Last stage drives the buffer's low input impedance, so its feedback
* inverter is wide and its gain low.
.subckt postamp_ch3 in out vbp vbn vdd vss
xmn1 x in vss vbn sg13_lv_nmos w=5u l=0.13u ng=5
xmp1 x in vdd vbp sg13_lv_pmos w=12.5u l=0.13u ng=5
xmn2 out x vss vbn sg13_lv_nmos w=20u l=0.13u ng=20
xmp2 out x vdd vbp sg13_lv_pmos w=50u l=0.13u ng=20
* 330 ohm
xrf out x vss rppd w=1u l=1u b=0
.ends postamp_ch3
