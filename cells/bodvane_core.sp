* Bodvane core
.subckt bodvane_core VIN VINF VOUT GND VREF IBIAS RANGE FBDIV FBEA VXAMP VXGATE RH RHB FFRH FFRHB
xbias VIN GND IBIAS RANGE RH RHB ibn_ea ibp_ea ibn_drv ibp_drv ibn_ff ibp_ff ldo_bias
xea VIN GND VREF FBEA eao ibn_ea ibp_ea RH RHB ldo_ea
xdriver VIN VINF GND eao g VXGATE ibn_drv ibp_drv RH RHB ldo_driver
xpass VIN VINF g VOUT VXGATE xd GND ldo_pass
xdivider VOUT FBDIV GND RHB ldo_divider
xffamp VINF GND VOUT eao VXAMP xd ibn_ff ibp_ff FFRH FFRHB ldo_ffamp

* WIRING BETWEEN BLOCKS
* Each net's capacitance in the assembled macro's extraction less what the blocks' own
* extractions put on its ports (make wire-caps on the layouts of commit d59aaaf).
* Coupling to VIN is under 1.5 fF on every net, because the channel's GND track runs between the
* signal tracks and VIN. Coupling to VOUT over 2 fF gets its own capacitor.
xwxd xd GND cparasitic c=17f                   ; feedforward amplifier to the replica
xwvx VXAMP GND cparasitic c=53f                ; to the replica gate and the injection pair
xwg g GND cparasitic c=42f                     ; driver to the pass array's gate bus
xweao eao GND cparasitic c=48f                 ; error amplifier to the driver and the amplifier
xwfb FBDIV GND cparasitic c=11f                ; divider to the error amplifier
xwrh RH GND cparasitic c=100f                  ; range lines to three blocks
xwrhb RHB GND cparasitic c=126f
xwibnea ibn_ea GND cparasitic c=31f            ; bias lines
xwibneaout ibn_ea VOUT cparasitic c=3f
xwibpea ibp_ea GND cparasitic c=48f
xwibndrv ibn_drv GND cparasitic c=23f
xwibpdrv ibp_drv GND cparasitic c=18f
xwibnff ibn_ff GND cparasitic c=37f            ; past the pass array
xwibnffout ibn_ff VOUT cparasitic c=29f
xwibpff ibp_ff GND cparasitic c=54f
.ends bodvane_core
