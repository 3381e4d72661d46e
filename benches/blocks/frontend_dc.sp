frontend DC characterisation
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/bias_mirror.spice
.include cells/frontend.spice
.param vdd=1.2 vthr=0.25
.temp 27

* supply and bench bias sink
Vdd vdd 0 {vdd}
Ibias ibias 0 17u

Xbias vdd 0 ibias vbn idac idac_open bias_mirror
Xfront vdd 0 inp inn ibias vbn trim_p trim_n gain frontend
Xout out gain vdd 0 sg13g2_inv_1
Cload out 0 50f

* DAC stand-in at code 32
* A 32-unit diode on idac and 32 units on each master, so each master sinks I_ref.
XDref idac idac 0 0 sg13_lv_nmos w=0.5u l=8u ng=1 m=32 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XDp trim_p idac 0 0 sg13_lv_nmos w=0.5u l=8u ng=1 m=32 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XDn trim_n idac 0 0 sg13_lv_nmos w=0.5u l=8u ng=1 m=32 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* inputs through their source impedance
Vsense sense 0 {vthr}
Rsense sense inp 10k
Vthr thr 0 {vthr}
Rthr thr inn 2k

.control
set num_threads=1
save all @n.xfront.xm2.nsg13_lv_nmos[gm] @n.xfront.xm2.nsg13_lv_nmos[ids] @n.xbias.xmr.nsg13_lv_pmos[ids] @n.xfront.xm5.nsg13_lv_pmos[ids] @n.xfront.xm7.nsg13_lv_pmos[ids]

* levels from the deck's own sources
* Scalars are kept as variables because vectors do not outlive their analysis.
op
let x = v(vdd)
set vsup = "$&x"
let x = v(thr)
set line = "$&x"
let x = $vsup / 2
set half = "$&x"
let x = $line - 0.01
set below = "$&x"
let x = $line + 0.01
set above = "$&x"
let x = $line - 0.1
set far_below = "$&x"
let x = $line + 0.1
set far_above = "$&x"

* trip point, gain and follower gain
dc Vsense $below $above 0.02m
let slope = deriv(v(gain))
let follower = deriv(v(xfront.fp))
meas dc trip when v(out)=$half cross=1
meas dc slope_at_trip find slope when v(out)=$half cross=1
meas dc follower_gain find follower when v(out)=$half cross=1
let offset_mv = (trip - $line) * 1e3
let dc_gain_db = 20 * log10(abs(slope_at_trip))
print offset_mv
print dc_gain_db
set trip = "$&trip"
set follower_gain = "$&follower_gain"

* gain node swing, 100 mV either side
dc Vsense $far_below $far_above 1m
meas dc gain_min min v(gain)
meas dc gain_max max v(gain)
let gain_low_margin = gain_min
let gain_high_margin = $vsup - gain_max
print gain_low_margin
print gain_high_margin

* operating point at the trip point
alter Vsense dc=$trip
op
let follower_source_vsd = $vsup - max(v(xfront.fp), v(xfront.fn))
let tail_vds = v(xfront.tail)
let pair_vds = min(v(trim_p), v(trim_n)) - v(xfront.tail)
let master_vsg = $vsup - min(v(trim_p), v(trim_n))
let gain_at_trip = v(gain)
let pair_gm_us = @n.xfront.xm2.nsg13_lv_nmos[gm] * 1e6
let pair_current_ua = @n.xfront.xm2.nsg13_lv_nmos[ids] * 1e6
let master_current_ua = abs(@n.xfront.xm5.nsg13_lv_pmos[ids]) * 1e6
let follower_current_ua = abs(@n.xfront.xm7.nsg13_lv_pmos[ids]) * 1e6
let iref_ua = abs(@n.xbias.xmr.nsg13_lv_pmos[ids]) * 1e6
let trim_step_mv = 2 * (iref_ua / 8) / pair_gm_us / $follower_gain * 1e3
print follower_source_vsd
print tail_vds
print pair_vds
print master_vsg
print gain_at_trip
print pair_gm_us
print pair_current_ua
print master_current_ua
print follower_current_ua
print iref_ua
print trim_step_mv

* supply current with the comparator decided, 10 mV below the line
alter Vsense dc=$below
op
let supply_current_ua = -i(Vdd) * 1e6
print supply_current_ua
.endc
.end
