idac settling from power-up, bias mirror and trim DAC
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/bias_mirror.spice
.include cells/trim_dac.spice
.param vdd=1.2
.temp 27
.option method=gear reltol=1e-4

* supply and bench bias sink, ramped as in the channel bench
Vsup vsup_src 0 PWL(0 0 0.5u {vdd})
Rrail vsup_src vdd 2
Ibias ibias 0 PWL(0 0 0.5u 17u)
Rbias_out ibias 0 100meg
Xbias vdd 0 ibias vbn idac bias_mirror

* trim nodes held at the masters' level
Vtp trim_p_src 0 PWL(0 0 0.5u {vdd-0.5})
Rtp trim_p_src trim_p 1
Vtn trim_n_src 0 PWL(0 0 0.5u {vdd-0.5})
Rtn trim_n_src trim_n 1

* code 48 with cal high, the second trial of a search
Vc5 c5 0 PWL(0 0 0.5u {vdd})
Vc4 c4 0 PWL(0 0 0.5u {vdd})
Vcal cc 0 PWL(0 0 0.5u {vdd})
Xdut vdd 0 idac 0 0 0 0 c4 c5 cc trim_p trim_n trim_dac

* The sink on trim_n is read against its value at 14 us. The first decision of a
* search released at the ramp end falls at 1.83 us and the second at 2.33 us.
.control
set num_threads=1
tran 5n 14u
let isink = -i(vtn)
let settled = isink / isink[length(isink) - 1]
meas tran ratio_first find settled at=1.83u
meas tran ratio_second find settled at=2.33u
meas tran within_1pct when settled=0.99 cross=last
meas tran within_01pct when settled=0.999 cross=last
meas tran v_idac find v(idac) at=14u
.endc
.end
