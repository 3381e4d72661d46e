* megsense-autotrim sense of the channel benches: 10 mV below the line, then slow ramps both ways
.param settle=5.4u rise_end=9.4u hold_end=9.6u fall_end=12.6u
Vsense sense_src 0 PWL(0 {vthr-10m} {settle} {vthr-10m} {rise_end} {vthr+6m} {hold_end} {vthr+6m} {fall_end} {vthr-6m})
