Input-referred noise
.include ../circuit/rx_afe.sp
.include photodiode.sp

xdut pd outp outn vdd 0 rx_afe
xpd pd popt 0 photodiode
xslp outp 0 slicer_load
xsln outn 0 slicer_load
vdd vdd 0 {vdd}
vopt popt 0 dc {120u/0.9} ac {1/0.9}

.control
* transimpedance at 100 MHz
ac lin 1 100e6 100e6
let zt100 = mag(v(outp) - v(outn))
set zt100 = "$&zt100"

* differential output noise, 10 MHz to 4.5 GHz, with device summary
noise v(outp,outn) vopt dec 50 10e6 4.5e9 1
setplot noise2
let irn = onoise_total / $zt100 / sqrt(3e9) * 1e12
echo "irn = $&irn"

* save the output noise density and the transimpedance on the same frequencies
* Take Z_T from the noise analysis's own gain: an ac sweep spaces its points to end on
* the stop frequency, so its grid drifts from the noise grid by up to 3 %.
set wr_singlescale
set wr_vecnames
setplot noise1
let zt = onoise_spectrum / inoise_spectrum / 0.9
wrdata noise_density.txt onoise_spectrum zt
.endc
