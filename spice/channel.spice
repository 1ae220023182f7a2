* Analysis channel top
.include $ROOT/spice/bias_core.spice
.include $ROOT/spice/filter.spice
.include $ROOT/spice/agc.spice

.subckt channel VDDA VDDD VSS EN CLAMP MUTE VDDA_OK IIN IOUT ENV_L1 ENV_L2 ENV_H1 ENV_H2 ENV_OUT

* supply switch and control levels
xswitch VDDA VDDD VSS EN CLAMP MUTE OK_A VDDI EN_A ENB_A CLAMP_A CLAMPB_A MUTE_A MUTEB_A VDDA_OK
+ pd_switch

* bias core
xbias VDDI VSS EN_A ENB_A OK_A I0_1 I0_2 I0_3 I0_4 IZ IB_0 IB_1 IB_2 IB_3 IB_4 IBE ILPF I0C ITH
+ ITAIL IOFS bias_core

* splitter, filter and output stage
xsignal VDDI VSS IIN IOUT IENV MUTE_A MUTEB_A I0_1 I0_2 I0_3 I0_4 IZ IB_0 IB_1 IB_2 IB_3 IB_4
+ IQ_1 IQ_2 IQ_3 IQ_4 IQ_5 IQ_6 IQ_7 IQ_8 signal_path

* envelope detector and Q control
xagc VDDI VSS IENV CLAMP_A CLAMPB_A ENV_L1 ENV_L2 ENV_H1 ENV_H2 ENV_OUT IBE ILPF I0C ITH ITAIL
+ IOFS IQ_1 IQ_2 IQ_3 IQ_4 IQ_5 IQ_6 IQ_7 IQ_8 agc

* wire loads of the bias lines across the macro
xwire_i01 I0_1 VSS cparasitic C=20f
xwire_i02 I0_2 VSS cparasitic C=20f
xwire_i03 I0_3 VSS cparasitic C=20f
xwire_i04 I0_4 VSS cparasitic C=20f
xwire_iz IZ VSS cparasitic C=20f
xwire_ib0 IB_0 VSS cparasitic C=20f
xwire_ib1 IB_1 VSS cparasitic C=20f
xwire_ib2 IB_2 VSS cparasitic C=20f
xwire_ib3 IB_3 VSS cparasitic C=20f
xwire_ib4 IB_4 VSS cparasitic C=20f
xwire_ibe IBE VSS cparasitic C=15f
xwire_ilpf ILPF VSS cparasitic C=15f
xwire_i0c I0C VSS cparasitic C=15f
xwire_ith ITH VSS cparasitic C=15f
xwire_itail ITAIL VSS cparasitic C=15f
xwire_iofs IOFS VSS cparasitic C=15f

* wire loads of the IQ lines to the biquads
xwire_iq1 IQ_1 VSS cparasitic C=30f
xwire_iq2 IQ_2 VSS cparasitic C=30f
xwire_iq3 IQ_3 VSS cparasitic C=30f
xwire_iq4 IQ_4 VSS cparasitic C=30f
xwire_iq5 IQ_5 VSS cparasitic C=30f
xwire_iq6 IQ_6 VSS cparasitic C=30f
xwire_iq7 IQ_7 VSS cparasitic C=30f
xwire_iq8 IQ_8 VSS cparasitic C=30f

* wire loads of the envelope copy and the control levels
xwire_ienv IENV VSS cparasitic C=15f
xwire_clamp CLAMP_A VSS cparasitic C=10f
xwire_clampb CLAMPB_A VSS cparasitic C=10f
xwire_mute MUTE_A VSS cparasitic C=10f
xwire_muteb MUTEB_A VSS cparasitic C=10f
.ends channel
