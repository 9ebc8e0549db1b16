ldo_ffamp testbench
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../../cells/ldo_ffamp.sp
.param vin=1.55
.temp 27
.options method=gear reltol=1e-4

* SUPPLIES AND STIMULUS
vin vinf 0 dc {vin} ac 0
vsup vinf vinfb 0
vout vout 0 1.2
veao eao 0 0.7
iibn vinf ibn 1u
vrh rh 0 {vin}
vrhb rhb 0 0

* REPLICA, INJECTION GATE, WIRES
vmr vinf mrs 0
xmr xd vx mrs vinf sg13_hv_pmos w=10u l=0.4u ng=1             $ one pass-device finger
xmi mid vx vinf vinf sg13_hv_pmos w=5u l=0.4u ng=1             $ injection device of the driver
vmid mid 0 0.5
cxd xd 0 100f                                                  $ wire estimate
cvx vx 0 100f                                                  $ wire estimate

* LOOP PROBE
* Tian's method at VX, with vprobe in series and iprobe into the driving side.
vprobe vxa vx dc 0 ac 0
iprobe 0 vxa dc 0 ac 0

xff vinfb 0 vout eao vxa xd ibn rh rhb ldo_ffamp

.control
set num_threads=1
save all @n.xff.xns.nsg13_hv_nmos[ids]

* EAO FOR EACH TRACKING CURRENT
dc veao 0.3 1.05 0.002
let ixs = @n.xff.xns.nsg13_hv_nmos[ids]
meas dc eao_l10u when ixs=12.5e-9
meas dc eao_h100u when ixs=125e-9
meas dc eao_l2m when ixs=2.5e-6
meas dc eao_h20m when ixs=25e-6
set sweepplot = $curplot

* FLOOR AND EAOL CORNER
alter veao dc = 0
op
let floor_ua = i(vmr)*1e6
print floor_ua
let tmp = {$sweepplot}.eao_l2m
alter veao dc = $&tmp
alter veao acmag = 1
ac dec 20 0.01 1k
meas ac eaol_corner_hz when vdb(xff.eaol)=-3
alter veao acmag = 0

* PER LOAD
foreach name l10u h100u l2m h20m
  let tmp = {$sweepplot}.eao_{$name}
  alter veao dc = $&tmp
  if ( $name eq 'l10u' or $name eq 'l2m' )
    alter vrh dc = 0
    alter vrhb dc = $&vin
  else
    alter vrh dc = $&vin
    alter vrhb dc = 0
  end
  op
  let eao_v = v(eao)
  let ix_ua = @n.xff.xns.nsg13_hv_nmos[ids]*1e6
  let imr_ua = i(vmr)*1e6
  let vx_v = v(vx)
  let xd_offset_mv = (v(xd) - v(vout))*1e3
  let isup_ua = -i(vsup)*1e6
  let ibn_v = v(ibn)
  let mr_gm = @n.xmr.nsg13_hv_pmos[gm]
  let mr_gds = @n.xmr.nsg13_hv_pmos[gds]
  let aint = mr_gm/mr_gds
  echo "eao_v_$name = $&eao_v"
  echo "ix_ua_$name = $&ix_ua"
  echo "imr_ua_$name = $&imr_ua"
  echo "vx_v_$name = $&vx_v"
  echo "xd_offset_mv_$name = $&xd_offset_mv"
  echo "isup_ua_$name = $&isup_ua"
  echo "ibn_v_$name = $&ibn_v"
  echo "aint_$name = $&aint"

  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 40 100 1e9
  let v1 = v(vxa)
  let i1 = i(vprobe)
  set tianplot = $curplot
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 100 1e9
  let v2 = v(vxa)
  let i2 = i(vprobe)
  let v1 = {$tianplot}.v1
  let i1 = {$tianplot}.i1
  let loop = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac fc_hz when loop_db=0 fall=1
  meas ac phase_fc find loop_deg at=fc_hz
  let pm = 180 + phase_fc
  let fcv = fc_hz
  echo "fc_hz_$name = $&fcv"
  echo "pm_deg_$name = $&pm"
  alter iprobe acmag = 0

  if ( $name eq 'l2m' or $name eq 'h20m' )
    alter vin acmag = 1
    ac lin 2 100k 1meg
    let gain = mag(v(vx)/v(vinf))
    let g100k = gain[0]
    let g1m = gain[1]
    let ideal = 1 + 1/aint
    let err100k_pct = 100*((g100k - 1)*aint - 1)
    let err1m_pct = 100*((g1m - 1)*aint - 1)
    echo "vx_gain_100k_$name = $&g100k"
    echo "vx_gain_1m_$name = $&g1m"
    echo "vx_gain_ideal_$name = $&ideal"
    echo "aint_part_err_100k_pct_$name = $&err100k_pct"
    echo "aint_part_err_1m_pct_$name = $&err1m_pct"
    alter vin acmag = 0
  end
end

* OPERATING REGIONS AT 20 MA
let tmp = {$sweepplot}.eao_h20m
alter veao dc = $&tmp
alter vrh dc = $&vin
alter vrhb dc = 0
op
foreach dev xnb xnf xns xnc xnr xnrf xnt xntf xnip xnim xnml xncl xnmr xncr
  let ids = @n.xff.{$dev}.nsg13_hv_nmos[ids]*1e6
  let vgt = @n.xff.{$dev}.nsg13_hv_nmos[vgt]
  let vds = @n.xff.{$dev}.nsg13_hv_nmos[vds]
  let vdss = @n.xff.{$dev}.nsg13_hv_nmos[vdss]
  echo "region_$dev = ids_ua $&ids vgt $&vgt vds $&vds vdsat $&vdss"
end
foreach dev xlp1 xlp2 xpb1 xpb2 xpfl xpfr xpcl xpcr
  let ids = @n.xff.{$dev}.nsg13_hv_pmos[ids]*1e6
  let vgt = @n.xff.{$dev}.nsg13_hv_pmos[vgt]
  let vds = @n.xff.{$dev}.nsg13_hv_pmos[vds]
  let vdss = @n.xff.{$dev}.nsg13_hv_pmos[vdss]
  echo "region_$dev = ids_ua $&ids vgt $&vgt vds $&vds vdsat $&vdss"
end
.endc
.end
