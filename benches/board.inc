* Bodvane bench fixture

* BOARD
* Supply through 1 nH and 0.1 Ohm, VREF and RANGE through 1 kOhm, IBIAS drawn from the die's VIN
* so that it counts in the quiescent current.
.subckt bodvane_board SUPPLY VIN VOUT REFSRC RANGESRC
lsupply SUPPLY supply_r 1n
rsupply supply_r VIN 0.1
rref REFSRC ref 1k
rrange RANGESRC sel 1k
ibias VIN ib {ibias}
xdut VIN VOUT 0 ref ib sel bodvane_ldo
lbond VOUT cap1 1n
resr cap1 cap2 10m
lesl cap2 cap3 0.5n
cout cap3 0 1u
.ends bodvane_board

* SPLIT TOP LEVEL
* The top level again, with VINF, FB and VX brought out so that a bench can quiet VINF or place a
* loop probe. Keep it equal to bodvane_ldo apart from those three nets.
.subckt bodvane_split VIN VINF VOUT GND VREF IBIAS RANGE FBDIV FBEA VXAMP VXGATE
xbias VIN GND IBIAS RANGE iea iff idrv rh rhb ldo_bias
xea VIN GND VREF FBEA eao iea rh rhb ldo_ea
xdriver VIN VINF GND eao g VXGATE idrv rh rhb ldo_driver
xpass VIN VINF g VOUT VXGATE xd ldo_pass
xdivider VOUT FBDIV GND ldo_divider
xffamp VINF GND VOUT eao VXAMP xd iff rh rhb ldo_ffamp
xwg g GND cparasitic c=400f
xwvx VXAMP GND cparasitic c=100f
xwxd xd GND cparasitic c=100f
xweao eao GND cparasitic c=50f
xwvout VOUT GND cparasitic c=1p
.ends bodvane_split

.subckt bodvane_split_board SUPPLY VIN VINF VOUT REFSRC RANGESRC FBDIV FBEA VXAMP VXGATE
lsupply SUPPLY supply_r 1n
rsupply supply_r VIN 0.1
rref REFSRC ref 1k
rrange RANGESRC sel 1k
ibias VIN ib {ibias}
xdut VIN VINF VOUT 0 ref ib sel FBDIV FBEA VXAMP VXGATE bodvane_split
lbond VOUT cap1 1n
resr cap1 cap2 10m
lesl cap2 cap3 0.5n
cout cap3 0 1u
.ends bodvane_split_board
