.subckt bodvane_ldo VIN VOUT GND
xcore VIN VOUT GND VOUT bodvane_core
.ends bodvane_ldo
