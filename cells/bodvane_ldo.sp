* Bodvane LDO top level
.subckt bodvane_ldo VIN VOUT GND VREF IBIAS RANGE
xbias VIN GND IBIAS RANGE iea iff idrv rh rhb ldo_bias
xea VIN GND VREF fb eao iea rh rhb ldo_ea
xdriver VIN VIN GND eao g vx idrv rh rhb ldo_driver
xpass VIN VIN g VOUT vx xd ldo_pass
xdivider VOUT fb GND ldo_divider
xffamp VIN GND VOUT eao vx xd iff rh rhb ldo_ffamp

* WIRE ESTIMATES
xwg g GND cparasitic c=400f          ; wire estimate, gate bus across the pass array
xwvx vx GND cparasitic c=100f        ; wire estimate
xwxd xd GND cparasitic c=100f        ; wire estimate
xweao eao GND cparasitic c=50f       ; wire estimate
xwvout VOUT GND cparasitic c=1p      ; wire estimate, output bus of the pass array
.ends bodvane_ldo
