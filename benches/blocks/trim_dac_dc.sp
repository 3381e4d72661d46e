trim_dac DC characterisation
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/trim_dac.spice
.param vdd=1.2 iref=4.96u vtrim={vdd-0.5}
.temp 27
.option method=gear reltol=1e-4

* supply and reference
Vdd vdd 0 {vdd}
Iref 0 idac {iref}

* trim nodes held at the masters' level
Vtp trim_p 0 {vtrim}
Vtn trim_n 0 {vtrim}

* code and cal through the channel's buffers
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Vb5 b5 0 0
Vbc bc 0 0
Xbuf0 c0 b0 vdd 0 sg13g2_buf_1
Xbuf1 c1 b1 vdd 0 sg13g2_buf_1
Xbuf2 c2 b2 vdd 0 sg13g2_buf_1
Xbuf3 c3 b3 vdd 0 sg13g2_buf_1
Xbuf4 c4 b4 vdd 0 sg13g2_buf_1
Xbuf5 c5 b5 vdd 0 sg13g2_buf_1
Xbufc cc bc vdd 0 sg13g2_buf_1

Xdut vdd 0 idac c0 c1 c2 c3 c4 c5 cc trim_p trim_n trim_dac

.control
set num_threads=1
let vh = @vdd[dc]
let iref_set = @iref[dc]
compose codes values 0 31 32 33 63
let ip = vector(5)
let in = vector(5)
let held = vector(3)

* Results are kept in vectors of the const plot, because every op starts a new plot.

* normal mode at codes 0 31 32 33 63
let k = 0
while k < 5
  let rest = codes[k]
  foreach src vb0 vb1 vb2 vb3 vb4 vb5
    let lvl = vh * (rest - 2 * floor(rest / 2))
    let rest = floor(rest / 2)
    alter $src dc = $&lvl
  end
  op
  let ip[k] = -i(vtp)
  let in[k] = -i(vtn)
  let held[0] = v(idac)
  let k = k + 1
end
setplot const

* unit, step and transition figures
let v_idac = held[0]
let i_unit = (in[4] - in[0]) / 63
let unit_ratio = i_unit / (iref_set / 32)
let step = ((in[4] - ip[4]) - (in[0] - ip[0])) / 63
let step_31_32 = (in[2] - ip[2]) - (in[1] - ip[1])
let step_32_33 = (in[3] - ip[3]) - (in[2] - ip[2])
let dnl_31_32 = step_31_32 / step - 1
let zero_shift_units = (in[2] - ip[2]) / i_unit
let ip_code0 = ip[0]
let in_code0 = in[0]
let ip_code31 = ip[1]
let in_code31 = in[1]
let ip_code32 = ip[2]
let in_code32 = in[2]
let ip_code33 = ip[3]
let in_code33 = in[3]
let ip_code63 = ip[4]
let in_code63 = in[4]
let leak = in[0]
let leak_ratio = in[0] / i_unit
print v_idac i_unit unit_ratio step step_31_32 step_32_33 dnl_31_32 zero_shift_units
print ip_code0 in_code0 ip_code31 in_code31 ip_code32 in_code32 ip_code33 in_code33 ip_code63 in_code63
print leak leak_ratio

* centring unit at code 32
foreach src vb0 vb1 vb2 vb3 vb4
  alter $src dc = 0
end
alter vb5 dc = $&vh
alter vbc dc = $&vh
op
let held[1] = -i(vtp)
alter vbc dc = 0
op
let held[2] = -i(vdd)
setplot const
let i_vdd = held[2]
let centring_units = (held[1] - ip[2]) / i_unit
print centring_units i_vdd

* output conductance and headroom, 63 units on trim_n
foreach src vb0 vb1 vb2 vb3 vb4 vb5
  alter $src dc = $&vh
end
dc vtn 0.1 1.0 0.005
let isink = -i(vtn)
let gds_i = deriv(isink) / isink
meas dc isink_n find isink at=0.7
let isink_rel = isink / isink_n
meas dc gds_i_n max gds_i from=0.45 to=1.0
meas dc headroom_n when isink_rel=0.99 cross=1

* the same for 64 units on trim_p
foreach src vb0 vb1 vb2 vb3 vb4 vb5
  alter $src dc = 0
end
dc vtp 0.1 1.0 0.005
let isink = -i(vtp)
let gds_i = deriv(isink) / isink
meas dc isink_p find isink at=0.7
let isink_rel = isink / isink_p
meas dc gds_i_p max gds_i from=0.45 to=1.0
meas dc headroom_p when isink_rel=0.99 cross=1

* ends of the reference range
alter iref dc = 5.6u
dc vtp 0.1 1.0 0.005
let isink = -i(vtp)
meas dc isink_iref14 find isink at=0.7
let isink_rel = isink / isink_iref14
meas dc headroom_p_iref14 when isink_rel=0.99 cross=1
let unit_ratio_iref14 = isink_iref14 / 64 / (5.6u / 32)
let v_idac_iref14 = v(idac)[0]
print unit_ratio_iref14 v_idac_iref14

alter iref dc = 2.8u
op
let unit_ratio_iref07 = -i(vtp) / 64 / (2.8u / 32)
let v_idac_iref07 = v(idac)
print unit_ratio_iref07 v_idac_iref07
.endc
.end
