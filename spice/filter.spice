* Class-AB OZGF filter

* Lowpass biquad
* Both integrators lose IQ/2 a half, so the damping is IQ/I0 split over the pair.
.subckt biquad_lp VDD VSS INU INL OUTU OUTL GU GL X1U X1L I0 IB IQU IQL CLAMPB
X1 VDD VSS INU INL I0 IB IQU IQL CLAMPB A2 X1U B2 X1L G1U G1L cab_integrator
X2 VDD VSS A2 B2 I0 IB IQU IQL CLAMPB INL OUTU INU OUTL GU GL cab_integrator
.ends biquad_lp

* Bandpass biquad
* The output adds a tenth of the second state, which places the zero at w0/10.
.subckt biquad_bp VDD VSS INU INL OUTU OUTL I0 IB IQU IQL IZ CLAMPB
X1 VDD VSS INU INL I0 IB IQU IQL CLAMPB A2 OUTU B2 OUTL G1U G1L cab_integrator
X2 VDD VSS A2 B2 I0 IB IQU IQL CLAMPB INL VDD INU VDD G2U G2L cab_integrator
XZ VDD VSS IZ G2U G2L OUTU OUTL pair_scaler
.ends biquad_bp

* Signal path
.subckt signal_path VDD VSS IIN IOUT IENV MUTE_A MUTEB_A CLAMP_A CLAMPB_A I0_1 I0_2 I0_3 I0_4 IZ
+ IB_0 IB_1 IB_2 IB_3 IB_4 IQ_1 IQ_2 IQ_3 IQ_4 IQ_5 IQ_6 IQ_7 IQ_8
XS VDD VSS IIN U0 L0 IB_0 MUTE_A MUTEB_A gms_split
XB1 VDD VSS L0 U0 U1C L1 I0_1 IB_1 IQ_1 IQ_2 IZ CLAMPB_A biquad_bp
XB2 VDD VSS U1 L1 U2C L2 G2U G2L VDD VDD I0_2 IB_2 IQ_3 IQ_4 CLAMPB_A biquad_lp
XB3 VDD VSS U2 L2 U3C L3 G3U G3L VDD VDD I0_3 IB_3 IQ_5 IQ_6 CLAMPB_A biquad_lp
XB4 VDD VSS U3 L3 U4 L4 G4U G4L VDD VDD I0_4 IB_4 IQ_7 IQ_8 CLAMPB_A biquad_lp
* Cascode every biquad output that feeds an INA pin.
* The next pin swings about 0.1 V at Q-max, and through the copy's gate-drain
* capacitance and tunnelling it fed the next stage's ring back into the state
* gate, which cancelled the damping of the chain. Each gate sits on the next
* stage's IB pin, about 0.3 V below VDD, where the copy keeps about 0.13 V.
XCA1 U1 IB_2 U1C U1C sg13_lv_pmos w=60u l=0.5u ng=30 m=1
XCA2 U2 IB_3 U2C U2C sg13_lv_pmos w=60u l=0.5u ng=30 m=1
XCA3 U3 IB_4 U3C U3C sg13_lv_pmos w=60u l=0.5u ng=30 m=1
* The last biquad's copies reach the output stage without cascodes, the upper one into the
* thick-oxide mirror diode and the lower one into IOUT, both 0.3 V to 0.8 V above VSS, so that
* they copy alike: a 60/0.5 copy with 0.13 V and 0.63 V across it differs by about 5% at 1.5 uA,
* which turned the state common mode into output DC, and a cascode on both lowered the last
* biquad's Q-max by 4% (doc/notes/state-common-mode.md).
XO VDD VSS L4 U4 G4L G4U IOUT IENV MUTE_A MUTEB_A out_stage
.ends signal_path
