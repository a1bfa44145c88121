Shunt-feedback output buffer
.subckt outbuf inp inn outp outn vbp vbn vdd vss
xp inp outp vbp vbn vdd vss outbuf_half
xn inn outn vbp vbn vdd vss outbuf_half
.ends outbuf

.subckt outbuf_half in out vbp vbn vdd vss
* about 7 mS into the 60 fF slicer input
* 31 fingers, not 33, because the wider bandwidth of CH1 and CH2 raised the power during a
* 1010 pattern, and the typical power over mismatch was then above 12 mW at 3 sigma.
xmn out in vss vbn sg13_lv_nmos w=31u l=0.13u ng=31
xmp out in vdd vbp sg13_lv_pmos w=77.5u l=0.13u ng=31
* 263 ohm shunt feedback, a low gain and a low input impedance, so the
* threshold difference between CH3 and the buffer is not multiplied much
* Raised from 206 ohm for about 2.3 dB more transimpedance at the slow, low-R crossing. The
* buffer keeps 5.2 GHz of its own bandwidth at slow_hot, above every stage before it but CH3.
xrf out in vss rppd w=1u l=0.75u b=0
.ends outbuf_half
