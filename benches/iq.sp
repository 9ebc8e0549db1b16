Bodvane quiescent current at full load, both ranges
.include ../cells/bodvane_core.sp
.include ../cells/bodvane_ldo.sp
.include board.inc

vsupply supply 0 {vdd}
vref refsrc 0 {vref}
vrange rangesrc 0 1.2
xboard supply vin vout refsrc rangesrc bodvane_board
iload vout 0 20m

* The quiescent current is the supply current less the load, averaged over the last 10 us of a
* 20 us transient, so that it does not rest on an operating point alone.
.control
set num_threads=1
optran 1 1 1 0 0 0
save vout vsupply#branch
set tags = ( high low )
set figures = ( high_ua low_ua )
set loads = ( 20m 2m )
foreach index 1 2
  set tag = $tags[$index]
  alter iload dc = $loads[$index]
  if $index eq 2
    alter vrange dc = 0
  end
  tran 10n 20u 10u
  let supply_ua = -1e6*mean(i(vsupply))
  let quiescent = supply_ua - 1e6*$loads[$index]
  let vout_mean = mean(v(vout))
  echo "vout_v_$tag = $&vout_mean"
  set figure = $figures[$index]
  echo "$figure = $&quiescent"
end
.endc
.end
