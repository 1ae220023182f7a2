* Envelope detector and Q control

.subckt agc VDD VSS IENV CLAMP_A CLAMPB_A ENV_L1 ENV_L2 ENV_H1 ENV_H2 ENV_OUT
+ IBE ILPF I0C ITH ITAIL IOFS IQ_1 IQ_2 IQ_3 IQ_4 IQ_5 IQ_6 IQ_7 IQ_8

* rectifier and lowpass
xrectifier VDD VSS IENV IBE env_sum env_rectifier
xlowpass VDD VSS env_sum ILPF CLAMPB_A envelope ENV_OUT env_lpf

* Q law and IQ copies
xcontrol VDD VSS envelope ENV_L1 ENV_L2 ENV_H1 ENV_H2 I0C ITH ITAIL IOFS
+ IQ_1 IQ_2 IQ_3 IQ_4 IQ_5 IQ_6 IQ_7 IQ_8 q_control

.ends agc
