Shunt-feedback output buffer
.subckt outbuf inp inn outp outn vbp vbn vdd vss
xp inp outp vbp vbn vdd vss outbuf_half
xn inn outn vbp vbn vdd vss outbuf_half
.ends outbuf

.subckt outbuf_half in out vbp vbn vdd vss
* 7.5 mS into the 60 fF slicer input
* 33 fingers, not 35, because typical power was within 0.01 mW of its limit with the bias loop.
xmn out in vss vbn sg13_lv_nmos w=33u l=0.13u ng=33
xmp out in vdd vbp sg13_lv_pmos w=82.5u l=0.13u ng=33
* 206 ohm shunt feedback, about 0 dB and a low input impedance, so the
* threshold difference between CH3 and the buffer is not multiplied
xrf out in vss rppd w=1u l=0.53u b=0
.ends outbuf_half
