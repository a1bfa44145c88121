Shunt-feedback output buffer
.subckt outbuf inp inn outp outn vbp vbn vdd vss
xp inp outp vbp vbn vdd vss outbuf_half
xn inn outn vbp vbn vdd vss outbuf_half
.ends outbuf

.subckt outbuf_half in out vbp vbn vdd vss
* 8 mS into the 60 fF slicer input
xmn out in vss vbn sg13_lv_nmos w=35u l=0.13u ng=35
xmp out in vdd vbp sg13_lv_pmos w=87.5u l=0.13u ng=35
* 206 ohm shunt feedback, about 0 dB and a low input impedance, so the
* threshold difference between CH3 and the buffer is not multiplied
xrf out in vss rppd w=1u l=0.53u b=0
.ends outbuf_half
