Bodvane error amplifier alone, input-referred supply gain from VIN to EAO

* SUPPLIES AND BIAS
vvin vin 0 {vdd} ac 0
vea_supply vin vin_ea 0
iibias vin ib {ibias}
vrange range_source 0 1.2
rrange range_source range 1k

* INPUTS
* FB sits on the divider's 75 kOhm at the reference level. The amplifier's balance reference puts
* EAO at MN1's operating level with both inputs equal, so this holds its DC point without a loop.
vref_source vref_source 0 {vref} ac 0
rref vref_source vref 1k
vfb_source fb_source 0 {vref} ac 0
rfb fb_source fb 75k

* BIAS DISTRIBUTOR
xbias vin 0 ib range rh rhb ibn ibp ibn_drv ibp_drv ibn_ff ibp_ff ldo_bias

* OTHER BIAS LOADS
* The driver's and feedforward amplifier's outputs end in copies of their own diodes.
xdrv_ibn ibn_drv ibn_drv vin vin sg13_hv_pmos w=4u l=2u
xdrv_ibp ibp_drv ibp_drv 0 0 sg13_hv_nmos w=1u l=2u
xff_ibn ibn_ff ibn_ff vin vin sg13_hv_pmos w=10u l=1u ng=2
xff_ibp ibp_ff ibp_ff 0 0 sg13_hv_nmos w=10u l=4u ng=10

xdut vin_ea 0 vref fb eao ibn ibp rh rhb ldo_ea

* LOAD
* MN1 as in the driver, its drain held by a DC source, and the EAO wire estimate.
vmn1_drain mn1_drain 0 0.5
xmn1 mn1_drain eao 0 0 sg13_hv_nmos w=30u l=1u ng=6
cwire eao 0 120f

.control
set num_threads=1
save eao vref fb vin vea_supply#branch vmn1_drain#branch
set worst = -1000
foreach range high low
  strcmp is_high $range high
  if $is_high ne 0
    alter vrange dc = 0
  end

  * OPERATING POINT
  set before = $curplot
  op
  strcmp unchanged $curplot $before
  if $unchanged eq 0
    echo "Error: no operating point in the $range range"
    quit 1
  end
  let eao_v = v(eao)
  let mn1_ua = -1e6*i(vmn1_drain)
  let iq_ua = 1e6*i(vea_supply)
  echo "eao_v_$range = $&eao_v"
  echo "mn1_ua_$range = $&mn1_ua"
  echo "iq_ua_$range = $&iq_ua"

  * DIFFERENTIAL GAIN
  alter vref_source acmag = 0.5
  alter vfb_source acmag = 0.5
  alter vfb_source acphase = 180
  ac dec 20 10 100meg
  let diff_gain_db = db(v(eao)/(v(vref) - v(fb)))
  meas ac gain_db find diff_gain_db at=10
  meas ac ugf_hz when diff_gain_db=0 fall=1
  echo "gain_db_$range = $&gain_db"
  echo "ugf_hz_$range = $&ugf_hz"
  set diff_plot = $curplot

  * SUPPLY GAIN
  alter vref_source acmag = 0
  alter vfb_source acmag = 0
  alter vvin acmag = 1
  ac dec 20 10 100meg
  let supply_gain = db(v(eao)/v(vin)) - {$diff_plot}.diff_gain_db
  meas ac supply_gain_worst max supply_gain from=10 to=1meg
  meas ac supply_gain_100k find supply_gain at=100k
  echo "supply_gain_db_$range = $&supply_gain_worst"
  echo "supply_gain_db_100k_$range = $&supply_gain_100k"
  if supply_gain_worst gt $worst
    set worst = "$&supply_gain_worst"
  end
  alter vvin acmag = 0
end

echo "supply_gain_db = $worst"
quit 0
.endc
.end
