ldo_ea error amplifier testbench

* CORNER
* Typical is set here. For the other corners rewrite these five lines, for
* example mos_ss, res_wcs, cap_wcs, vin_v=1.45 and -20 C for slow_cold.
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vin_v=1.55
.temp 27

.include ../../cells/ldo_ea.sp

* SUPPLY AND INPUTS
vsup vsup 0 {vin_v} ac 0
lsup vsup vsup_series 1n
rsup vsup_series vin 0.1
vref_src vref_src 0 0.9 ac 1
rref vref_src vref 1k
vfb fb 0 0.9
ibn vin ibn 2u
erh rh 0 vin 0 1
erhb rhb 0 vin 0 0

xea vin 0 vref fb eao ibn rh rhb ldo_ea

* LOAD
vmn1_drain mn1_drain 0 0.5
xmn1 mn1_drain eao 0 0 sg13_hv_nmos w=30u l=1u ng=6
cwire eao 0 50f $ wire estimate

.control
set num_threads=1
foreach high_range 1 0
  set range = high
  if $high_range = 0
    set range = low
    alter ibn dc = 0.5u
    alter erh gain = 0
    alter erhb gain = 1
  end

  op
  let eao_balanced_v = v(eao)
  let iq_ua = -i(vsup)*1e6
  let ibn_pin_v = v(ibn)
  echo eao_balanced_v_$range = $&eao_balanced_v
  echo iq_ua_$range = $&iq_ua
  echo ibn_pin_v_$range = $&ibn_pin_v

  ac dec 20 1k 1g
  meas ac gain_db find vdb(eao) at=1k
  let level_3db = gain_db - 3
  meas ac f3db_hz when vdb(eao)=level_3db fall=1
  echo gain_db_$range = $&gain_db
  echo f3db_hz_$range = $&f3db_hz

  alter vref_src ac = 0
  alter vfb ac = 1
  ac lin 1 100k 100k
  let cin_fb_ff = -imag(i(vfb))/(2*pi*100e3)*1e15
  echo cin_fb_ff_$range = $&cin_fb_ff
  alter vfb ac = 0
  alter vsup ac = 1
  ac dec 10 1k 10meg
  meas ac vin_to_eao_db_1k find vdb(eao) at=1k
  meas ac vin_to_eao_db_1meg find vdb(eao) at=1meg
  echo vin_to_eao_db_1k_$range = $&vin_to_eao_db_1k
  echo vin_to_eao_db_1meg_$range = $&vin_to_eao_db_1meg
  alter vsup ac = 0
  alter vref_src ac = 1

  dc vfb 0.8 1.0 0.1m
  let gain = -deriv(v(eao))
  meas dc fb_at_050 find v(fb) when v(eao)=0.5
  meas dc fb_at_095 find v(fb) when v(eao)=0.95
  meas dc gain_at_050 find gain when v(eao)=0.5
  meas dc gain_at_095 find gain when v(eao)=0.95
  meas dc gain_at_045 find gain when v(eao)=0.45
  meas dc gain_at_100 find gain when v(eao)=1.0
  meas dc gain_min min gain from=fb_at_095 to=fb_at_050
  meas dc gain_max max gain from=fb_at_095 to=fb_at_050
  let gain_db_at_050 = db(gain_at_050)
  let gain_db_at_095 = db(gain_at_095)
  let gain_db_at_045 = db(gain_at_045)
  let gain_db_at_100 = db(gain_at_100)
  let gain_spread_db = db(gain_max/gain_min)
  let offset_mv_at_050 = (0.9 - fb_at_050)*1e3
  let offset_mv_at_095 = (0.9 - fb_at_095)*1e3
  echo gain_db_at_050_$range = $&gain_db_at_050
  echo gain_db_at_095_$range = $&gain_db_at_095
  echo gain_db_at_045_$range = $&gain_db_at_045
  echo gain_db_at_100_$range = $&gain_db_at_100
  echo gain_spread_db_$range = $&gain_spread_db
  echo offset_mv_at_050_$range = $&offset_mv_at_050
  echo offset_mv_at_095_$range = $&offset_mv_at_095
end
.endc

.end
