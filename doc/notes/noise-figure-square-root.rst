The noise figure took the square root of a figure already in volts
===================================================================

The noise bench printed 187 uV at slow_cold on the extracted channel, close to the 200 uV
stretch limit. ngspice's ``onoise_total`` is the integrated rms output noise in volts, and
the measurement took its square root as if it were in square volts, so every noise figure
was too large by a factor of four to five. The test's known answer had been written with
the same mistake and could not catch it. A 1 kOhm, 1 pF low-pass from 1 Hz to 1 THz gives
64.35 uV in ngspice, which is sqrt(kT/C) at 27 C.

The figure is now ``onoise_total`` over the DC gain. The bench also writes the spectrum of
the same run, and the measurement refuses a total that disagrees with the spectrum's own
integral by more than 3%, which catches a total read in the wrong unit. A test runs the
kT/C deck through ngspice and expects sqrt(kT/C) within 1%.

The band started at 1 kHz as well, which left out the flicker noise that a tile watching
its rail for a second after calibration sees. The bench now integrates from 1 Hz and prints
the parts below and above 1 kHz and the flicker noise per decade.
