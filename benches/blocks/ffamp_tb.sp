ldo_ffamp testbench

* CORNER
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.55 vref=0.9 ibias=1u
.temp 27

.include ../../cells/ldo_ffamp.sp
.options method=gear reltol=1e-4

* SUPPLY, OUTPUT AND BIAS STAND-INS
* Only the block's own supply current passes vsup. MR, MI and the IBP stand-in
* draw from vin directly.
vin vin 0 dc {vdd} ac 0
vsup vin vinf 0
vout vout 0 1.2
veao eao0 0 dc 0.65 ac 0
vstep eao eao0 dc 0 pwl(0 0 1 0)
iibn ibn 0 {ibias}
iibp vin ibp {ibias}

* REPLICA AND INJECTION LOAD
vmr vin mrs 0
xmr xd vx mrs vin sg13_hv_pmos w=10u l=0.4u ng=2               ; two pass-device fingers, N = 800
xmi mid vx vin vin sg13_hv_pmos w=5u l=0.4u ng=1               ; injection device of the driver
vmid mid 0 0.5
cxd xd 0 100f                                                  ; wire estimate
cvx vx 0 100f                                                  ; wire estimate

* LOOP PROBE AT VX
vprobe vxo vx dc 0 ac 0
iprobe 0 vxo dc 0 ac 0

xff vinf 0 vout eao vxo xd ibn ibp vin 0 ldo_ffamp                ; high range

* MN1 FOR THE EAO LEVELS
xmn1 dmn1 gmn1 0 0 sg13_hv_nmos w=30u l=1u ng=6
vdmn1 dmn1 0 0.5
vgmn1 gmn1 0 0.6

.control
set num_threads=1
op
let tmp = v(vin)
set vddval = "$&tmp"

* EAO FOR EACH LOAD
* MN1 carries 1.625 ILOAD/400 at 1.45 V, so each level is MN1's gate at that current.
dc vgmn1 0.2 1.1 0.002
let imn1 = -i(vdmn1)
meas dc eao_l10u when imn1=40.625n
meas dc eao_h100u when imn1=406.25n
meas dc eao_l2m when imn1=8.125u
meas dc eao_h20m when imn1=81.25u
let eaos = vector(4)
let eaos[0] = eao_l10u
let eaos[1] = eao_h100u
let eaos[2] = eao_l2m
let eaos[3] = eao_h20m
meas dc eao_l200u when imn1=812.5n
let steps = vector(4)
let steps[0] = eao_l200u
let steps[1] = eao_l2m
let steps[2] = eao_l2m
let steps[3] = eao_h20m
set levelplot = $curplot

* EAOL DC ERROR
dc veao 0.3 0.9 0.01
let err = abs(v(xff.eaol) - v(eao))*1e3
meas dc eaol_error_mv max err

* EAOL CORNER
alter veao acmag = 1
let tmp = {$levelplot}.eaos[0]
alter veao dc = $&tmp
ac dec 20 0.1 100k
meas ac eaol_corner_hz_low when vdb(xff.eaol)=-3
let tmp = {$levelplot}.eaos[1]
alter veao dc = $&tmp
ac dec 20 0.1 100k
meas ac eaol_corner_hz_high when vdb(xff.eaol)=-3
alter veao acmag = 0

