Bodvane output accuracy over load, both ranges
.include ../cells/bodvane_core.sp
.include ../cells/bodvane_ldo.sp
.include board.inc

vsupply supply 0 {vdd}
vref refsrc 0 {vref}
vrange rangesrc 0 1.2
xboard supply vin vout refsrc rangesrc bodvane_board
iload vout 0 20m

.control
set num_threads=1
optran 1 1 1 0 0 0
save vout
set worst = 0

* The first four loads are in the high range, the last four in the low range.
set tags = ( high_100u high_1m high_5m high_20m low_10u low_100u low_1m low_2m )
set loads = ( 100u 1m 5m 20m 10u 100u 1m 2m )
foreach index 1 2 3 4 5 6 7 8
  set tag = $tags[$index]
  alter iload dc = $loads[$index]
  if $index eq 5
    alter vrange dc = 0
  end
  op
  let error = 100*(v(vout)-1.2)/1.2
  echo "error_pct_$tag = $&error"
  if abs(error) gt $worst
    let size = abs(error)
    set worst = "$&size"
  end
end

echo "vout_error_pct = $worst"
.endc
.end
