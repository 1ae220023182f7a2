* Channel fixture for the benches
* The deck sets vdda_start, ramp, vrest, tone_amp, tone_freq and tone_start before
* including this file, and drives EN, CLAMP and MUTE itself (benches/controls.spice or
* the sequencer).
.include $ROOT/spice/channel.spice

* supplies
vdda VDDA 0 pwl(0 {vdda_start} {ramp} {vdd})
vddd VDDD 0 {vddd}

* Norton source at the input, returned to the pin's rest voltage
vreturn return 0 {vrest}
rsource IIN return 100meg
csource IIN return 2p
isource return IIN dc 0 ac 1 sin(0 {tone_amp} {tone_freq} {tone_start})

* stimulator-input mirror at the output
vstimulator stimulator 0 1.2
istanding stimulator load 2u
vsense IOUT load 0
xload load load 0 0 sg13_lv_nmos w=20u l=2u ng=1 m=1

* neighbour envelopes tied off, own envelope into a neighbour's input
xneighbour ENV_OUT ENV_OUT 0 0 sg13_lv_nmos w=4u l=8u ng=1 m=1
cready VDDA_OK 0 5f

xdut VDDA VDDD 0 EN CLAMP MUTE VDDA_OK IIN IOUT 0 0 0 0 ENV_OUT channel