* PER LOAD
* Loads run in the order l10u h100u l2m h20m, and the supply gain is checked
* from index 2 on.
set index = 0
foreach name l10u h100u l2m h20m
  let tmp = {$levelplot}.eaos[$index]
  alter veao dc = $&tmp
  op
  let eao_v = v(eao)
  let ix_ua = i(vmr)*1e6
  let sink_ua = @n.xff.xns.nsg13_hv_nmos[ids]*1e6
  let xd_offset_mv = (v(xd) - v(vout))*1e3
  let isup_ua = i(vsup)*1e6
  let vx_v = v(vx)
  let aint = @n.xmr.nsg13_hv_pmos[gm]/@n.xmr.nsg13_hv_pmos[gds]
  set aintval = "$&aint"
  echo "eao_v_$name = $&eao_v"
  echo "ix_ua_$name = $&ix_ua"
  echo "sink_ua_$name = $&sink_ua"
  echo "vx_v_$name = $&vx_v"
  echo "xd_offset_mv_$name = $&xd_offset_mv"
  echo "isup_ua_$name = $&isup_ua"
  echo "aint_$name = $&aint"

  * Tian's voltage and current injections, combined as in Middlebrook's
  * double injection, so T is positive at low frequency.
  alter vprobe acmag = 1
  ac dec 40 10 1g
  let tv = -v(vxo)/v(vx)
  set tvplot = $curplot
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 10 1g
  let iload = i(vprobe)
  let ti = (1 - iload)/iload
  let tv = {$tvplot}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac fc_hz when loop_db=0 fall=1
  meas ac phase_fc find loop_deg at=fc_hz
  let pm = 180 + phase_fc
  let fcv = fc_hz
  let dc_gain = loop_db[0]
  let fstart = 3*fc_hz
  meas ac hf_peak_db max loop_db from=$&fstart to=1g
  echo "fc_hz_$name = $&fcv"
  echo "pm_deg_$name = $&pm"
  echo "loop_dc_db_$name = $&dc_gain"
  echo "loop_peak_above_3fc_db_$name = $&hf_peak_db"
  alter iprobe acmag = 0

  if $index >= 2
    alter vin acmag = 1
    ac dec 10 10k 10meg
    let gain = mag(v(vx)/v(vin))
    let phase = 180/pi*cph(v(vx)/v(vin))
    meas ac g100k find gain at=100k
    meas ac g1m find gain at=1meg
    meas ac p1m find phase at=1meg
    let aint = $aintval
    let ideal = 1 + 1/aint
    let err100k = 100*(g100k/ideal - 1)
    let err1m = 100*(g1m/ideal - 1)
    echo "vx_gain_100k_$name = $&g100k"
    echo "vx_gain_1m_$name = $&g1m"
    echo "vx_gain_ideal_$name = $&ideal"
    echo "vx_gain_error_100k_pct_$name = $&err100k"
    echo "vx_gain_error_1m_pct_$name = $&err1m"
    echo "vx_phase_1m_deg_$name = $&p1m"
    alter vin acmag = 0
  end
  let next = $index + 1
  set index = "$&next"
end

* OPERATING POINT AT 20 MA
let tmp = {$levelplot}.eaos[3]
alter veao dc = $&tmp
op
foreach dev xbp xcb1 xcb2 xns xnf xnc xnt xntf xnr xnrf xnip xnim xnml xncl xnmr xncr
  let ids = @n.xff.{$dev}.nsg13_hv_nmos[ids]*1e6
  let vds = @n.xff.{$dev}.nsg13_hv_nmos[vds]
  let vdss = @n.xff.{$dev}.nsg13_hv_nmos[vdss]
  echo "op_$dev: ids_ua $&ids vds $&vds vdsat $&vdss"
end
foreach dev xbn xcbs xpb1 xpb2 xpfl xpfr xpcl xpcr
  let ids = @n.xff.{$dev}.nsg13_hv_pmos[ids]*1e6
  let vds = @n.xff.{$dev}.nsg13_hv_pmos[vds]
  let vdss = @n.xff.{$dev}.nsg13_hv_pmos[vdss]
  echo "op_$dev: ids_ua $&ids vds $&vds vdsat $&vdss"
end

* EAOL SETTLING
* Each range takes a tenfold load step at 1 ms and back at 31 ms (0.2 to 2 mA
* low, 2 to 20 mA high). Settling is counted to within 2 mV of the level EAOL
* holds at the end of its own phase.
set index = 0
foreach range low high
  let lo = {$levelplot}.steps[2*$index]
  let hi = {$levelplot}.steps[2*$index + 1]
  let amp = hi - lo
  alter veao dc = $&lo
  alter @vstep[pwl] = [ 0 0 1m 0 1.001m $&amp 31m $&amp 31.001m 0 ]
  tran 20u 61m
  meas tran eaol_up find v(xff.eaol) at=30.9m
  meas tran eaol_down find v(xff.eaol) at=60.9m
  let err_up = abs(v(xff.eaol) - eaol_up)
  let err_down = abs(v(xff.eaol) - eaol_down)
  meas tran t_up when err_up=2m fall=last
  meas tran t_down when err_down=2m fall=last
  let settle_up = (t_up - 1m)*1e3
  let settle_down = (t_down - 31m)*1e3
  echo "eaol_settle_ms_up_$range = $&settle_up"
  echo "eaol_settle_ms_down_$range = $&settle_down"
  let next = $index + 1
  set index = "$&next"
end
.endc
.end
