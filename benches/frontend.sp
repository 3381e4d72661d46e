megsense-autotrim frontend bench: systematic input offset with its own bias, DAC and inverter loads
.include $ROOT/cells/bias_mirror.spice
.include $ROOT/cells/trim_dac.spice

* rail and bench bias sink
Vsup vsup_src 0 {vdd}
Rrail vsup_src vdd 2
Ibias ibias 0 17u
Rbias_out ibias 0 100meg

* inputs behind the source impedances of the channel
.param vsense={vthr}
Vsense sense_src 0 {vsense}
Rsense sense_src inp 10k
Vthr thr_src 0 {vthr}
Rthr thr_src inn 2k

* DAC at mid code in normal mode, so both masters carry 32 units
Vhigh high_src 0 {vdd}
Rhigh high_src high 200
Vlow low_src 0 0
Rlow low_src low 200

Xbias vdd 0 ibias vbn idac idac_open bias_mirror
Xdac vdd 0 idac low low low low low high low trim_p trim_n trim_dac
Xdut vdd 0 inp inn ibias vbn trim_p trim_n gain frontend
Xout out gain vdd 0 sg13g2_inv_1
Cload out 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let line = v(inn)
let lo = line - 0.02
let hi = line + 0.02
dc Vsense $&lo $&hi 0.2m
let half = v(vdd)[0] / 2
meas dc coarse when v(out)=half cross=1
let flo = coarse - 0.3m
let fhi = coarse + 0.3m
dc Vsense $&flo $&fhi 2u
wrdata frontend_sweep.dat v(sense_src) v(inp) v(inn) v(out) v(vdd)
let half = v(vdd)[0] / 2
meas dc trip when v(out)=half cross=1
let offset_mv = 1e3 * (trip - v(inn)[0])
print offset_mv
.endc
.end
