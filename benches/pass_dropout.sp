Bodvane pass array dropout at 20 mA with the gate at 0.35 V

* SUPPLIES AND BIAS
vvin vin 0 {vdd}
vvinf vinf 0 {vdd}
vg g 0 0.35
vx vx 0 0.35

xdut vin vinf g vout vx xd 0 ldo_pass

* LOAD
* The replica's drain returns to VOUT through vxd, so the load current is the sum of both devices.
vxd xd vout 0
iload vout 0 20m

.control
set num_threads=1
save vin vout vvin#branch vvinf#branch vxd#branch
set before = $curplot
op
strcmp unchanged $curplot $before
if $unchanged eq 0
  echo "Error: no operating point"
  quit 1
end
let supplied = -i(vvin)-i(vvinf)
if abs(supplied-20m) gt 0.2m
  echo "Error: the supplies deliver $&supplied A, not the 20 mA load"
  quit 1
end
let dropout = 1000*(v(vin)-v(vout))
let replica_ua = 1e6*i(vxd)
echo "replica_ua = $&replica_ua"
echo "dropout_mv = $&dropout"
quit 0
.endc
.end
