.subckt ldo_ea VIN GND VREF FB EAO IBN RH RHB

* BIAS
xbias IBN IBN GND GND sg13_hv_nmos w=10u l=2u ng=1 $ unit NMOS, long L for mirror accuracy
xsinkp bias_p IBN GND GND sg13_hv_nmos w=2.5u l=2u ng=1 $ quarter unit into bias_p
xsinkc casc_p IBN GND GND sg13_hv_nmos w=2.5u l=2u ng=1 $ quarter unit into casc_p
xdiodep bias_p bias_p VIN VIN sg13_hv_pmos w=4u l=2u ng=1 $ one finger of the folding sources
xdiodec casc_p casc_p VIN VIN sg13_hv_pmos w=1u l=6u ng=1 $ weak diode, fold nodes about 0.25 V below VIN
xsrcn casc_n bias_p VIN VIN sg13_hv_pmos w=4u l=2u ng=1 $ one folding finger
xdioden casc_n casc_n GND GND sg13_hv_nmos w=1u l=12u ng=1 $ long diode, mirror_low 0.17 to 0.3 V

* INPUT PAIR
xtail tail IBN GND GND sg13_hv_nmos w=45u l=2u ng=5 $ 4.5 units, low vdsat for ss cold
xinref fold_ref VREF tail GND sg13_hv_nmos w=100u l=0.5u ng=10 $ weak inversion for gm
xinfb fold_out FB tail GND sg13_hv_nmos w=100u l=0.5u ng=10 $ matches xinref

* FOLDING
* The output side has four extra fingers. Their current runs through the gain
* resistor into the mirror and lifts the balanced EAO to about 0.7 V.
xfoldref fold_ref bias_p VIN VIN sg13_hv_pmos w=52u l=2u ng=13 $ tail half plus 2 uA cascode current
xfoldout fold_out bias_p VIN VIN sg13_hv_pmos w=68u l=2u ng=17 $ xfoldref plus gain resistor current
xcascref mirror casc_p fold_ref VIN sg13_hv_pmos w=10u l=0.5u ng=1 $ short L, small drain capacitance
xcascout EAO casc_p fold_out VIN sg13_hv_pmos w=10u l=0.5u ng=1 $ short L, small EAO capacitance

* MIRROR
xncref mirror casc_n mirror_low GND sg13_hv_nmos w=20u l=0.5u ng=2 $ wide for low vgs
xncout EAO casc_n out_low GND sg13_hv_nmos w=20u l=0.5u ng=2 $ matches xncref
xmref mirror_low mirror GND GND sg13_hv_nmos w=40u l=1u ng=4 $ 1:1 mirror, saturated at 0.15 V
xmout out_low mirror GND GND sg13_hv_nmos w=40u l=1u ng=4 $ matches xmref

* GAIN RESISTOR
* The load returns to mirror_low rather than to the mirror gate, so the range
* switch sits near 0.3 V. At the mirror gate (about 0.7 V) an NMOS switch driven
* from a 1.45 V RH does not turn on at ss, -20 C.
xrload EAO gain_mid GND rppd w=0.5u l=800u $ about 410 kOhm, sets 28 dB in the high range
xrlow gain_mid mirror_low GND rppd w=0.5u l=2300u $ 3.9x total for the 4x lower low-range bias
xswitch gain_mid RH mirror_low GND sg13_hv_nmos w=4u l=0.45u ng=1 $ about 1 kOhm on, 0.25 % of xrload
.ends
