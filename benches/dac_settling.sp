megsense-autotrim trim DAC bench: differential output settling after an MSB step

Vsup vdd 0 {vdd}

* reference into the 32-unit diode
* The bias mirror gives the DAC 5.09 uA at tt, 5.91 uA at slow_cold and 4.10 uA at
* fast_hot (operating point of the channel's blocks at code 32). The least of the three
* is fed at every corner, because the DAC settles slower on a smaller current.
Iref vdd idac 4.1u

* trim nodes held at the masters' level
* The diode-connected masters sit 0.411 V below vdd at tt, 0.480 V at slow_cold and
* 0.310 V at fast_hot. The three corners differ in temperature, so a parabola in temper
* through those drops gives each corner its own level.
Btp tp_level 0 V = {vdd} - (0.4106 - 1.4104e-3 * (temper - 27) + 1.4985e-6 * (temper - 27) ** 2)
Btn tn_level 0 V = {vdd} - (0.4106 - 1.4104e-3 * (temper - 27) + 1.4985e-6 * (temper - 27) ** 2)
Vtp trim_p tp_level 0
Vtn trim_n tn_level 0

* code 31 to 32 at 0.1 us and back at 1.1 us, calibration mode as in a search
.param edge=0.2n
Vc0 code0 0 PWL(0 {vdd} 100n {vdd} {100n + edge} 0 1100n 0 {1100n + edge} {vdd})
Vc1 code1 0 PWL(0 {vdd} 100n {vdd} {100n + edge} 0 1100n 0 {1100n + edge} {vdd})
Vc2 code2 0 PWL(0 {vdd} 100n {vdd} {100n + edge} 0 1100n 0 {1100n + edge} {vdd})
Vc3 code3 0 PWL(0 {vdd} 100n {vdd} {100n + edge} 0 1100n 0 {1100n + edge} {vdd})
Vc4 code4 0 PWL(0 {vdd} 100n {vdd} {100n + edge} 0 1100n 0 {1100n + edge} {vdd})
Vc5 code5 0 PWL(0 0 100n 0 {100n + edge} {vdd} 1100n {vdd} {1100n + edge} 0)
Vcal cal 0 {vdd}

Xdut vdd 0 idac code0 code1 code2 code3 code4 code5 cal trim_p trim_n trim_dac

* Each step is judged against the level just before the next one. Both codes differ
* by two units in trim_p minus trim_n, which gives the unit.
.control
set num_threads=1
save i(vtp) i(vtn)
tran 0.1n 2.1u
let diff = i(vtn) - i(vtp)
meas tran final_up find diff at=1.095u
meas tran final_down find diff at=2.095u
let unit = abs(final_up - final_down) / 2
let error_up = abs(diff - final_up) / unit
let error_down = abs(diff - final_down) / unit
meas tran last_up when error_up=0.25 cross=last from=100n to=1.095u
meas tran last_down when error_down=0.25 cross=last from=1.1u to=2.095u
let settle_up_ns = (last_up - 100n) * 1e9
let settle_down_ns = (last_down - 1100n) * 1e9
let settle_ns = max(settle_up_ns, settle_down_ns)
let unit_na = unit * 1e9
print settle_up_ns settle_down_ns settle_ns unit_na
.endc
.end
