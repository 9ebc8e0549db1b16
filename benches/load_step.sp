Bodvane load step, 2 to 20 mA in 1 us, high range
.include ../cells/bodvane_core.sp
.include ../cells/bodvane_ldo.sp
.include board.inc

vsupply supply 0 {vdd}
vref refsrc 0 {vref}
vrange rangesrc 0 1.2
xboard supply vin vout refsrc rangesrc bodvane_board
iload vout 0 pwl(0 2m 20u 2m 21u 20m 120u 20m 121u 2m 220u 2m)

.control
set num_threads=1
optran 1 1 1 0 0 0
save vout
tran 5n 220u 0 20n
meas tran before find v(vout) at=19u
meas tran low min v(vout) from=20u to=120u
meas tran loaded find v(vout) at=119u
meas tran high max v(vout) from=120u to=220u
let undershoot = 1e3*(before - low)
let overshoot = 1e3*(high - loaded)
echo "undershoot_mv = $&undershoot"
echo "overshoot_mv = $&overshoot"
.endc
.end
