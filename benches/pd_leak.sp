Interface power-down leakage and header drop

.include $ROOT/spice/bias_core.spice

* supplies
vddd vddd 0 {vddd}
vdda_off vdda_off 0 {vdd}
vdda_on vdda_on 0 {vdd}
vdda_dead vdda_dead 0 0

* Power-down: the sequencer holds CLAMP and MUTE high while EN is low
ven_off en_off 0 0
xoff vdda_off vddd 0 en_off vddd vddd ok_off vddi_off en_a_off enb_a_off clamp_a_off clampb_a_off
+ mute_a_off muteb_a_off vdda_ok_off pd_switch
vheader vddi_off vddi_core 0
xcore vddi_core 0 en_a_off enb_a_off ok_off i0_1_off i0_2_off i0_3_off i0_4_off iz_off ib_0_off
+ ib_1_off ib_2_off ib_3_off ib_4_off ibe_off ilpf_off i0c_off ith_off itail_off iofs_off bias_core
xload_i0_1 i0_1_off i0_1_off 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
xload_i0_2 i0_2_off i0_2_off 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
xload_i0_3 i0_3_off i0_3_off 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
xload_i0_4 i0_4_off i0_4_off 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
xload_iz iz_off iz_off 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
xload_ib_0 ib_0_off ib_0_off 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
xload_ib_1 ib_1_off ib_1_off 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
xload_ib_2 ib_2_off ib_2_off 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
xload_ib_3 ib_3_off ib_3_off 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
xload_ib_4 ib_4_off ib_4_off 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
xload_ibe ibe_off ibe_off 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
xload_ilpf ilpf_off ilpf_off 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
xload_i0c i0c_off i0c_off 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
xload_ith ith_off ith_off 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
xload_itail itail_off itail_off 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
xload_iofs iofs_off iofs_off 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1

* Enabled, 3 uA drawn from VDDI
ven_on en_on 0 pwl(0 0 10u 0 10.1u {vddd})
xon vdda_on vddd 0 en_on 0 0 vdda_on vddi_on en_a_on enb_a_on clamp_a_on clampb_a_on
+ mute_a_on muteb_a_on vdda_ok_on pd_switch
iload vddi_on 0 3u

* VDDA off, VDDD on: VDDA_OK must read low
xdead vdda_dead vddd 0 vddd 0 0 0 vddi_dead en_a_dead enb_a_dead clamp_a_dead clampb_a_dead
+ mute_a_dead muteb_a_dead vdda_ok_dead pd_switch

.control
set num_threads=1
save i(vdda_off) i(vheader) v(vdda_on) v(vddi_on) v(vdda_ok_dead) v(vddi_off) v(enb_a_off)
tran 1u 300u

* average the last 100 us
let i_vdda = -1e30
let i_header = -1e30
let v_drop = -1e30
let v_ok_dead = -1e30
let v_vddi_off = -1e30
meas tran i_vdda avg i(vdda_off) from=200u to=300u
meas tran i_header avg i(vheader) from=200u to=300u
let drop = v(vdda_on) - v(vddi_on)
meas tran v_drop avg drop from=200u to=300u
meas tran v_ok_dead avg v(vdda_ok_dead) from=200u to=300u
meas tran v_vddi_off avg v(vddi_off) from=200u to=300u

* check every measure
let failed = 0
if i_vdda < -1e29
  echo error: measure i_vdda failed
  let failed = 1
end
if i_header < -1e29
  echo error: measure i_header failed
  let failed = 1
end
if v_drop < -1e29
  echo error: measure v_drop failed
  let failed = 1
end
if v_ok_dead < -1e29
  echo error: measure v_ok_dead failed
  let failed = 1
end
if v_vddi_off < -1e29
  echo error: measure v_vddi_off failed
  let failed = 1
end

* print figures
if failed = 0
  let idd_na = abs(i_vdda) * 1e9
  let header_na = abs(i_header) * 1e9
  let drop_mv = abs(v_drop) * 1e3
  let vdda_ok_dead_mv = abs(v_ok_dead) * 1e3
  let vddi_off_mv = abs(v_vddi_off) * 1e3
  echo "idd_na = $&idd_na"
  echo "header_na = $&header_na"
  echo "drop_mv = $&drop_mv"
  echo "vdda_ok_dead_mv = $&vdda_ok_dead_mv"
  echo "vddi_off_mv = $&vddi_off_mv"
end
.endc

.end
