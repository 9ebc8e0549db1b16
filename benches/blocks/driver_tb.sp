ldo_driver and ldo_pass testbench

* CORNER
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.55 vref=0.9 ibias=1u
.temp 27

.include ../../cells/ldo_driver.sp
.include ../../cells/ldo_pass.sp
.options method=gear reltol=1e-4

* DRIVER AND PASS ON THE BOARD
* The error amplifier and the feedforward amplifier are ideal stand-ins. The amplifier's integrator
* only trims VOUT to 1.2 V, its gain is below 28 dB above 1 Hz. Both outputs are limited with tanh
* so that the operating point search never puts megavolts on a gate, and the limits are flat at the
* settled point.
.subckt drv_board VIN VINF VIND VINFD VOUT XD RH RHB
xdrv VIND VINFD 0 eao g VX ibn ibp RH RHB ldo_driver
xpass VIN VINF g VOUT VX XD ldo_pass
iibn ibn 0 {ibias}
iibp VIND ibp {ibias}

* ERROR AMPLIFIER
bint 0 eint i = 1e-6*({vref} - v(fb))
cint eint 0 1u
rint eint 0 1e10
bea eraw 0 v = tanh(25.1*({vref} - v(fb))) + 0.8 + 0.8*tanh((v(eint) - 0.8)/0.8)
rea eraw eao 1k
cea eao 0 53.05p                                   ; 3 MHz pole

* FEEDFORWARD AMPLIFIER
bvx VX 0 v = 0.75 + 0.75*tanh(1e3*(v(XD) - v(VOUT))/0.75)

* DIVIDER
xr1 VOUT fb 0 rppd w=1u l=370u
xr2 fb d1 0 rppd w=1u l=370u
xr3 d1 d2 0 rppd w=1u l=370u
xr4 d2 0 0 rppd w=1u l=370u

* WIRES AND OUTPUT
cg g 0 400f
cvx VX 0 100f
cxd XD 0 100f
cvout VOUT 0 1p
lbond VOUT out1 1n
resr out1 out2 10m
lesl out2 out3 0.5n
cout out3 0 1u
.ends drv_board

* SUPPLIES
vsup sup 0 dc {vdd} ac 1
vquiet quiet 0 dc {vdd}
vrh rh 0 dc {vdd}
vrhb rhb 0 dc 0
vrl rl 0 dc 0
vrlb rlb 0 dc {vdd}

* HIGH RANGE, 20 MA
lsupa sup supa 1n
rsupa supa vina 0.1
vsda vina vinda 0
vsdfa vina vinfda 0
xa vina vina vinda vinfda vouta xda rh rhb drv_board
iloada vouta 0 20m
ixa xda 0 25u

* HIGH RANGE, VINF QUIET
lsupq sup supq 1n
rsupq supq vinq 0.1
lquietq quiet quietq 1n
rquietq quietq vinfq 0.1
xq vinq vinfq vinq vinfq voutq xdq rh rhb drv_board
iloadq voutq 0 20m
ixq xdq 0 25u

* LOW RANGE, 1 MA
lsupl sup supl 1n
rsupl supl vinl 0.1
vsdl vinl vindl 0
vsdfl vinl vinfdl 0
xl vinl vinl vindl vinfdl voutl xdl rl rlb drv_board
iloadl voutl 0 1m
ixl xdl 0 1.25u

* LOW RANGE, VINF QUIET
lsupm sup supm 1n
rsupm supm vinm 0.1
lquietm quiet quietm 1n
rquietm quietm vinfm 0.1
xm vinm vinfm vinm vinfm voutm xdm rl rlb drv_board
iloadm voutm 0 1m
ixm xdm 0 1.25u

* START POINT
* Without it the search can settle with MP off and the load pulling VOUT below ground.
.nodeset v(vouta)=1.2 v(xda)=1.2 v(xa.g)=0.65 v(xa.vx)=0.65 v(xa.xdrv.vxl)=0.65
+ v(xa.eao)=0.6 v(xa.eint)=0.6 v(xa.eraw)=0.6 v(xa.fb)=0.9 v(xa.xdrv.na)=0.7 v(xa.xdrv.nb)=0.18
+ v(xa.xdrv.mid)=1.1 v(xa.xdrv.vrl)=0.15 v(xa.xdrv.n1)=0.2
.nodeset v(voutq)=1.2 v(xdq)=1.2 v(xq.g)=0.65 v(xq.vx)=0.65 v(xq.xdrv.vxl)=0.65
+ v(xq.eao)=0.6 v(xq.eint)=0.6 v(xq.eraw)=0.6 v(xq.fb)=0.9 v(xq.xdrv.na)=0.7 v(xq.xdrv.nb)=0.18
+ v(xq.xdrv.mid)=1.1 v(xq.xdrv.vrl)=0.15 v(xq.xdrv.n1)=0.2
.nodeset v(voutl)=1.2 v(xdl)=1.2 v(xl.g)=0.95 v(xl.vx)=0.95 v(xl.xdrv.vxl)=0.95
+ v(xl.eao)=0.5 v(xl.eint)=0.5 v(xl.eraw)=0.5 v(xl.fb)=0.9 v(xl.xdrv.na)=0.55 v(xl.xdrv.nb)=0.3
+ v(xl.xdrv.mid)=1.1 v(xl.xdrv.vrl)=0.45 v(xl.xdrv.n1)=0.35
.nodeset v(voutm)=1.2 v(xdm)=1.2 v(xm.g)=0.95 v(xm.vx)=0.95 v(xm.xdrv.vxl)=0.95
+ v(xm.eao)=0.5 v(xm.eint)=0.5 v(xm.eraw)=0.5 v(xm.fb)=0.9 v(xm.xdrv.na)=0.55 v(xm.xdrv.nb)=0.3
+ v(xm.xdrv.mid)=1.1 v(xm.xdrv.vrl)=0.45 v(xm.xdrv.n1)=0.35

