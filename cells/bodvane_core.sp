* Bodvane core
.subckt bodvane_core VIN VINF VOUT GND VREF IBIAS RANGE FBDIV FBEA VXAMP VXGATE
xbias VIN GND IBIAS RANGE rh rhb ibn_ea ibp_ea ibn_drv ibp_drv ibn_ff ibp_ff ldo_bias
xea VIN GND VREF FBEA eao ibn_ea ibp_ea rh rhb ldo_ea
xdriver VIN VINF GND eao g VXGATE ibn_drv ibp_drv rh rhb ldo_driver
xpass VIN VINF g VOUT VXGATE xd ldo_pass
xdivider VOUT FBDIV GND ldo_divider
xffamp VINF GND VOUT eao VXAMP xd ibn_ff ibp_ff ldo_ffamp

* WIRE ESTIMATES
* The bus from the error amplifier to the driver and the feedforward amplifier, which are not
* drawn together. The drawn blocks carry their own wiring.
xweao eao GND cparasitic c=50f
.ends bodvane_core
