Bodvane gate driver alone, gate pole at 20 mA in the high range

* SUPPLIES AND BIAS
vvin vin 0 {vdd}
iibias vin ibias {ibias}
vrange range 0 1.2
xbias vin 0 ibias range rh rhb ibn_ea ibp_ea ibn_drv ibp_drv ibn_ff ibp_ff ldo_bias

* EA BRANCH TERMINATIONS
* The error amplifier is not on this bench. Its two bias outputs end in diodes so that their
* cascodes stay in saturation and the shared gates in the bias sit where they sit in the macro.
xtn ibn_ea ibn_ea vin vin sg13_hv_pmos w=4u l=2u
xtp ibp_ea ibp_ea 0 0 sg13_hv_nmos w=1u l=2u

* DRIVER, PASS ARRAY AND FEEDFORWARD AMPLIFIER
xdut vin vin 0 eao gate vx ibn_drv ibp_drv rh rhb ldo_driver
xpass vin vin gate vout vx xd 0 ldo_pass
xffamp vin 0 vout eao vx xd ibn_ff ibp_ff rh rhb ldo_ffamp
vvout vout 0 1.2

* WIRE ESTIMATES
cwgate gate 0 120f
cweao eao 0 120f

* EAO SERVO
* Bench fixture. The integrator sets EAO so that the pass array carries 20 mA at DC. Its 1 F
* capacitor holds eint still above a millihertz, so at AC the servo is open and vdrive alone
* moves EAO. The tanh keeps the search between 0.1 and 1.1 V.
bint 0 eint i = 1e-2*(20m - i(vvout))
cint eint 0 1
rint eint 0 1e9
bservo servo 0 v = 0.6 + 0.5*tanh((v(eint) - 0.6)/0.5)
vdrive eao servo dc 0 ac 1

.nodeset v(eint)=0.6 v(gate)=0.65 v(xdut.g)=0.9 v(vx)=0.65 v(xd)=1.2

.control
set num_threads=1
save gate xdut.g eao vvout#branch vvin#branch
set before = $curplot
op
strcmp unchanged $curplot $before
if $unchanged eq 0
  echo "Error: no operating point"
  quit 1
end
let pass_ma = 1e3*i(vvout)
if abs(pass_ma - 20) gt 0.2
  echo "Error: the pass array carries $&pass_ma mA, not 20 mA"
  quit 1
end
let eao_v = v(eao)
let gate_v = v(gate)
let g_v = v(xdut.g)
let supply_ua = -1e6*i(vvin) - pass_ma*1e3
echo "pass_ma = $&pass_ma"
echo "eao_v = $&eao_v"
echo "gate_v = $&gate_v"
echo "g_v = $&g_v"
echo "supply_ua = $&supply_ua"

* GATE POLE
* MN1 and its cascode turn EAO into a current at G with a flat transconductance far past the
* gate pole, so v(gate)/v(eao) is gm_MN1 times the driver's transimpedance from G to the pass
* gate and shares its -3 dB frequency. The reference is 10 kHz, above the VXL and EAOL corners.
* The regulated diode holds G still, so v(G) rises towards the loop's bandwidth instead of
* falling, and it is printed at 1 MHz and at its peak rather than as a pole.
ac dec 50 1k 200meg
let gate_db = db(v(gate))
let g_db = db(v(xdut.g))
meas ac gate_ref_db find gate_db at=10k
meas ac g_ref_db find g_db at=10k
let gate_cut = gate_ref_db - 3
meas ac gate_pole when gate_db=gate_cut fall=1
meas ac g_1m_db find g_db at=1meg
meas ac g_peak_db max g_db from=10k to=200meg
let gate_pole_mhz = gate_pole*1e-6
let gate_gain = 10^(gate_ref_db/20)
let g_gain = 10^(g_ref_db/20)
echo "gate_gain_10k = $&gate_gain"
echo "g_gain_10k = $&g_gain"
echo "g_1m_db = $&g_1m_db"
echo "g_peak_db = $&g_peak_db"
echo "gate_pole_mhz = $&gate_pole_mhz"
quit 0
.endc
.end
