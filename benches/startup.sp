Bodvane start-up, VIN ramps in 10 us and 2 ms
.include ../cells/bodvane_core.sp
.include ../cells/bodvane_ldo.sp
.include board.inc

* The ramp is a raised cosine, because a sharp corner at its top stopped the fast_cold run on a
* timestep too small.
.param tramp=10u
vsupply supply 0 pwl(0 {0.0000*vdd} {0.1*tramp} {0.0245*vdd} {0.2*tramp} {0.0955*vdd} {0.3*tramp} {0.2061*vdd} {0.4*tramp} {0.3455*vdd} {0.5*tramp} {0.5000*vdd} {0.6*tramp} {0.6545*vdd} {0.7*tramp} {0.7939*vdd} {0.8*tramp} {0.9045*vdd} {0.9*tramp} {0.9755*vdd} {tramp} {1.0000*vdd})
vref refsrc 0 {vref}
vrange rangesrc 0 1.2
xboard supply vin vout refsrc rangesrc bodvane_board
rload vout 0 1.2k

* The step is held to 50 ns, because the fast_hot run at 10 uA stopped on a timestep too small
* at 9 us with 100 ns.
* The load is a resistor drawing the named current at 1.2 V, because a current sink would drive
* VOUT negative before VIN rises. Settling is the last time VOUT is outside 1.2 V +-1.5%, from
* the start of the fast ramp. Overshoot is the peak above 1.2 V over both ramps.
.control
set num_threads=1
save vout
set worst_settle = 0
set worst_overshoot = 0

* FAST RAMP
set tags = ( high_1m high_100u low_10u )
set loads = ( 1.2k 12k 120k )
set ranges = ( 1.2 1.2 0 )
foreach index 1 2 3
  set tag = $tags[$index]
  alter rload $loads[$index]
  alter vrange dc = $ranges[$index]
  tran 10n 400u 0 50n
  let outside = abs(v(vout) - 1.2) gt 0.018
  let settle = 1e6*vecmax(time*outside)
  let overshoot = 100*(vecmax(v(vout)) - 1.2)/1.2
  echo "settle_us_$tag = $&settle"
  echo "overshoot_pct_$tag = $&overshoot"
  if settle gt $worst_settle
    set worst_settle = "$&settle"
  end
  if overshoot gt $worst_overshoot
    set worst_overshoot = "$&overshoot"
  end
end

* SLOW RAMP
* The soft start ends long before a 2 ms ramp does, so the pass device is still in dropout when
* the reference is up. The run lasts 1 ms past the ramp. Its step is held to 200 ns and its
* truncation tolerance to 1, because with the defaults the fast_cold runs stopped on a timestep too
* small as VOUT came out of dropout, at 50 ns steps too.
alterparam tramp=2m
reset
option trtol=1
foreach index 1 2 3
  set tag = slow_$tags[$index]
  alter rload $loads[$index]
  alter vrange dc = $ranges[$index]
  tran 100n 3m 0 200n
  let overshoot = 100*(vecmax(v(vout)) - 1.2)/1.2
  echo "overshoot_pct_$tag = $&overshoot"
  if overshoot gt $worst_overshoot
    set worst_overshoot = "$&overshoot"
  end
end
echo "settle_us = $worst_settle"
echo "overshoot_pct = $worst_overshoot"
.endc
.end
