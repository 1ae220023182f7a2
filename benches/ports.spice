* Channel ports for the benches
* The including file makes the channel's instance.

* supplies
vdda VDDA 0 pwl(0 {vdda_start} {ramp} {vdd})
vddd VDDD 0 {vddd}

* Norton source at the input, returned to the pin's rest voltage
* A slow noiseless servo (2 ms) holds the return at the pin's own DC level, as a
* preamplifier's output bias would, so the source carries no standing current.
* It settles within the 25 ms transient that gives the sweeps their operating point.
esense sensed 0 IIN 0 1
rservo sensed rest 2meg noisy=0
cservo rest 0 1n
ereturn return 0 rest 0 1
rsource IIN return 100meg
csource IIN return 2p
isource return IIN dc 0 ac 1 sin(0 {tone_amp} {tone_freq} {tone_start})

* stimulator-input mirror at the output
vstimulator stimulator 0 1.2
istanding stimulator load 2u
vsense IOUT load 0
* 1/12 rests IOUT mid-compliance with 2 uA: 0.57 V at tt, 0.60 V at ss_cold, 0.55 V at ff_hot
xload load load loadref loadref sg13_lv_nmos w=1u l=12u ng=1 m=1
* a bench moves the mirror's rest level with this source (0 V unless altered)
vloadref loadref 0 0

* neighbour envelopes tied off, own envelope into a neighbour's input
* 4/8 like a neighbour's envelope input diode in q_control
xneighbour ENV_OUT ENV_OUT 0 0 sg13_lv_nmos w=4u l=8u ng=1 m=1
cready VDDA_OK 0 5f

