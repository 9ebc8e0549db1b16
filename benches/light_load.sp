Bodvane output at the lightest load, low range
.include ../cells/bodvane_core.sp
.include ../cells/bodvane_ldo.sp
.include board.inc

vsupply supply 0 {vdd}
vref refsrc 0 {vref}
vrange rangesrc 0 0
xboard supply vin vout refsrc rangesrc bodvane_board
iload vout 0 10u

* OPERATING POINT
* Where Newton, gmin and source stepping all fail (2 of 40 mismatch samples at slow_cold), ngspice
* powers the circuit up for 3 ms, about nine EAOL time constants, and takes the end state. The
* 200 us transient after it fails the run if that state is still moving.
.control
set num_threads=1
optran 1 1 1 100n 3m 0
save vout
op
if abs(v(vout)-1.2) gt 0.1
  echo "Error: VOUT outside regulation at the operating point"
  quit 1
end
let error = 100*(v(vout)-1.2)/1.2
let start = v(vout)
set error_value = "$&error"
set start_value = "$&start"
tran 1u 200u
meas tran final avg v(vout) from=150u to=200u
let drift = 100*abs(final - $start_value)/1.2
if drift gt 0.05
  echo "Error: VOUT drifts $&drift % after the operating point"
  quit 1
end
echo "error_pct_low_10u = $error_value"
echo "drift_pct = $&drift"
.endc
.end
