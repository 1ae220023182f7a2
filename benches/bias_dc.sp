Bias core line currents

.include $ROOT/spice/bias_core.spice

* supply and enable
vdd vdd 0 {vdd}
ven en_a 0 pwl(0 0 10u 0 11u {vdd})
venb enb_a 0 pwl(0 {vdd} 10u {vdd} 11u 0)

xdut vdd 0 en_a enb_a ok_a i0_1 i0_2 i0_3 i0_4 iz ib_0 ib_1 ib_2 ib_3 ib_4 ibe ilpf i0c ith itail
+ iofs bias_core

* consumer diodes
vsense_i0_1 i0_1 load_i0_1 0
xload_i0_1 load_i0_1 load_i0_1 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
vsense_i0_2 i0_2 load_i0_2 0
xload_i0_2 load_i0_2 load_i0_2 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
vsense_i0_3 i0_3 load_i0_3 0
xload_i0_3 load_i0_3 load_i0_3 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
vsense_i0_4 i0_4 load_i0_4 0
xload_i0_4 load_i0_4 load_i0_4 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
vsense_iz iz load_iz 0
xload_iz load_iz load_iz 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
vsense_ib_0 ib_0 load_ib_0 0
xload_ib_0 load_ib_0 load_ib_0 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
vsense_ib_1 ib_1 load_ib_1 0
xload_ib_1 load_ib_1 load_ib_1 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
vsense_ib_2 ib_2 load_ib_2 0
xload_ib_2 load_ib_2 load_ib_2 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
vsense_ib_3 ib_3 load_ib_3 0
xload_ib_3 load_ib_3 load_ib_3 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
vsense_ib_4 ib_4 load_ib_4 0
xload_ib_4 load_ib_4 load_ib_4 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
vsense_ibe ibe load_ibe 0
xload_ibe load_ibe load_ibe 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
vsense_ilpf ilpf load_ilpf 0
xload_ilpf load_ilpf load_ilpf 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
vsense_i0c i0c load_i0c 0
xload_i0c load_i0c load_i0c 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
vsense_ith ith load_ith 0
xload_ith load_ith load_ith 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
vsense_itail itail load_itail 0
xload_itail load_itail load_itail 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
vsense_iofs iofs load_iofs 0
xload_iofs load_iofs load_iofs 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1

* Keep this copy of R1 equal to the one in xschem/ptat_ref.sch, it gives R at the corner.
vreplica replica 0 0.05
xreplica replica 0 0 rppd w=0.5e-6 l=105u m=1 b=19
btemperature thermometer 0 v=temper

.control
set num_threads=1
save i(vdd) i(vreplica) v(thermometer) v(vdd) v(xdut.xreference.rtop)
save i(vsense_i0_1) i(vsense_i0_2) i(vsense_i0_3) i(vsense_i0_4) i(vsense_iz) i(vsense_ib_0) i(vsense_ib_1) i(vsense_ib_2)
save i(vsense_ib_3) i(vsense_ib_4) i(vsense_ibe) i(vsense_ilpf) i(vsense_i0c) i(vsense_ith) i(vsense_itail) i(vsense_iofs)
tran 2u 3m

* average the last 200 us
let i_i0_1 = -1e30
let i_i0_2 = -1e30
let i_i0_3 = -1e30
let i_i0_4 = -1e30
let i_iz = -1e30
let i_ib_0 = -1e30
let i_ib_1 = -1e30
let i_ib_2 = -1e30
let i_ib_3 = -1e30
let i_ib_4 = -1e30
let i_ibe = -1e30
let i_ilpf = -1e30
let i_i0c = -1e30
let i_ith = -1e30
let i_itail = -1e30
let i_iofs = -1e30
let i_total = -1e30
let i_replica = -1e30
let celsius = -1e30
let v_r = -1e30
meas tran i_i0_1 avg i(vsense_i0_1) from=2.8m to=3m
meas tran i_i0_2 avg i(vsense_i0_2) from=2.8m to=3m
meas tran i_i0_3 avg i(vsense_i0_3) from=2.8m to=3m
meas tran i_i0_4 avg i(vsense_i0_4) from=2.8m to=3m
meas tran i_iz avg i(vsense_iz) from=2.8m to=3m
meas tran i_ib_0 avg i(vsense_ib_0) from=2.8m to=3m
meas tran i_ib_1 avg i(vsense_ib_1) from=2.8m to=3m
meas tran i_ib_2 avg i(vsense_ib_2) from=2.8m to=3m
meas tran i_ib_3 avg i(vsense_ib_3) from=2.8m to=3m
meas tran i_ib_4 avg i(vsense_ib_4) from=2.8m to=3m
meas tran i_ibe avg i(vsense_ibe) from=2.8m to=3m
meas tran i_ilpf avg i(vsense_ilpf) from=2.8m to=3m
meas tran i_i0c avg i(vsense_i0c) from=2.8m to=3m
meas tran i_ith avg i(vsense_ith) from=2.8m to=3m
meas tran i_itail avg i(vsense_itail) from=2.8m to=3m
meas tran i_iofs avg i(vsense_iofs) from=2.8m to=3m
meas tran i_total avg i(vdd) from=2.8m to=3m
meas tran i_replica avg i(vreplica) from=2.8m to=3m
meas tran celsius avg v(thermometer) from=2.8m to=3m
let drop = v(vdd) - v(xdut.xreference.rtop)
meas tran v_r avg drop from=2.8m to=3m

* check every measure
let failed = 0
if i_i0_1 < -1e29
  echo error: measure i_i0_1 failed
  let failed = 1
