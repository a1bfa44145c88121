Cherry-Hooper post-amplifier
.subckt postamp inp inn outp outn vtune vbp vbn vdd vss

* signal side
xp1 inp p1 vtune vbp vbn vdd vss postamp_ch1
xp2 p1 p2 vtune vbp vbn vdd vss postamp_ch2
xp3 p2 outp vtune vbp vbn vdd vss postamp_ch3

* replica side, separate instances for mismatch
xn1 inn n1 vtune vbp vbn vdd vss postamp_ch1
xn2 n1 n2 vtune vbp vbn vdd vss postamp_ch2
xn3 n2 outn vtune vbp vbn vdd vss postamp_ch3
* vtune bypass, as large as the corner above the first stage's shunt holds
xcvt vtune vdd cap_cmim w=5u l=5.8u
.ends postamp

* First stage, whose input noise adds to the TIA's
.subckt postamp_ch1 in out vtune vbp vbn vdd vss
* transconductor, 7 fingers of 1 um
* Narrower than the feedback inverter to lighten the TIA output node, which sets the
* AVCF margin at fast_cold.
xmn1 x in vss vbn sg13_lv_nmos w=7u l=0.13u ng=7
xmp1 x in vdd vbp sg13_lv_pmos w=17.5u l=0.13u ng=7
* feedback inverter
xmn2 out x vss vbn sg13_lv_nmos w=12u l=0.13u ng=12
xmp2 out x vdd vbp sg13_lv_pmos w=30u l=0.13u ng=12
* R_F, 420 ohm of silicided poly and 420 ohm of high-resistance poly
* The pair rises 22 % at slow_hot and 18 % at slow_cold, against 11 % and 9 % for rppd,
* so G_m2 R_F stays near 4.8 at both slow corners.
xrf out xf vss rsil w=0.5u l=29.5u b=0
xrfh xf x vss rhigh w=2.22u l=0.96u b=0
xmsh x vtune xf vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends postamp_ch1

.subckt postamp_ch2 in out vtune vbp vbn vdd vss
xmn1 x in vss vbn sg13_lv_nmos w=10u l=0.13u ng=10
xmp1 x in vdd vbp sg13_lv_pmos w=25u l=0.13u ng=10
xmn2 out x vss vbn sg13_lv_nmos w=13u l=0.13u ng=13
xmp2 out x vdd vbp sg13_lv_pmos w=32.5u l=0.13u ng=13
* R_F, 445 ohm and 445 ohm as in the first stage
* Keep the transconductor at 10 um. A narrower one, or a lower R_F, raised the ripple
* referred to the input at the bit levels from 9 to 17 uA at typical.
xrf out xf vss rsil w=0.5u l=31.3u b=0
xrfh xf x vss rhigh w=2.09u l=0.96u b=0
xmsh x vtune xf vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends postamp_ch2

* Last stage drives the buffer's low input impedance, so its feedback
* inverter is wide and its gain low.
.subckt postamp_ch3 in out vtune vbp vbn vdd vss
xmn1 x in vss vbn sg13_lv_nmos w=5u l=0.13u ng=5
xmp1 x in vdd vbp sg13_lv_pmos w=12.5u l=0.13u ng=5
xmn2 out x vss vbn sg13_lv_nmos w=20u l=0.13u ng=20
xmp2 out x vdd vbp sg13_lv_pmos w=50u l=0.13u ng=20
* R_F, 155 ohm and 165 ohm, with G_m2 R_F of 3.1 at both slow corners
xrf out xf vss rsil w=1u l=21.3u b=0
xrfh xf x vss rhigh w=5.69u l=0.96u b=0
xmsh x vtune xf vss sg13_lv_nmos w=4u l=0.13u ng=2
.ends postamp_ch3
