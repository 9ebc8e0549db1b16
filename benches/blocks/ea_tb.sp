ldo_ea error amplifier testbench

* CORNER
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.55 vref=0.9 ibias=1u
.temp 27

.options method=gear reltol=1e-4
.csparam vref_v={vref}
.csparam ibias_a={ibias}
.include ../../cells/ldo_ea.sp
.include ../../cells/ldo_bias.sp

* SUPPLY
vsup supply 0 {vdd} ac 0
lsup supply supply_wire 1n
rsup supply_wire vin 0.1
vsup_ea vin vin_ea 0 $ the amplifier's own supply current

* INPUTS
vref_src vref_src 0 {vref} ac 1
rref vref_src vref 1k
vfb_src fb_src 0 {vref} ac 0
rfb fb_src fb 75k $ divider source impedance

* BIAS
ibias_src vin ib {ibias}
vrange range_src 0 1.2
rrange range_src range 1k
xbias vin 0 ib range rh rhb ibn ibp ibn_drv ibp_drv ibn_ff ibp_ff ldo_bias

* OTHER BIAS LOADS
* The driver's and the feedforward amplifier's outputs end in copies of those blocks' own
* diodes, so every bias branch carries its current and couples to VIN as in the core.
xdrv_ibn ibn_drv ibn_drv vin vin sg13_hv_pmos w=4u l=2u
xdrv_ibp ibp_drv ibp_drv 0 0 sg13_hv_nmos w=1u l=2u
xff_ibn ibn_ff ibn_ff vin vin sg13_hv_pmos w=10u l=1u ng=2
xff_ibp ibp_ff ibp_ff 0 0 sg13_hv_nmos w=10u l=4u ng=10

xea vin_ea 0 vref fb eao ibn ibp rh rhb ldo_ea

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
    alter vrange dc = 0
  end

  * OPERATING POINT
  op
  let eao_balanced_v = v(eao)
  let iq_ua = i(vsup_ea)*1e6 - ibias_a*1e6
  echo eao_balanced_v_$range = $&eao_balanced_v
  echo iq_ua_$range = $&iq_ua

  * GAIN
  ac dec 20 1k 1g
  meas ac gain_db find vdb(eao) at=1k
  let level_3db = gain_db - 3
  meas ac f3db_hz when vdb(eao)=level_3db fall=1
  echo gain_db_$range = $&gain_db
  echo f3db_hz_$range = $&f3db_hz
  set gain_plot = $curplot

  * SUPPLY REJECTION
  * The supply gain is divided by the gain from VREF at the same frequency.
  alter vref_src ac = 0
  alter vsup ac = 1
  ac dec 20 1k 1g
  let supply_gain = db(v(eao)/{$gain_plot}.v(eao))
  meas ac supply_gain_db_1k find supply_gain at=1k
  meas ac supply_gain_db_100k find supply_gain at=100k
  meas ac supply_gain_db_1m find supply_gain at=1meg
  meas ac supply_gain_db_worst max supply_gain from=1k to=1meg
  echo supply_gain_db_1k_$range = $&supply_gain_db_1k
  echo supply_gain_db_100k_$range = $&supply_gain_db_100k
  echo supply_gain_db_1m_$range = $&supply_gain_db_1m
  echo supply_gain_db_worst_$range = $&supply_gain_db_worst
  alter vsup ac = 0

  * INPUT-REFERRED SUPPLY REJECTION
  * EAO per volt of VIN over EAO per volt across the input pins, both from 10 Hz.
  alter vref_src acmag = 0.5
  alter vfb_src acmag = 0.5
  alter vfb_src acphase = 180
  ac dec 20 10 10meg
  let diff_gain = v(eao)/(v(vref) - v(fb))
  set diff_plot = $curplot
  alter vref_src ac = 0
  alter vfb_src acmag = 0
  alter vsup ac = 1
  ac dec 20 10 10meg
  let vin_gain = v(eao)/v(vin)
  let vin_gain_db = db(vin_gain)
  let diff_gain_db = db({$diff_plot}.diff_gain)
  let vin_rejection = vin_gain_db - diff_gain_db
  meas ac vin_rejection_worst max vin_rejection from=10 to=1meg
  meas ac vin_gain_db_100k find vin_gain_db at=100k
  meas ac vin_gain_db_1m find vin_gain_db at=1meg
  meas ac diff_gain_db_100k find diff_gain_db at=100k
  meas ac diff_gain_db_1m find diff_gain_db at=1meg
  echo ea_vin_rejection_db_$range = $&vin_rejection_worst
  echo ea_vin_gain_db_100k_$range = $&vin_gain_db_100k
  echo ea_vin_gain_db_1m_$range = $&vin_gain_db_1m
  echo ea_diff_gain_db_100k_$range = $&diff_gain_db_100k
  echo ea_diff_gain_db_1m_$range = $&diff_gain_db_1m
  set vin_rejection_{$range} = "$&vin_rejection_worst"
  alter vsup ac = 0
  alter vref_src ac = 1

  * DC TRANSFER
  * MN1's current marks the EAO levels: 100 uA for the offset, 30 nA and the
  * range top for the gain at both ends.
  dc vfb_src 0.85 0.95 0.05m
  let imn1 = -i(vmn1_drain)
  let gain = -deriv(v(eao))
  let gain_db_curve = db(gain)
  meas dc fb_at_100u find v(fb) when imn1=100u
  meas dc gain_db_bottom find gain_db_curve when imn1=30n
  if $high_range = 1
    meas dc gain_db_top find gain_db_curve when imn1=300u
  else
    meas dc gain_db_top find gain_db_curve when imn1=30u
  end
  meas dc eao_at_100u find v(eao) when imn1=100u
  let offset_mv = (fb_at_100u - vref_v)*1e3
  echo offset_mv_$range = $&offset_mv
  echo eao_at_100u_v_$range = $&eao_at_100u
  echo gain_db_bottom_$range = $&gain_db_bottom
  echo gain_db_top_$range = $&gain_db_top
end

let vin_rejection = $vin_rejection_high
if $vin_rejection_low > $vin_rejection_high
  let vin_rejection = $vin_rejection_low
end
echo ea_vin_rejection_db = $&vin_rejection
.endc

.end
