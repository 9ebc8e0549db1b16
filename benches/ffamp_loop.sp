Bodvane feedforward amplifier loop margin, Tian probe at VX
.include ../cells/bodvane_core.sp
.include board.inc

vsupply supply 0 {vdd}
vref refsrc 0 {vref}
vrange rangesrc 0 1.2
xboard supply vin vin vout refsrc rangesrc fb fb vxamp vxgate bodvane_open_board
iload vout 0 20m

* PROBE
* vprobe's positive side is the amplifier's output, which drives the loop; iprobe injects there.
vprobe vxamp vxgate dc 0 ac 0
iprobe 0 vxamp dc 0 ac 0

.control
set num_threads=1
optran 1 1 1 0 0 0
save vout vxamp vprobe#branch
set pm_least = 180
set pm_xd2 = 180

* The last four runs repeat the loads with the XD wire estimate doubled.
let cxd = @c.xboard.xdut.xwxd.c1[capacitance]
set tags = ( high_100u high_20m low_10u low_2m xd2_high_100u xd2_high_20m xd2_low_10u xd2_low_2m )
set loads = ( 100u 20m 10u 2m 100u 20m 10u 2m )
foreach index 1 2 3 4 5 6 7 8
  set tag = $tags[$index]
  alter iload dc = $loads[$index]
  if $index eq 3
    alter vrange dc = 0
  end
  if $index eq 5
    alter vrange dc = 1.2
    alter @c.xboard.xdut.xwxd.c1[capacitance] = 2*cxd
  end
  if $index eq 7
    alter vrange dc = 0
  end
  op
  if abs(v(vout)-1.2) gt 0.1
    echo "Error: VOUT outside regulation at the operating point"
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
  if $index le 4
    if pm lt $pm_least
      set pm_least = "$&pm"
    end
  else
    if pm lt $pm_xd2
      set pm_xd2 = "$&pm"
    end
  end
end

echo "pm_deg = $pm_least"
echo "pm_xd2_deg = $pm_xd2"
.endc
.end
