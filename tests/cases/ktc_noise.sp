kT/C noise of a 1 kOhm, 1 pF low-pass, written as the noise bench writes its files
.options temp=27
V1 in 0 DC 0 AC 1
R1 in out 1k
C1 out 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 1 1 10
let dc_gain = abs(v(out)[0])
set dc_gain = $&dc_gain

* to 1 THz, so the band holds all but 0.01% of the noise above the 159 MHz pole
noise v(out) V1 dec 20 1 1T
echo "onoise_total dc_gain" > noise.dat
echo "$&onoise_total $dc_gain" >> noise.dat
setplot previous
wrdata noise_spectrum.dat onoise_spectrum
.endc
.end
