Bodvane load release, 20 to 0.1 mA in 1 us, high range
.include ../cells/bodvane_core.sp
.include ../cells/bodvane_ldo.sp
.include board.inc

vsupply supply 0 {vdd}
vref refsrc 0 {vref}
vrange rangesrc 0 1.2
xboard supply vin vout refsrc rangesrc bodvane_board
iload vout 0 pwl(0 20m 20u 20m 21u 0.1m 2m 0.1m)

* RUN
* Ix follows the load only through EAOL and VXL, so the run lasts several of their time
* constants (0.32 and 0.16 ms). A held-on pass device would show as a steady rise.
* Where Newton, gmin and source stepping all fail (5 of 40 mismatch samples at slow_cold), ngspice
* powers the circuit up for 3 ms and takes the end state. The run fails if VOUT still moves
* before the release.
.control
set num_threads=1
optran 1 1 1 100n 3m 0
save vout
tran 20n 2m 0 200n
meas tran early find v(vout) at=2u
meas tran before find v(vout) at=19u
let drift = 100*abs(before - early)/1.2
if drift gt 0.05
  echo "Error: VOUT drifts $&drift % before the release"
  quit 1
end
meas tran peak max v(vout) from=20u to=2m
meas tran final avg v(vout) from=1.9m to=2m
let overshoot = 1e3*(peak - final)
let peak_error = 100*(peak - 1.2)/1.2
let final_error = 100*abs(final - 1.2)/1.2
echo "overshoot_mv = $&overshoot"
echo "peak_error_pct = $&peak_error"
echo "final_error_pct = $&final_error"
.endc
.end