end
if i_i0_2 < -1e29
  echo error: measure i_i0_2 failed
  let failed = 1
end
if i_i0_3 < -1e29
  echo error: measure i_i0_3 failed
  let failed = 1
end
if i_i0_4 < -1e29
  echo error: measure i_i0_4 failed
  let failed = 1
end
if i_iz < -1e29
  echo error: measure i_iz failed
  let failed = 1
end
if i_ib_0 < -1e29
  echo error: measure i_ib_0 failed
  let failed = 1
end
if i_ib_1 < -1e29
  echo error: measure i_ib_1 failed
  let failed = 1
end
if i_ib_2 < -1e29
  echo error: measure i_ib_2 failed
  let failed = 1
end
if i_ib_3 < -1e29
  echo error: measure i_ib_3 failed
  let failed = 1
end
if i_ib_4 < -1e29
  echo error: measure i_ib_4 failed
  let failed = 1
end
if i_ibe < -1e29
  echo error: measure i_ibe failed
  let failed = 1
end
if i_ilpf < -1e29
  echo error: measure i_ilpf failed
  let failed = 1
end
if i_i0c < -1e29
  echo error: measure i_i0c failed
  let failed = 1
end
if i_ith < -1e29
  echo error: measure i_ith failed
  let failed = 1
end
if i_itail < -1e29
  echo error: measure i_itail failed
  let failed = 1
end
if i_iofs < -1e29
  echo error: measure i_iofs failed
  let failed = 1
end
if i_total < -1e29
  echo error: measure i_total failed
  let failed = 1
end
if i_replica < -1e29
  echo error: measure i_replica failed
  let failed = 1
end
if celsius < -1e29
  echo error: measure celsius failed
  let failed = 1
end
if v_r < -1e29
  echo error: measure v_r failed
  let failed = 1
end

* print figures
if failed = 0
  let i0_1_na = abs(i_i0_1) * 1e9
  echo "i0_1_na = $&i0_1_na"
  let i0_2_na = abs(i_i0_2) * 1e9
  echo "i0_2_na = $&i0_2_na"
  let i0_3_na = abs(i_i0_3) * 1e9
  echo "i0_3_na = $&i0_3_na"
  let i0_4_na = abs(i_i0_4) * 1e9
  echo "i0_4_na = $&i0_4_na"
  let iz_na = abs(i_iz) * 1e9
  echo "iz_na = $&iz_na"
  let ib_0_na = abs(i_ib_0) * 1e9
  echo "ib_0_na = $&ib_0_na"
  let ib_1_na = abs(i_ib_1) * 1e9
  echo "ib_1_na = $&ib_1_na"
  let ib_2_na = abs(i_ib_2) * 1e9
  echo "ib_2_na = $&ib_2_na"
  let ib_3_na = abs(i_ib_3) * 1e9
  echo "ib_3_na = $&ib_3_na"
  let ib_4_na = abs(i_ib_4) * 1e9
  echo "ib_4_na = $&ib_4_na"
  let ibe_na = abs(i_ibe) * 1e9
  echo "ibe_na = $&ibe_na"
  let ilpf_na = abs(i_ilpf) * 1e9
  echo "ilpf_na = $&ilpf_na"
  let i0c_na = abs(i_i0c) * 1e9
  echo "i0c_na = $&i0c_na"
  let ith_na = abs(i_ith) * 1e9
  echo "ith_na = $&ith_na"
  let itail_na = abs(i_itail) * 1e9
  echo "itail_na = $&itail_na"
  let iofs_na = abs(i_iofs) * 1e9
  echo "iofs_na = $&iofs_na"
  let total_na = abs(i_total) * 1e9
  echo "total_na = $&total_na"
  let lines_na = 0
  let lines_na = lines_na + i0_1_na
  let lines_na = lines_na + i0_2_na
  let lines_na = lines_na + i0_3_na
  let lines_na = lines_na + i0_4_na
  let lines_na = lines_na + iz_na
  let lines_na = lines_na + ib_0_na
  let lines_na = lines_na + ib_1_na
  let lines_na = lines_na + ib_2_na
  let lines_na = lines_na + ib_3_na
  let lines_na = lines_na + ib_4_na
  let lines_na = lines_na + ibe_na
  let lines_na = lines_na + ilpf_na
  let lines_na = lines_na + i0c_na
  let lines_na = lines_na + ith_na
  let lines_na = lines_na + itail_na
  let lines_na = lines_na + iofs_na
  echo "lines_na = $&lines_na"
  let r_mohm = 0.05 / abs(i_replica) / 1e6
  let vt = 8.617333e-5 * (celsius + 273.15)
  let n_ref = v_r / (vt * ln(4))
  let i0_mean = (i0_1_na + i0_2_na + i0_3_na + i0_4_na) / 4
  let i0_ln_k_r = i0_mean * 1e-9 * r_mohm * 1e6 / (vt * ln(4))
  let f0_10pf_hz = i0_mean * 1e-9 / (2 * pi * n_ref * 10e-12 * vt)
  let iz_ratio = iz_na / i0_mean
  let itail_ratio = itail_na / i0_mean * 16
  let iofs_ratio = iofs_na / i0_mean * 16
  echo "r_mohm = $&r_mohm"
  echo "n_ref = $&n_ref"
  echo "i0_ln_k_r = $&i0_ln_k_r"
  echo "f0_10pf_hz = $&f0_10pf_hz"
  echo "iz_ratio = $&iz_ratio"
  echo "itail_ratio = $&itail_ratio"
  echo "iofs_ratio = $&iofs_ratio"
end
.endc

.end
