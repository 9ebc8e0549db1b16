Bodvane whole macro supply rejection, both ranges
.include board.inc

vsupply supply 0 dc {vdd} ac 1
vref refsrc 0 {vref}
vrange rangesrc 0 1.2
xboard supply vin vout refsrc rangesrc bodvane_board
iload vout 0 20m

.control
set num_threads=1
optran 1 1 1 0 0 0
save vin vout

* HIGH RANGE, 20 MA
op
if abs(v(vout)-1.2) gt 0.1
  echo "Error: VOUT outside regulation at the high range's operating point"
  quit 1
end
let error_high = 100*abs(v(vout)-1.2)/1.2
echo "vout_error_high_pct = $&error_high"
ac dec 20 1k 100meg
let rej = db(v(vin)/v(vout))
meas ac high_band_db min rej from=10k to=1meg
meas ac high_10m_db find rej at=10meg

* LOW RANGE, 1 MA
alter vrange dc = 0
alter iload dc = 1m
op
if abs(v(vout)-1.2) gt 0.1
  echo "Error: VOUT outside regulation at the low range's operating point"
  quit 1
end
let error_low = 100*abs(v(vout)-1.2)/1.2
echo "vout_error_low_pct = $&error_low"
ac dec 20 1k 100meg
let rej = db(v(vin)/v(vout))
meas ac low_band_db min rej from=10k to=1meg
.endc
.end
