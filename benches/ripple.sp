Bodvane buck ripple, 50 mV p-p triangle at 1 MHz, 20 mA
.include ../cells/bodvane_core.sp
.include ../cells/bodvane_ldo.sp
.include board.inc

* BUCK RIPPLE
* A 50 mV p-p triangle built from its odd harmonics up to the 15th, which reach 97.5% of its peak. A PWL
* triangle puts a timestep break at every corner, and the truncation error it leaves at 1 MHz is
* larger than the output ripple being measured.
vsupply supply h3 sin({vdd} 0.0202642 1meg)
vharm3 h3 h5 sin(0 -0.00225158 3meg)
vharm5 h5 h7 sin(0 0.000810569 5meg)
vharm7 h7 h9 sin(0 -0.000413556 7meg)
vharm9 h9 h11 sin(0 0.000250176 9meg)
vharm11 h11 h13 sin(0 -0.000167473 11meg)
vharm13 h13 h15 sin(0 0.000119907 13meg)
vharm15 h15 0 sin(0 -9.00633e-05 15meg)
vref refsrc 0 {vref}
vrange rangesrc 0 1.2
xboard supply vin vout refsrc rangesrc bodvane_board
iload vout 0 20m

* The fundamental is tens of microvolts on 1.2 V, so the tolerances are tightened for this run.
.control
set num_threads=1
optran 1 1 1 0 0 0
option reltol=1e-6 vntol=1e-9 abstol=1e-13
save vin vout
tran 2n 40u 20u 2n
linearize v(vin) v(vout)

* FUNDAMENTAL
* Twenty whole periods from 20 us, projected on 1 MHz.
* The mean is taken out first because the window holds both end points.
let phase = 2*pi*1e6*time
let ripple_in = v(vin) - mean(v(vin))
let ripple_out = v(vout) - mean(v(vout))
let in_re = 2*mean(ripple_in*cos(phase))
let in_im = 2*mean(ripple_in*sin(phase))
let out_re = 2*mean(ripple_out*cos(phase))
let out_im = 2*mean(ripple_out*sin(phase))
let in_amp = sqrt(in_re^2 + in_im^2)
let out_amp = sqrt(out_re^2 + out_im^2)
let rejection = 20*log10(in_amp/out_amp)
let error = 100*abs(mean(v(vout)) - 1.2)/1.2
let in_mv = 1e3*in_amp
echo "vin_1m_mv = $&in_mv"
echo "rej_1m_db = $&rejection"
echo "vout_error_pct = $&error"
.endc
.end
