Bodvane main loop margins, Tian probe at FB
.include ../cells/bodvane_core.sp
.include board.inc

vsupply supply 0 {vdd}
vref refsrc 0 {vref}
vrange rangesrc 0 1.2
xboard supply vin vin vout refsrc rangesrc fbdiv fbea vx vx bodvane_open_board
iload vout 0 20m

* PROBE
* vprobe's positive side is the divider tap, which drives the loop; iprobe injects there.
vprobe fbdiv fbea dc 0 ac 0
iprobe 0 fbdiv dc 0 ac 0

.control
set num_threads=1
optran 1 1 1 0 0 0
save vout fbdiv vprobe#branch
set pm_high = 180
set pm_low = 180
set lf_cross = 0
set gm_lf_least = 1e6
set lf_distance_least = 180

set pm_derated = 180

* The last ten runs repeat the loads with 0.7 uF, what a 1 uF ceramic part can keep at 1.2 V and
* -20 C.
set tags = ( high_100u high_500u high_2m high_8m high_20m low_10u low_50u low_200u low_800u low_2m )
set loads = ( 100u 500u 2m 8m 20m 10u 50u 200u 800u 2m )
set ranges = ( 1.2 1.2 1.2 1.2 1.2 0 0 0 0 0 )
foreach index 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let point = $index - 10*($index gt 10)
  set point = "$&point"
  set tag = $tags[$point]
  if $index gt 10
    set tag = c07_$tag
  end
  if $index eq 11
    alter c.xboard.xoutput.cout 0.7u
  end
  alter iload dc = $loads[$point]
  alter vrange dc = $ranges[$point]
  op
  if abs(v(vout)-1.2) gt 0.1
    echo "Error: VOUT outside regulation at the operating point"
    quit 1
  end

  * TIAN RUNS
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 20 10 100meg
  let v1 = v(fbdiv)
  let i1 = i(vprobe)
  set first = $curplot
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 10 100meg
  let v1 = {$first}.v1
  let i1 = {$first}.i1
  let v2 = v(fbdiv)
  let i2 = i(vprobe)
  alter iprobe acmag = 0
  let loop = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let f = real(frequency)

  * MARGINS
  * Phase margin is taken at the first and the last fall through 0 dB, in case the bond-wire
  * resonance lifts the gain above 0 dB again.
  meas ac fc_hz when loop_db=0 fall=1
  meas ac fc_last when loop_db=0 fall=last
  meas ac phase_fc find loop_deg at=fc_hz
  meas ac phase_last find loop_deg at=fc_last
  let pm = 180 + phase_fc
  if phase_last lt phase_fc
    let pm = 180 + phase_last
  end
  let distance = abs(loop_deg + 180) + 1e6*(f lt fc_hz)
  let pick = distance le vecmin(distance)
  let gm_hf = -vecmax(loop_db*pick - 1e6*(1 - pick))
  echo "fc_hz_$tag = $&fc_hz"
  echo "pm_deg_$tag = $&pm"
  echo "gm_hf_db_$tag = $&gm_hf"

  * LOW-FREQUENCY MARGIN
  * Over-cancellation can turn the phase through -180 degrees below crossover. Where it does, the
  * loop gain there is the margin. Where it does not, the least distance of the phase from -180
  * degrees below crossover is printed instead.
  let wrapped = loop_deg + 180 - 360*floor((loop_deg + 360)/360)
  let points = length(wrapped)
  let before = wrapped[0,points-2]
  let after = wrapped[1,points-1]
  let below = f[0,points-2] lt fc_hz
  let crossing = (before*after le 0)*(abs(before - after) lt 180)*below
  let crossings = vecmax(crossing)
  if crossings gt 0
    let gm_lf = vecmin(loop_db[0,points-2]*crossing + 1e6*(1 - crossing))
    echo "gm_lf_db_$tag = $&gm_lf"
    set lf_cross = 1
    if gm_lf lt $gm_lf_least
      set gm_lf_least = "$&gm_lf"
    end
  else
    let distance = vecmin(abs(wrapped) + 1e6*(f ge fc_hz))
    echo "lf_phase_distance_deg_$tag = $&distance"
    if distance lt $lf_distance_least
      set lf_distance_least = "$&distance"
    end
  end
  if $index gt 10
    if pm lt $pm_derated
      set pm_derated = "$&pm"
    end
  else
    if $index le 5
      if pm lt $pm_high
        set pm_high = "$&pm"
      end
    else
      if pm lt $pm_low
        set pm_low = "$&pm"
      end
    end
  end
end

echo "pm_high_deg = $pm_high"
echo "pm_low_deg = $pm_low"
echo "pm_derated_deg = $pm_derated"
echo "lf_phase_crossings = $lf_cross"
echo "lf_phase_distance_deg = $lf_distance_least"
if $lf_cross eq 1
  echo "gm_lf_db = $gm_lf_least"
end
.endc
.end
