Headroom of the signal path with the state path at 2 uA
.include $ROOT/spice/filter.spice

* Resolve femtoamps, because the default 1 pA tolerance stalls the nanoamp lines.
.option abstol=1e-15

vdd vdd 0 {vdd}
vmute mute 0 0
vmuteb muteb 0 {vdd}
vclampb clampb 0 {vdd}

* four thermal voltages at the corner's temperature
bvt vt4 0 v = 4*8.617333e-5*(temper + 273.15)

* bias lines sunk from the diode pins at the bias core's currents, IQ at Q-min
ii0 i0 0 2.03n
iib ib 0 5n
iib0 ib0 0 5n
iqu iqu 0 2.03n
iql iql 0 2.03n

* input current through the Norton source
vrest rest 0 0.87
iin rest iin dc 0
rn iin rest 100meg

* input splitter, one lowpass biquad and the output stage into a stimulator mirror
xs vdd 0 iin u0 l0 ib0 mute muteb gms_split
xb vdd 0 l0 u0 ou ol gu gl p1u p1l i0 ib iqu iql clampb biquad_lp
xo vdd 0 ol ou gl gu iout ienv mute muteb out_stage
vp1u p1u vtap 0
vp1l p1l vtap 0
vtap vtap 0 0.9
istanding vdd load 2u
vsense iout load 0
xload load load 0 0 sg13_lv_nmos w=1u l=12u ng=1 m=1
* the rectifier takes IENV at about its own rest level
venv ienv 0 0.5

.control
set num_threads=1
optran 0 0 0 5u 60m 0

* drive the first states to about 2 uA, then the other way
let worst_all = 10
let vgs_all = 10
set worst_device = none
set diode_device = none
foreach drive 5u -5u
  alter iin dc = $drive
  op
  let vt4 = v(vt4)

  * find the smallest V_DS margin of the translinear and copy devices
  foreach device @n.xb.x1.xmu.nsg13_lv_pmos[vds] @n.xb.x1.xml.nsg13_lv_pmos[vds] @n.xb.x1.xmau.nsg13_lv_pmos[vds] @n.xb.x1.xmo1u.nsg13_lv_pmos[vds] @n.xb.x1.xmo2u.nsg13_lv_pmos[vds] @n.xb.x1.xmo1l.nsg13_lv_pmos[vds] @n.xb.x1.xmo2l.nsg13_lv_pmos[vds] @n.xb.x1.xmbu.nsg13_lv_pmos[vds] @n.xb.x1.xmbl.nsg13_lv_pmos[vds] @n.xb.x1.xpqu.nsg13_lv_pmos[vds] @n.xb.x1.xpql.nsg13_lv_pmos[vds] @n.xb.x1.xmg1.nsg13_lv_pmos[vds] @n.xb.x1.xmg2.nsg13_lv_pmos[vds] @n.xb.x2.xmu.nsg13_lv_pmos[vds] @n.xb.x2.xml.nsg13_lv_pmos[vds] @n.xb.x2.xmau.nsg13_lv_pmos[vds] @n.xb.x2.xmo1u.nsg13_lv_pmos[vds] @n.xb.x2.xmo2u.nsg13_lv_pmos[vds] @n.xb.x2.xmo1l.nsg13_lv_pmos[vds] @n.xb.x2.xmo2l.nsg13_lv_pmos[vds] @n.xb.x2.xmbu.nsg13_lv_pmos[vds] @n.xb.x2.xmbl.nsg13_lv_pmos[vds] @n.xb.x2.xpqu.nsg13_lv_pmos[vds] @n.xb.x2.xpql.nsg13_lv_pmos[vds] @n.xb.x2.xmg1.nsg13_lv_pmos[vds] @n.xb.x2.xmg2.nsg13_lv_pmos[vds] @n.xs.xmu.nsg13_lv_pmos[vds] @n.xs.xml.nsg13_lv_pmos[vds] @n.xs.xmc.nsg13_lv_pmos[vds] @n.xo.xmeu.nsg13_lv_pmos[vds] @n.xo.xmel.nsg13_lv_pmos[vds] @n.xb.x1.xnsc.nsg13_lv_nmos[vds] @n.xb.x1.xnrc.nsg13_lv_nmos[vds] @n.xb.x2.xnsc.nsg13_lv_nmos[vds] @n.xb.x2.xnrc.nsg13_lv_nmos[vds] @n.xo.xnlc.nsg13_hv_nmos[vds] @n.xo.xnec.nsg13_lv_nmos[vds]
    let margin = abs($device) - vt4
    if margin < worst_all
      let worst_all = margin
      set worst_device = "$device"
    end
  end

  * find the smallest V_GS of the bias-line diodes and sink masters
  foreach device @n.xb.x1.xpi0.nsg13_lv_pmos[vgs] @n.xb.x1.xpb.nsg13_lv_pmos[vgs] @n.xb.x1.xpqdu.nsg13_lv_pmos[vgs] @n.xb.x1.xpqdl.nsg13_lv_pmos[vgs] @n.xb.x1.xpc1.nsg13_lv_pmos[vgs] @n.xb.x1.xpc2.nsg13_lv_pmos[vgs] @n.xs.xpb.nsg13_lv_pmos[vgs] @n.xb.x1.xnim.nsg13_lv_nmos[vgs] @n.xb.x1.xnbm.nsg13_lv_nmos[vgs] @n.xs.xnbm.nsg13_lv_nmos[vgs]
    let vgs = abs($device)
    if vgs < vgs_all
      let vgs_all = vgs
      set diode_device = "$device"
    end
  end

  let xu = i(vp1u)
  let xl = i(vp1l)
  echo drive $drive: first state halves $&xu and $&xl
end
let headroom_mv = 1000*worst_all
let diode_vgs_mv = 1000*vgs_all
echo worst margin at $worst_device
echo smallest diode V_GS at $diode_device
echo headroom_mv = $&headroom_mv
echo diode_vgs_mv = $&diode_vgs_mv
.endc
.end
