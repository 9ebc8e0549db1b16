Bodvane feedforward amplifier alone, loop margin with Tian probe at VX

* SUPPLIES AND BIAS
vvin vin 0 {vdd}
vvinf vinf 0 {vdd}
vvout vout 0 1.2
vmid mid 0 {vdd-0.5}
iibn ibn 0 {ibias}
iibp vin ibp {ibias}

* IX SETTING
* EAO sits on one MN1 finger. Each sink unit is half of it, so the sink carries twice ieao in the
* high range (four units) and one and a half times ieao in the low range (three units). The replica returns 22 nA
* per unit that the bench's MN1 does not carry, so ieao stands for MN1's finger current with its
* share of the driver's pull-up. The 0.1 uA floor adds to both.
ieao vin eao 12.45u
xmn1 eao eao 0 0 sg13_hv_nmos w=5u l=1u ng=1

* RANGE
* vhigh is 1 in the high range (RH at VIN, RHB at 0) and 0 in the low range.
vhigh high 0 1
brh rh 0 v = v(vin)*v(high)
brhb rhb 0 v = v(vin)*(1-v(high))

xdut vinf 0 vout eao vxamp xd ibn ibp rh rhb ldo_ffamp

* LOADS
xmr xd vxgate vinf vin sg13_hv_pmos w=14u l=0.4u ng=2
xmi mid vxgate vinf vin sg13_hv_pmos w=7u l=0.4u ng=1
xrxl vxgate vxl 0 rhigh w=0.5u l=5900u
xcxl vxl vinf cap_cmim w=82u l=82u

* PROBE
* vprobe's positive side is the amplifier's output, which drives the loop; iprobe injects there.
vprobe vxamp vxgate dc 0 ac 0
iprobe 0 vxamp dc 0 ac 0

.control
set num_threads=1
optran 1 1 1 0 0 0
save xd vxamp vprobe#branch vvout#branch
set pm_least = 180

* Drives for 20 mA and 100 uA in the high range, 2 mA and 10 uA in the low range, where 10 uA
* leaves only the floor.
set tags = ( high_20m high_100u low_2m low_10u )
set drives = ( 12.45u 50n 1.2u 1p )
set ranges = ( 1 1 0 0 )
foreach index 1 2 3 4
  set tag = $tags[$index]
  alter ieao dc = $drives[$index]
  alter vhigh dc = $ranges[$index]
  set before = $curplot
  op
  strcmp unchanged $curplot $before
  if $unchanged eq 0
    echo "Error: no operating point at $tag"
    quit 1
  end
  if abs(i(vvout)) gt 1n
    echo "Error: VOUT sources $&i(vvout) A at $tag, the operating point is not a DC one"
    quit 1
  end
  if abs(v(xd)-1.2) gt 0.05
    echo "Error: XD is $&v(xd) V at $tag, not within 50 mV of VOUT"
    quit 1
  end

  * TIAN RUNS
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 20 10 1g
  let v1 = v(vxamp)
  let i1 = i(vprobe)
  set first = $curplot
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 10 1g
  let v1 = {$first}.v1
  let i1 = {$first}.i1
  let v2 = v(vxamp)
  let i2 = i(vprobe)
  alter iprobe acmag = 0
  let loop = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)

  * MARGIN
  meas ac fc_hz when loop_db=0 fall=last
  meas ac phase_fc find loop_deg at=fc_hz
  let pm = 180 + phase_fc
  echo "fc_hz_$tag = $&fc_hz"
  echo "pm_deg_$tag = $&pm"
  if pm lt $pm_least
    set pm_least = "$&pm"
  end
end

echo "pm_deg = $pm_least"
.endc
.end
