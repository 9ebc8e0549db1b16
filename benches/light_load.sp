Bodvane output at the lightest load, low range
.include ../cells/bodvane_core.sp
.include ../cells/bodvane_ldo.sp
.include board.inc

vsupply supply 0 {vdd}
vref refsrc 0 {vref}
vrange rangesrc 0 0
xboard supply vin vout refsrc rangesrc bodvane_board
iload vout 0 10u

.control
set num_threads=1
optran 1 1 1 0 0 0
save vout
op
let error = 100*(v(vout)-1.2)/1.2
echo "error_pct_low_10u = $&error"
.endc
.end
