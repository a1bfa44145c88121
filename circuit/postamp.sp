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

* tuned R_F, 166 ohm of silicided poly at out and 810 ohm of p+ poly at x
* 1.17 times the fixed resistor it replaces. The p+ poly moves little with the resistor
* corner, and the shunt takes out what the corner adds.
xrf out xf vss rsil w=0.5u l=11u b=0
xrfh xf x vss rppd w=0.5u l=1.32u b=0

* triode shunt across the x segment, body on the p-well as in the TIA
* The post-amplifier carries most of the tuning, because the TIA's Z_T1 is set by its
* feedback pair. CH1 and CH2 use 20 um, not the 30 um of CH3, because the shunt's drain
* and the coupling between its x and xf fingers load x, whose pole sets these two stages'
* bandwidth at the slow corners. The fast crossings with high R then rise to about 79 dBohm.
xmsh x vtune xf vbn sg13_lv_nmos w=20u l=0.13u ng=10
.ends postamp_ch1

.subckt postamp_ch2 in out vtune vbp vbn vdd vss
xmn1 x in vss vbn sg13_lv_nmos w=10u l=0.13u ng=10
xmp1 x in vdd vbp sg13_lv_pmos w=25u l=0.13u ng=10
xmn2 out x vss vbn sg13_lv_nmos w=13u l=0.13u ng=13
xmp2 out x vdd vbp sg13_lv_pmos w=32.5u l=0.13u ng=13

* tuned R_F, 177 ohm and 861 ohm, shunt of 20 um as in the first stage
* Keep the transconductor at 10 um. A narrower one, or a lower R_F, raised the ripple
* referred to the input at the bit levels from 9 to 17 uA at typical.
xrf out xf vss rsil w=0.5u l=11.8u b=0
xrfh xf x vss rppd w=0.5u l=1.42u b=0
xmsh x vtune xf vbn sg13_lv_nmos w=20u l=0.13u ng=10
.ends postamp_ch2

* Last stage drives the buffer's low input impedance, so its feedback
* inverter is wide and its gain low. 18 um, not 20 um, saves power during a bit pattern, and
* this stage's own bandwidth stays above 7 GHz at slow_hot.
.subckt postamp_ch3 in out vtune vbp vbn vdd vss
xmn1 x in vss vbn sg13_lv_nmos w=5u l=0.13u ng=5
xmp1 x in vdd vbp sg13_lv_pmos w=12.5u l=0.13u ng=5
xmn2 out x vss vbn sg13_lv_nmos w=18u l=0.13u ng=18
xmp2 out x vdd vbp sg13_lv_pmos w=45u l=0.13u ng=18

* tuned R_F, 80 ohm and 286 ohm, shunt of 30 um
* This stage's bandwidth has room, so its shunt keeps the full width for the tuning range.
xrf out xf vss rsil w=1u l=10.3u b=0
xrfh xf x vss rppd w=1u l=0.84u b=0
xmsh x vtune xf vbn sg13_lv_nmos w=30u l=0.13u ng=15
.ends postamp_ch3
