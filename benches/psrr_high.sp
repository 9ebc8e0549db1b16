Bodvane supply rejection, high range, 20 mA
.include ../cells/bodvane_core.sp
.include board.inc

* REGULATOR
vsupply supply 0 dc {vdd} ac 1
vref refsrc 0 {vref}
vrange rangesrc 0 1.2
xboard supply vin vinf vout refsrc rangesrc fb fb vx vx bodvane_open_board
iload vout 0 20m

* QUIET VINF
* rlink ties VINF to the die's VIN. The second run swaps the two resistors, so VINF hangs on its
* own copy of the supply path with no ripple and the feedforward path stops cancelling.
vquiet quiet 0 {vdd}
xquiet quiet quiet_die bodvane_supply
rlink vin vinf 1m
rquiet quiet_die vinf 1g

.control
set num_threads=1
optran 1 1 1 0 0 0
save vin vout vinf xboard.xdut.xd @n.xboard.xdut.xpass.xmr.nsg13_hv_pmos[ids] @n.xboard.xdut.xpass.xmp.nsg13_hv_pmos[ids]
op
if abs(v(vout)-1.2) gt 0.1
  echo "Error: VOUT outside regulation at the operating point"
  quit 1
end
let error = 100*abs(v(vout)-1.2)/1.2
let ix_ratio = 800*@n.xboard.xdut.xpass.xmr.nsg13_hv_pmos[ids]/@n.xboard.xdut.xpass.xmp.nsg13_hv_pmos[ids]
echo "vout_error_pct = $&error"
echo "ix_density_ratio = $&ix_ratio"

* RIPPLE PATH
ac dec 20 1k 100meg
let rej = db(v(vin)/v(vout))
meas ac rej_10k_1m_db min rej from=10k to=1meg
meas ac rej_100k_db find rej at=100k
meas ac rej_1m_db find rej at=1meg
meas ac rej_10m_db find rej at=10meg
set full_100k = "$&rej_100k_db"
set full_1m = "$&rej_1m_db"

* FEEDFORWARD SHARE
alter rlink 1g
alter rquiet 1m
op
ac dec 20 1k 100meg
let rej_quiet = db(v(vin)/v(vout))
meas ac quiet_100k find rej_quiet at=100k
meas ac quiet_1m find rej_quiet at=1meg
let share_100k = $full_100k - quiet_100k
let share_1m = $full_1m - quiet_1m
echo "ff_share_100k_db = $&share_100k"
echo "ff_share_1m_db = $&share_1m"
.endc
.end
