* Bodvane LDO top level
* The core brings out VINF, the divider tap and the replica gate so that benches can quiet the
* feedforward supply or open a loop. The macro ties each pair here.
.subckt bodvane_ldo VIN VOUT GND VREF IBIAS RANGE
xcore VIN VIN VOUT GND VREF IBIAS RANGE fb fb vx vx bodvane_core
.ends bodvane_ldo
