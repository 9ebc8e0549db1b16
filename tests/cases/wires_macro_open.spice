* The macro with the channel net missing
.subckt bodvane_ldo VIN VOUT GND
C3 VOUT GND 1f
.ends
