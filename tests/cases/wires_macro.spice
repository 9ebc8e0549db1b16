* The macro flat, the same blocks and 30 fF of channel on mid, 6 of it to VOUT
.subckt bodvane_ldo VIN VOUT GND
C0 xcore_mid GND 14f
C1 xcore_mid VIN 2f
C2 xcore_xleft_inner xcore_mid 3f
C3 VOUT GND 1f
C4 xcore_mid VOUT 1f
Cw0 xcore_mid GND 24f
Cw1 xcore_mid VOUT 6f
.ends
