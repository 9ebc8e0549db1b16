.subckt ldo_ea VIN GND VREF FB EAO IBN IBP RH RHB

* BIAS TERMINATIONS
xdiode_p IBN IBN VIN VIN sg13_hv_pmos w=8u l=2u ng=4 $ 4 PMOS units at 0.25 uA
xdiode_n IBP IBP GND GND sg13_hv_nmos w=4u l=2u ng=4 $ 4 NMOS units at 0.25 uA

* IBN BYPASS
* The IBN line's wire capacitance to ground holds the PMOS gates still while VIN moves, which
* put the ripple into every PMOS source of the amplifier and cost about 1 dB of rejection at
* slow_hot. The capacitor ties IBN to VIN above the diode's corner.
xibn_bypass IBN VIN cap_cmim w=26u l=26u $ 1 pF, twenty times the line's estimate

* PMOS CASCODE BIAS
xcasc_p_sink casc_p IBP GND GND sg13_hv_nmos w=1u l=2u ng=1 $ one NMOS unit
xcasc_p_diode casc_p casc_p VIN VIN sg13_hv_pmos w=0.5u l=4u ng=1 $ weak diode, fold nodes 0.2 V below VIN

* NMOS CASCODE BIAS
xcasc_n_src casc_n_top IBN VIN VIN sg13_hv_pmos w=2u l=2u ng=1 $ one PMOS unit
xcasc_n_cas casc_n casc_p casc_n_top VIN sg13_hv_pmos w=2u l=0.5u ng=1 $ cascode of the unit
xcasc_n_diode casc_n casc_n GND GND sg13_hv_nmos w=0.3u l=10u ng=1 $ weak diode, mirror drains near 0.25 V

* INPUT CASCODE BIAS
* The input cascode gate rides on the tail node so the input drains keep their
* headroom at every corner. Its feed is a single PMOS because its current only
* moves the pair's common mode, and a cascode does not fit below 1.45 V.
xinput_casc_src input_casc IBN VIN VIN sg13_hv_pmos w=2u l=2u ng=1 $ one PMOS unit
xinput_casc_diode input_casc input_casc input_casc_low GND sg13_hv_nmos w=0.3u l=2u ng=1 $ denser than the cascodes
xinput_casc_res input_casc_low tail GND rppd w=0.5u l=1000u $ about 520 kOhm, drain headroom at 11.5 uA a side
xinput_casc_cap input_casc GND cap_cmim w=26u l=26u $ 1 pF, keeps the feed's ripple out of the tail

* TAIL
xtail tail IBP GND GND sg13_hv_nmos w=9u l=2u ng=9 $ 2 uA pair plus the cascode bias
xtail_high tail_high IBP GND GND sg13_hv_nmos w=84u l=2u ng=84 $ 21 uA more in the high range, for gm at a third of the gain resistor
xtail_switch tail RH tail_high GND sg13_hv_nmos w=8u l=0.45u ng=2 $ range switch, wide for the tail headroom at 21 uA

* SOFT START
* VREF reaches the input pair through a 25 us low-pass, so VOUT rises with the filtered reference
* and the pass device never has to cut a full-on inrush at 1.2 V. The clamp's gate and well are on
* VIN. At power-up it holds the filtered node near its threshold until VIN rises, because the
* operating point at VIN = 0 would otherwise start the capacitor at VREF.
xsoft_res VREF vref_soft GND rhigh w=0.5u l=246u $ about 0.67 MOhm, with 36 pF the same 25 us
xsoft_cap1 vref_soft GND cap_cmim w=63u l=63u $ six 6 pF plates, 36 pF, for half the kT/C noise of 18 pF
xsoft_cap2 vref_soft GND cap_cmim w=63u l=63u
xsoft_cap3 vref_soft GND cap_cmim w=63u l=63u
xsoft_cap4 vref_soft GND cap_cmim w=63u l=63u
xsoft_cap5 vref_soft GND cap_cmim w=63u l=63u
xsoft_cap6 vref_soft GND cap_cmim w=63u l=63u
xsoft_clear GND VIN vref_soft VIN sg13_hv_pmos w=0.3u l=0.45u ng=1 $ least size, its junction couples VIN into the node

* INPUT PAIR
* The fold nodes follow VIN, and through the input Cgd they would put ripple on
* FB, which sits on 75 kOhm. The cascodes hold the input drains still. Keep them
* narrow, because their drain capacitance to ground draws ripple current from
* the fold nodes into the mirror.
xinput_ref drain_ref vref_soft tail GND sg13_hv_nmos w=120u l=1u ng=24 $ gate area for flicker noise, near weak inversion at 11.5 uA
xinput_fb drain_fb FB tail GND sg13_hv_nmos w=120u l=1u ng=24 $ matches xinput_ref
xinput_casc_ref fold_ref input_casc drain_ref GND sg13_hv_nmos w=12u l=0.5u ng=3 $ keeps fold ripple off VREF, 0.17 V on the input drain
xinput_casc_fb fold_fb input_casc drain_fb GND sg13_hv_nmos w=12u l=0.5u ng=3 $ keeps fold ripple off FB

