Bodvane feedback divider alone, FB against 0.75 of VOUT in both ranges

* SUPPLIES
vvin vin 0 {vdd}
vvout vout 0 1.2
iibias vin ibias {ibias}
vrange range 0 1.2

* BIAS DISTRIBUTOR
* Its six outputs feed other blocks. Each is held at 0.7 V by a source so that every output
* device stays saturated, as it is when the amplifiers load it.
xbias vin 0 ibias range rh rhb ibn_ea ibp_ea ibn_drv ibp_drv ibn_ff ibp_ff ldo_bias
vibn_ea ibn_ea 0 0.7
vibp_ea ibp_ea 0 0.7
vibn_drv ibn_drv 0 0.7
vibp_drv ibp_drv 0 0.7
vibn_ff ibn_ff 0 0.7
vibp_ff ibp_ff 0 0.7

xdut vout fb 0 rhb ldo_divider

* FB LOAD
* The error amplifier's input device with its source and drain held where the amplifier
* puts them, about 0.5 V on the tail and 0.67 V on the drain.
xinput_fb drain_fb fb tail 0 sg13_hv_nmos w=120u l=1u ng=24
vtail tail 0 0.5
vdrain_fb drain_fb 0 0.67
xwfb fb 0 cparasitic c=30f

.control
set num_threads=1
save vin fb vout rhb vvout#branch

* HIGH RANGE
alter vrange dc = 1.2
set before = $curplot
op
strcmp unchanged $curplot $before
if $unchanged eq 0
  echo "Error: no operating point in the high range"
  quit 1
end
if v(rhb) gt 0.1
  echo "Error: RHB is $&v(rhb) V in the high range"
  quit 1
end
let error_high = 100*(v(fb)/v(vout)-0.75)/0.75
let current_high = -1e6*i(vvout)
set error_high = "$&error_high"
echo "ratio_error_high_pct = $&error_high"
echo "vout_current_high_ua = $&current_high"

* LOW RANGE
alter vrange dc = 0
set before = $curplot
op
strcmp unchanged $curplot $before
if $unchanged eq 0
  echo "Error: no operating point in the low range"
  quit 1
end
if v(rhb) lt v(vin)-0.1
  echo "Error: RHB is $&v(rhb) V in the low range"
  quit 1
end
let error_low = 100*(v(fb)/v(vout)-0.75)/0.75
let current_low = -1e6*i(vvout)
echo "ratio_error_low_pct = $&error_low"
echo "vout_current_low_ua = $&current_low"

let error_high = $error_high
let worst = abs(error_low)
if abs(error_high) gt worst
  let worst = abs(error_high)
end
echo "ratio_error_pct = $&worst"
quit 0
.endc
.end
