Bodvane supply rejection, low range, 1 mA
.include ../cells/bodvane_core.sp
.include ../cells/bodvane_ldo.sp
.include board.inc

vsupply supply 0 dc {vdd} ac 1
vref refsrc 0 {vref}
vrange rangesrc 0 0
xboard supply vin vout refsrc rangesrc bodvane_board
iload vout 0 1m

.control
set num_threads=1
optran 1 1 1 0 0 0
save vin vout
op
if abs(v(vout)-1.2) gt 0.1
  echo "Error: VOUT outside regulation at the operating point"
  quit 1
end
let error = 100*abs(v(vout)-1.2)/1.2
echo "vout_error_pct = $&error"

ac dec 20 1k 100meg
let rej = db(v(vin)/v(vout))
meas ac rej_10k_1m_db min rej from=10k to=1meg
meas ac rej_100k_db find rej at=100k
meas ac rej_1m_db find rej at=1meg
meas ac rej_10m_db find rej at=10meg
.endc
.end
