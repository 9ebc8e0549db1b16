Bodvane supply rejection, low range, 1 mA
.include ../cells/bodvane_core.sp
.include ../cells/bodvane_ldo.sp
.include board.inc

vsupply supply 0 dc {vdd} ac 1
vref refsrc 0 {vref}
vrange rangesrc 0 0
xboard supply vin vout refsrc rangesrc bodvane_board
iload vout 0 1m

* CROSSED RANGE
* A second regulator whose feedforward amplifier keeps the high range's setting, for the
* rejection that the range switch gains.
vsupply_crossed supply_crossed 0 dc {vdd} ac 1
vrange_crossed rangesrc_crossed 0 0
xcrossed supply_crossed vin_crossed vout_crossed refsrc rangesrc_crossed bodvane_crossed_board
iload_crossed vout_crossed 0 1m

.control
set num_threads=1
optran 1 1 1 0 0 0
save vin vout vin_crossed vout_crossed
op
if abs(v(vout)-1.2) gt 0.1
  echo "Error: VOUT outside regulation at the operating point"
  quit 1
end
if abs(v(vout_crossed)-1.2) gt 0.1
  echo "Error: crossed VOUT outside regulation at the operating point"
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
let rej_crossed = db(v(vin_crossed)/v(vout_crossed))
meas ac crossed_10k_1m_db min rej_crossed from=10k to=1meg
meas ac crossed_1m_db find rej_crossed at=1meg
let range_gain_band = rej_10k_1m_db - crossed_10k_1m_db
let range_gain_1m = rej_1m_db - crossed_1m_db
echo "range_gain_band_db = $&range_gain_band"
echo "range_gain_1m_db = $&range_gain_1m"
.endc
.end
