* Bodvane LDO top level
* The core brings out VINF, the divider tap, the replica gate and the feedforward amplifier's range
* lines so that benches can quiet the feedforward supply, open a loop or cross a range setting.
* The macro ties each pair here.
.subckt bodvane_ldo VIN VOUT GND VREF IBIAS RANGE
xcore VIN VIN VOUT GND VREF IBIAS RANGE fb fb vx vx rh rhb rh rhb bodvane_core
.ends bodvane_ldo
