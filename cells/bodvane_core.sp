* Bodvane core
.subckt bodvane_core VIN VINF VOUT GND VREF IBIAS RANGE FBDIV FBEA VXAMP VXGATE RH RHB FFRH FFRHB
xbias VIN GND IBIAS RANGE RH RHB ibn_ea ibp_ea ibn_drv ibp_drv ibn_ff ibp_ff ldo_bias
xea VIN GND VREF FBEA eao ibn_ea ibp_ea RH RHB ldo_ea
xdriver VIN VINF GND eao g VXGATE ibn_drv ibp_drv RH RHB ldo_driver
xpass VIN VINF g VOUT VXGATE xd GND ldo_pass
xdivider VOUT FBDIV GND RHB ldo_divider
xffamp VINF GND VOUT eao VXAMP xd ibn_ff ibp_ff FFRH FFRHB ldo_ffamp

* WIRE ESTIMATES
* Nets between blocks, at 0.3 fF per um of Metal3 over their route in the floorplan: the pass
* array on the VIN and VOUT edge, the feedforward amplifier against its XD and VX pins, the
* driver against its G bus, and the error amplifier, divider and bias distributor on the quiet
* side. XD and VX are held at 100 fF or more. The VOUT sense lines are lumped into the output.
xwxd xd GND cparasitic c=100f                  ; feedforward amplifier to the replica, 150 um
xwvx VXAMP GND cparasitic c=100f               ; to the replica gate and the injection pair, 330 um
xwg g GND cparasitic c=120f                    ; driver to the pass array's gate bus, 400 um
xweao eao GND cparasitic c=120f                ; error amplifier to the driver and the amplifier, 400 um
xwfb FBDIV GND cparasitic c=30f                ; divider to the error amplifier, 100 um
xwrh RH GND cparasitic c=150f                  ; range lines to three blocks, 500 um
xwrhb RHB GND cparasitic c=150f
xwibnea ibn_ea GND cparasitic c=45f            ; bias lines, 150 um each
xwibpea ibp_ea GND cparasitic c=45f
xwibndrv ibn_drv GND cparasitic c=60f          ; 200 um each
xwibpdrv ibp_drv GND cparasitic c=60f
xwibnff ibn_ff GND cparasitic c=90f            ; 300 um each, past the pass array
xwibpff ibp_ff GND cparasitic c=90f
.ends bodvane_core
