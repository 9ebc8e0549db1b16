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

* HIGH RANGE
foreach load 100u 1m 5m 20m
  alter iload dc = $load
  op
  let error = 100*(v(vout)-1.2)/1.2
  echo "error_pct_high_$load = $&error"
  if abs(error) gt $worst
    let size = abs(error)
    set worst = "$&size"
  end
end

* LOW RANGE
alter vrange dc = 0
foreach load 10u 100u 1m 2m
  alter iload dc = $load
  op
  let error = 100*(v(vout)-1.2)/1.2
  echo "error_pct_low_$load = $&error"
  if abs(error) gt $worst
    let size = abs(error)
    set worst = "$&size"
  end
end

echo "vout_error_pct = $worst"
.endc
.end
