# Reads the macro's GDS into Magic and writes its abstract LEF, with everything but the pins
# covered by obstructions.
gds readonly true
gds read build/gds/bodvane_ldo.gds
load bodvane_ldo
select top cell
expand
port makeall

# PIN USE AND DIRECTION
foreach {name use class} {VIN power inout GND ground inout VOUT power output VREF analog input IBIAS analog input RANGE signal input} {
    port $name use $use
    port $name class $class
}
lef write build/lef/bodvane_ldo.lef -hide
quit -noprompt
