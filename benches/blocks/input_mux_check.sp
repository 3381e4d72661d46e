input_mux on resistance, settling and charge injection
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/input_mux.spice
.param vdd=1.2 vthr=0.25 dsense=-10m
.temp 27
.option method=gear reltol=1e-4

Vdd vdd 0 {vdd}

* on resistance copy, inp and inn held 1 mV above the other ports
Vx x 0 0.25
Vrs rsense x 0
Vrt rthr x 0
Vrp rinp x 1m
Vrn rinn x 1m
Vrc rcal 0 0
Xron vdd 0 rsense rthr rcal rinp rinn input_mux

* transient copy, bench source impedances and the follower gate load
Vthr_src thr_src 0 {vthr}
Vsense_src sense_src 0 {vthr+dsense}
Rthr thr_src thr 2k
Rsense sense_src sense 10k
Vcal_src cal_src 0 pwl(0 {vdd} 100n {vdd} 101n 0 350n 0 351n {vdd})
Xbuf cal cal_src vdd 0 sg13g2_buf_1
Xmux vdd 0 sense thr cal inp inn input_mux
Cload_inp inp 0 55f
Cload_inn inn 0 55f

.control
set num_threads=1
let vh = @vdd[dc]
save x vrp#branch vrn#branch inp inn cal sense_src thr_src

* on resistance over the input range
dc vx 0.17 0.33 0.01
let ron_sense_v = 1m / abs(i(vrp))
let ron_inn_v = 1m / abs(i(vrn))
meas dc ron_sense max ron_sense_v
meas dc ron_sense_min min ron_sense_v
meas dc ron_inn max ron_inn_v
meas dc ron_inn_min min ron_inn_v
alter vrc dc = $&vh
dc vx 0.17 0.33 0.01
let ron_thr_v = 1m / abs(i(vrp))
meas dc ron_thr max ron_thr_v
meas dc ron_thr_min min ron_thr_v

* settling to 0.1 mV after each cal edge, sense 10 mV below thr
tran 0.05n 600n
meas tran t_fall when v(cal)=0.5*vh fall=1
meas tran t_rise when v(cal)=0.5*vh rise=1
let err_fall = abs(v(inp) - v(sense_src))
let err_rise = abs(v(inp) - v(thr_src))
meas tran t_set_fall when err_fall=100u fall=last from=100n to=350n
meas tran t_set_rise when err_rise=100u fall=last from=350n to=600n
let settle_fall = t_set_fall - t_fall
let settle_rise = t_set_rise - t_rise
print settle_fall settle_rise

* charge injection with sense level with thr
alterparam dsense=0
reset
tran 0.05n 600n
meas tran t_fall_inj when v(cal)=0.5*vh fall=1
let dev_inp = v(inp) - v(thr_src)
let dev_inn = v(inn) - v(thr_src)
meas tran inj_high_inp max dev_inp from=100n to=350n
meas tran inj_low_inp min dev_inp from=100n to=350n
meas tran inj_high_inn max dev_inn from=100n to=350n
meas tran inj_low_inn min dev_inn from=100n to=350n
let t10 = t_fall_inj + 10n
let t200 = t_fall_inj + 200n
meas tran inj_10ns find dev_inp at=$&t10
meas tran inj_200ns find dev_inp at=$&t200
.endc
.end
