* Bodvane bench fixture

* BOARD PARTS
* VIN arrives through 1 nH and 0.1 Ohm. VOUT leaves through the 1 nH bond wire to the 1 uF
* capacitor with its ESR and ESL. Loads are current sinks at the die's VOUT.
.subckt bodvane_supply SUPPLY VIN
lsupply SUPPLY supply_r 1n
rsupply supply_r VIN 0.1
.ends bodvane_supply

.subckt bodvane_output VOUT
lbond VOUT cap1 1n
resr cap1 cap2 10m
lesl cap2 cap3 0.5n
cout cap3 0 1u
dclamp 0 VOUT loadclamp
.ends bodvane_output

* LOAD CLAMP
* The loads are ideal current sinks. While the operating point is searched they can pull VOUT
* tens of volts below ground, and Newton did not come back from there in some mismatch samples.
* The diode stops them near -0.7 V and is reverse-biased by VOUT in every result.
.model loadclamp d is=1e-15

* BOARD
* IBIAS is drawn from the die's VIN, so it counts in the quiescent current.
.subckt bodvane_board SUPPLY VIN VOUT REFSRC RANGESRC
xsupply SUPPLY VIN bodvane_supply
rref REFSRC ref 1k
rrange RANGESRC sel 1k
ibias VIN ib {ibias}
xdut VIN VOUT 0 ref ib sel bodvane_ldo
xoutput VOUT bodvane_output
.ends bodvane_board

* OPEN BOARD
* The same board around the core, with VINF, the divider tap and the replica gate brought out.
.subckt bodvane_open_board SUPPLY VIN VINF VOUT REFSRC RANGESRC FBDIV FBEA VXAMP VXGATE
xsupply SUPPLY VIN bodvane_supply
rref REFSRC ref 1k
rrange RANGESRC sel 1k
ibias VIN ib {ibias}
xdut VIN VINF VOUT 0 ref ib sel FBDIV FBEA VXAMP VXGATE rh rhb rh rhb bodvane_core
xoutput VOUT bodvane_output
.ends bodvane_open_board

* CROSSED BOARD
* The macro with the feedforward amplifier's range lines crossed, so it takes the other range's
* setting while the rest of the macro follows RANGE.
.subckt bodvane_crossed_board SUPPLY VIN VOUT REFSRC RANGESRC
xsupply SUPPLY VIN bodvane_supply
rref REFSRC ref 1k
rrange RANGESRC sel 1k
ibias VIN ib {ibias}
xdut VIN VIN VOUT 0 ref ib sel fb fb vx vx rh rhb rhb rh bodvane_core
xoutput VOUT bodvane_output
.ends bodvane_crossed_board
