Average-current integrator
.subckt avg_loop senp senn vcan vdd vss

* low-pass each input
* 21.5 kohm with 40 fF and the pair's 0.2 pF of gate gives 27 MHz (25 MHz at slow_hot).
* The resistor also keeps that gate off the 60 fF output nodes.
xrfp senp fp vss rppd w=0.5u l=42u b=0
xrfn senn fn vss rppd w=0.5u l=42u b=0
xcfp fp vss cap_cmim w=5u l=5u
xcfn fn vss cap_cmim w=5u l=5u

* bias the tail from vdd, about 8 uA
* A resistor into a diode has no zero-current state, so no start-up circuit is needed.
* The 3 kohm tap sets the cascode gate 26 mV above nb.
xrb1 vdd nbc vss rppd w=0.5u l=47u b=3
xrb2 nbc nb vss rppd w=0.5u l=6u b=0
xmb nb nb vss vss sg13_lv_nmos w=4u l=2u ng=1
* tail at twice the bias current, 0.2 V of drain at slow_cold
xmt tail nb vss vss sg13_lv_nmos w=8u l=2u ng=2

* sense with a degenerated pair, 8 uA a side
* 4.1 kohm a side holds G_I within 1.25x of typical over the corners
xri1 tail s1 vss rppd w=1u l=16u b=0
xri2 tail s2 vss rppd w=1u l=16u b=0
* long channel for a low threshold at 0.55 to 0.7 V of input, 40 um2 for 0.9 mV of offset
xm1 d1 fp s1 vss sg13_lv_nmos w=10u l=4u ng=2
xm2 d2 fn s2 vss sg13_lv_nmos w=10u l=4u ng=2

* mirror 4:1 to the output
* diode loads drop at most 0.58 V (slow_cold), so the pair keeps 0.28 V
xp1 d1 d1 vdd vdd sg13_lv_pmos w=16u l=4u ng=4
xp2 d2 d2 vdd vdd sg13_lv_pmos w=16u l=4u ng=4
* quarter size, 2 uA, so G_I is a quarter of the pair's
xp3 n3 d1 vdd vdd sg13_lv_pmos w=4u l=4u ng=1
xp4 vcan d2 vdd vdd sg13_lv_pmos w=4u l=4u ng=1

* sink through cascodes
* The long lv nMOS alone gives only 1 to 3 Mohm at 2 uA, so the sink is cascoded.
* Wide cascodes hold both mirror drains at 0.19 V and keep full gain down to vcan = 0.2 V.
xc3 n3 nbc x3 vss sg13_lv_nmos w=32u l=4u ng=4
xc4 vcan nbc x4 vss sg13_lv_nmos w=32u l=4u ng=4
* 64 um2 for matching, weak inversion for a low saturation voltage
xn3 x3 n3 vss vss sg13_lv_nmos w=8u l=8u ng=2
xn4 x4 n3 vss vss sg13_lv_nmos w=8u l=8u ng=2

* integrate on 12 pF to vdd
* Sized for a loop corner near 1.2 MHz at fast_cold, where Z_T is highest and R_C is lowest.
* Returned to vdd so that the MCAN gate follows the supply above the loop corner.
xci vcan vdd cap_cmim w=90u l=90u

* estimated wire loads
xwfp fp vss cparasitic c=2f
xwfn fn vss cparasitic c=2f
xwd1 d1 vss cparasitic c=2f
xwd2 d2 vss cparasitic c=2f
xws1 s1 vss cparasitic c=1f
xws2 s2 vss cparasitic c=1f
xwtail tail vss cparasitic c=2f
xwnb nb vss cparasitic c=2f
xwnbc nbc vss cparasitic c=2f
xwn3 n3 vss cparasitic c=2f
xwx3 x3 vss cparasitic c=1f
xwx4 x4 vss cparasitic c=1f
.ends avg_loop
