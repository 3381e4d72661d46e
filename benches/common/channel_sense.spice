* megsense-autotrim sense of the channel benches: 10 mV below the line, then slow ramps both ways
* Sense sits 10 mV below the line until the output check and the idle current have been
* taken, then ramps at 4 mV/us from 3 mV below the line to 3 mV above and back, which
* reaches past the 2 mV of the function rows either way.
.param settle=5.4u ramp_time=1.5u span=3m
Vsense sense_src 0 PWL(0 {vthr-10m} {settle} {vthr-10m} {settle+1n} {vthr-span}
+ {settle+ramp_time} {vthr+span} {settle+2*ramp_time} {vthr-span})
