Bodvane cancellation settling, 1 MHz rejection 1 ms after power-up and after a 2 to 20 mA step
.include ../cells/bodvane_core.sp
.include ../cells/bodvane_ldo.sp
.include board.inc

* SUPPLY
* The 10 mV tone starts 1 ms after the event, the settling time of Ix and VXL that the design
* states. The ramp is the start-up bench's raised cosine.
vsupply supply tone pwl(0u 0 1u {0.0245*vdd} 2u {0.0955*vdd} 3u {0.2061*vdd} 4u {0.3455*vdd} 5u {0.5000*vdd} 6u {0.6545*vdd} 7u {0.7939*vdd} 8u {0.9045*vdd} 9u {0.9755*vdd} 10u {vdd})
vtone tone 0 sin(0 10m 1meg 1.01m)
vref refsrc 0 {vref}
vrange rangesrc 0 1.2
xboard supply vin vout refsrc rangesrc bodvane_board
rload vout 0 60
.csparam supply_v={vdd}
istep vout 0 pwl(0 0 1 0)

* RUNS
* Power-up with a 60 Ohm load (20 mA at 1.2 V), then a 2 to 20 mA step in 1 us at 10 us from a
* settled start (600 Ohm and 18 mA more). A current sink alone would pull VOUT below ground
* before VIN rises.
.control
set num_threads=1
option reltol=1e-6 vntol=1e-9 abstol=1e-13
save vin vout
set worst = 200
set tags = ( powerup step )
foreach index 1 2
  set tag = $tags[$index]
  if $index eq 2
    alter @vsupply[pwl] = [ 0 $&supply_v 1 $&supply_v ]
    alter rload 600
    alter @istep[pwl] = [ 0 0 10u 0 11u 18m 1 18m ]
    optran 1 1 1 0 0 0
  end
  tran 50n 1.04m 1.02m 50n
  linearize v(vin) v(vout)

  * FUNDAMENTAL
  * Twenty whole periods from 1.02 ms, projected on 1 MHz after the mean is taken out.
  let phase = 2*pi*1e6*time
  let ripple_in = v(vin) - mean(v(vin))
  let ripple_out = v(vout) - mean(v(vout))
  let in_re = 2*mean(ripple_in*cos(phase))
  let in_im = 2*mean(ripple_in*sin(phase))
  let out_re = 2*mean(ripple_out*cos(phase))
  let out_im = 2*mean(ripple_out*sin(phase))
  let rejection = 20*log10(sqrt(in_re^2 + in_im^2)/sqrt(out_re^2 + out_im^2))
  let error = 100*abs(mean(v(vout)) - 1.2)/1.2
  echo "rej_1m_db_$tag = $&rejection"
  echo "vout_error_pct_$tag = $&error"
  if rejection lt $worst
    set worst = "$&rejection"
  end
end
echo "rej_1m_db = $worst"
.endc
.end