.control
set num_threads=1
op
let vout_v_high = v(vouta)
let vout_v_low = v(voutl)
let vout_quiet_v_high = v(voutq)
let vout_quiet_v_low = v(voutm)
let iq_ua_high = (i(vsda) + i(vsdfa))*1e6
let iq_ua_low = (i(vsdl) + i(vsdfl))*1e6
echo "vout_v_high = $&vout_v_high"
echo "vout_v_low = $&vout_v_low"
echo "vout_quiet_v_high = $&vout_quiet_v_high"
echo "vout_quiet_v_low = $&vout_quiet_v_low"

* OPERATING POINT PER RANGE
set m_high = 4
set m_low = 4
set iq_high = "$&iq_ua_high"
set iq_low = "$&iq_ua_low"
foreach high_range 1 0
  set dut = a
  set range = high
  set m = $m_high
  set iq = $iq_high
  if $high_range = 0
    set dut = l
    set range = low
    set m = $m_low
    set iq = $iq_low
  end
  let mp_gm = @n.x{$dut}.xpass.xmp.nsg13_hv_pmos[gm]
  let aint_mp = mp_gm/@n.x{$dut}.xpass.xmp.nsg13_hv_pmos[gds]
  let i_md_ua = @n.x{$dut}.xdrv.xmd.nsg13_hv_pmos[ids]*1e6
  let i_mi_ua = @n.x{$dut}.xdrv.xmi.nsg13_hv_pmos[ids]*1e6
  let i_mj_ua = @n.x{$dut}.xdrv.xmj.nsg13_hv_pmos[ids]*1e6
  let i_mn1_ua = @n.x{$dut}.xdrv.xmn1.nsg13_hv_nmos[ids]*1e6
  let i_mr_ua = @n.x{$dut}.xpass.xmr.nsg13_hv_pmos[ids]*1e6
  let excess_pct = 100*(i_mj_ua - $m*i_mi_ua)/($m*i_mi_ua)
  let cgate = @n.x{$dut}.xpass.xmp.nsg13_hv_pmos[cgg] + @n.x{$dut}.xdrv.xmd.nsg13_hv_pmos[cgg] + 400e-15
  let f_gate_mhz = @n.x{$dut}.xdrv.xmd.nsg13_hv_pmos[gm]/(2*pi*cgate)*1e-6
  let iq_ua = $iq + i_mr_ua
  let g_v = v(x{$dut}.g)
  let vx_v = v(x{$dut}.vx)
  let vxl_offset_mv = (v(x{$dut}.xdrv.vxl) - v(x{$dut}.vx))*1e3
  set aint_{$range} = "$&aint_mp"
  echo "g_v_$range = $&g_v"
  echo "vx_v_$range = $&vx_v"
  echo "vxl_offset_mv_$range = $&vxl_offset_mv"
  echo "aint_mp_$range = $&aint_mp"
  echo "i_md_ua_$range = $&i_md_ua"
  echo "i_mi_ua_$range = $&i_mi_ua"
  echo "i_mj_ua_$range = $&i_mj_ua"
  echo "excess_pct_$range = $&excess_pct"
  echo "i_mn1_ua_$range = $&i_mn1_ua"
  echo "i_mr_ua_$range = $&i_mr_ua"
  echo "f_gate_mhz_$range = $&f_gate_mhz"
  echo "iq_ua_$range = $&iq_ua"
end

* SUPPLY REJECTION
ac dec 20 1k 100meg
foreach high_range 1 0
  set dut = a
  set range = high
  set quiet = q
  set aint = $aint_high
  if $high_range = 0
    set dut = l
    set range = low
    set quiet = m
    set aint = $aint_low
  end
  let g_gain = mag(v(x{$dut}.g)/v(vin{$dut}))
  let rej = db(v(vin{$dut})/v(vout{$dut}))
  let rej_quiet = db(v(vin{$quiet})/v(vout{$quiet}))
  meas ac g_gain_100k find g_gain at=100k
  meas ac g_gain_1m find g_gain at=1meg
  meas ac rej_10k find rej at=10k
  meas ac rej_100k find rej at=100k
  meas ac rej_1m find rej at=1meg
  meas ac rej_10m find rej at=10meg
  meas ac rej_band min rej from=10k to=1meg
  meas ac quiet_10k find rej_quiet at=10k
  meas ac quiet_100k find rej_quiet at=100k
  meas ac quiet_1m find rej_quiet at=1meg
  meas ac quiet_10m find rej_quiet at=10meg
  let g_gain_ideal = 1 + 1/$aint
  echo "g_gain_100k_$range = $&g_gain_100k"
  echo "g_gain_1m_$range = $&g_gain_1m"
  echo "g_gain_ideal_$range = $&g_gain_ideal"
  echo "rej_10k_db_$range = $&rej_10k"
  echo "rej_100k_db_$range = $&rej_100k"
  echo "rej_1m_db_$range = $&rej_1m"
  echo "rej_10m_db_$range = $&rej_10m"
  echo "rej_10k_1m_db_$range = $&rej_band"
  echo "rej_quiet_10k_db_$range = $&quiet_10k"
  echo "rej_quiet_100k_db_$range = $&quiet_100k"
  echo "rej_quiet_1m_db_$range = $&quiet_1m"
  echo "rej_quiet_10m_db_$range = $&quiet_10m"
end
.endc
.end
