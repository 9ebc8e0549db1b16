Bodvane load release, 20 to 0.1 mA in 1 us, high range
.include ../cells/bodvane_core.sp
.include ../cells/bodvane_ldo.sp
.include board.inc

vsupply supply 0 {vdd}
vref refsrc 0 {vref}
vrange rangesrc 0 1.2
xboard supply vin vout refsrc rangesrc bodvane_board
iload vout 0 pwl(0 20m 20u 20m 21u 0.1m 6m 0.1m)

* RUN
* After the release Ix falls to its floor through EAOL (about 0.45 ms at the slow corner), and the
* feedforward amplifier then recovers at its floor currents, so a pass device held on by the
* injection can start to climb after VOUT has looked quiet for a millisecond. The run lasts 6 ms,
* more than ten EAOL time constants, and fails if VOUT moves by more than 0.5 mV over its last
* millisecond. A held-on pass device climbs about a thousand times faster. The slow settling of Ix
* itself moves VOUT by about 0.2 mV/ms at 6 ms at slow_cold.
* Where Newton, gmin and source stepping all fail, ngspice powers the circuit up for 3 ms and
* takes the end state, and the run fails if VOUT still moves before the release.
.control
set num_threads=1
optran 1 1 1 100n 3m 0
save vout @n.xboard.xdut.xcore.xpass.xmr.nsg13_hv_pmos[ids]
tran 50n 6m 0 500n
meas tran early find v(vout) at=2u
meas tran before find v(vout) at=19u
let drift = 100*abs(before - early)/1.2
if drift gt 0.05
  echo "Error: VOUT drifts $&drift % before the release"
  quit 1
end

* SETTLED END
meas tran tail_start avg v(vout) from=5m to=5.1m
meas tran tail_end avg v(vout) from=5.9m to=6m
let slope = 1e3*(tail_end - tail_start)/0.9
echo "end_slope_mv_per_ms = $&slope"
if abs(slope) gt 0.5
  echo "Error: VOUT still moves $&slope mV/ms at the end of the run"
  quit 1
end

* FIGURES
meas tran peak max v(vout) from=20u to=6m
let ix = @n.xboard.xdut.xcore.xpass.xmr.nsg13_hv_pmos[ids]
let length_ix = length(ix)
let ix_end = 1e6*abs(ix[length_ix - 1])
let peak_error = 100*(peak - 1.2)/1.2
let final_error = 100*abs(tail_end - 1.2)/1.2
let overshoot = 1e3*(peak - tail_end)
echo "ix_end_ua = $&ix_end"
echo "overshoot_mv = $&overshoot"
echo "peak_error_pct = $&peak_error"
echo "final_error_pct = $&final_error"
.endc
.end