* FOLDING SOURCES
xfold_ref fold_ref IBN VIN VIN sg13_hv_pmos w=12u l=2u ng=6 $ pair half plus 0.5 uA
xfold_fb fold_fb IBN VIN VIN sg13_hv_pmos w=12u l=2u ng=6 $ matches xfold_ref
xfold_ref_high fold_ref_high IBN VIN VIN sg13_hv_pmos w=100u l=2u ng=50 $ 14 uA in all for the high range
xfold_fb_high fold_fb_high IBN VIN VIN sg13_hv_pmos w=100u l=2u ng=50 $ matches xfold_ref_high
xfold_ref_switch fold_ref RHB fold_ref_high VIN sg13_hv_pmos w=16u l=0.45u ng=4 $ range switch, about 10 mV at 12.5 uA
xfold_fb_switch fold_fb RHB fold_fb_high VIN sg13_hv_pmos w=16u l=0.45u ng=4 $ matches xfold_ref_switch

* FOLDING CASCODES
* Each cascode sits in its own well, tied to its source, so its threshold does not move with VIN.
xcasc_ref mirror casc_p fold_ref fold_ref sg13_hv_pmos w=4u l=0.5u ng=1 $ small, matches xcasc_fb
xcasc_fb EAO casc_p fold_fb fold_fb sg13_hv_pmos w=4u l=0.5u ng=1 $ small drain capacitance on EAO

* OUTPUT MIRROR
xmirror_casc_ref mirror casc_n mirror_low_ref GND sg13_hv_nmos w=2u l=0.5u ng=1 $ small, matches xmirror_casc_fb
xmirror_casc_fb EAO casc_n mirror_low_fb GND sg13_hv_nmos w=2u l=0.5u ng=1 $ small drain capacitance on EAO
xmirror_ref mirror_low_ref mirror GND GND sg13_hv_nmos w=0.3u l=2.5u ng=1 $ MN1 density at 0.5 uA
xmirror_fb mirror_low_fb mirror GND GND sg13_hv_nmos w=0.3u l=2.5u ng=1 $ matches xmirror_ref
xmirror_ref_high mirror_high_ref mirror GND GND sg13_hv_nmos w=1.2u l=2.5u ng=4 $ four units for the high range
xmirror_fb_high mirror_high_fb mirror GND GND sg13_hv_nmos w=1.2u l=2.5u ng=4 $ four units for the high range
xmirror_ref_switch mirror_low_ref RH mirror_high_ref GND sg13_hv_nmos w=1u l=0.45u ng=1 $ range switch
xmirror_fb_switch mirror_low_fb RH mirror_high_fb GND sg13_hv_nmos w=1u l=0.45u ng=1 $ range switch

* BALANCE REFERENCE
* The gain resistor returns to a replica of MN1 rather than to the mirror gate, so a common-mode
* change in the fold or tail currents stays off EAO. EAO rests at the replica's gate voltage.
xbal_src bal_top IBN VIN VIN sg13_hv_pmos w=8u l=2u ng=4 $ 4 PMOS units, 1 uA
xbal_cas balance casc_p bal_top VIN sg13_hv_pmos w=4u l=0.5u ng=1 $ small drain capacitance on the reference
xbal_diode balance balance GND GND sg13_hv_nmos w=6u l=1u ng=1 $ MN1 density at 5 uA, centres the load range

* GAIN RESISTOR
xgain EAO gain_mid GND rppd w=0.5u l=190u $ about 99 kOhm, 31 dB in the high range with the switch
xgain_low gain_mid balance GND rppd w=0.5u l=1483u $ adds about 770 kOhm, 29.2 dB in the low range

* RANGE SWITCH OF THE GAIN RESISTOR
* The switch is a PMOS with a quiet gate. RH would put the supply ripple on the
* balance reference through the switch capacitance.
xrange_src range_top IBN VIN VIN sg13_hv_pmos w=2u l=2u ng=1 $ one PMOS unit
xrange_cas range_gate casc_p range_top VIN sg13_hv_pmos w=2u l=0.5u ng=1 $ cascode of the unit
xrange_clamp range_gate range_gate GND GND sg13_hv_nmos w=0.3u l=8u ng=1 $ off level at or above the reference
xrange_pull range_gate RH GND GND sg13_hv_nmos w=1u l=0.45u ng=1 $ pulls the gate low in the high range
xgain_switch gain_mid range_gate balance balance sg13_hv_pmos w=10u l=0.45u ng=2 $ wide for low resistance, well on the reference
.ends
