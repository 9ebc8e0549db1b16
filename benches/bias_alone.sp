Bodvane bias distributor alone, output currents into their receiving blocks' terminations

* SUPPLIES AND BIAS
vvin vin 0 {vdd}
iibias vin ibias {ibias}

* RANGE
* A 1.2 V CMOS output sits on one of its rails at DC, so RANGE is held at 1.2 V or 0 V.
vrange range 0 1.2

xdut vin 0 ibias range rh rhb ibn_ea ibp_ea ibn_drv ibp_drv ibn_ff ibp_ff ldo_bias

* TERMINATIONS
* Each output meets a copy of its receiving block's diode through a zero-volt source that reads
* the current. Every design value is 1 uA with IBIAS at 1 uA, as in the cells: ldo_ea's diodes are
* four 0.25 uA units, ldo_driver's xbp and xbn each set a 1 uA copy, and ldo_ffamp's xbn is a 1 uA
* diode and its xbp ten 0.1 uA units.
vmibn_ea tibn_ea ibn_ea 0
xtibn_ea tibn_ea tibn_ea vin vin sg13_hv_pmos w=8u l=2u ng=4      ; ldo_ea xdiode_p
vmibp_ea ibp_ea tibp_ea 0
xtibp_ea tibp_ea tibp_ea 0 0 sg13_hv_nmos w=4u l=2u ng=4          ; ldo_ea xdiode_n

vmibn_drv tibn_drv ibn_drv 0
xtibn_drv tibn_drv tibn_drv vin vin sg13_hv_pmos w=4u l=2u        ; ldo_driver xbp
vmibp_drv ibp_drv tibp_drv 0
xtibp_drv tibp_drv tibp_drv 0 0 sg13_hv_nmos w=1u l=2u            ; ldo_driver xbn

* ldo_ffamp's VINF is VIN in the macro.
vmibn_ff tibn_ff ibn_ff 0
xtibn_ff tibn_ff tibn_ff vin vin sg13_hv_pmos w=10u l=1u ng=2     ; ldo_ffamp xbn
vmibp_ff ibp_ff tibp_ff 0
xtibp_ff tibp_ff tibp_ff 0 0 sg13_hv_nmos w=10u l=4u ng=10        ; ldo_ffamp xbp

.control
set num_threads=1
save rh rhb vmibn_ea#branch vmibp_ea#branch vmibn_drv#branch vmibp_drv#branch vmibn_ff#branch vmibp_ff#branch
let design = 1e-6
set worst = 0
set outputs = ( ibn_ea ibp_ea ibn_drv ibp_drv ibn_ff ibp_ff )

* CASES
* VIN is set here at 1.45 and 1.65 V whatever the corner's own vdd.
set tags = ( low_145 high_145 low_165 high_165 )
set supplies = ( 1.45 1.45 1.65 1.65 )
set ranges = ( 0 1.2 0 1.2 )
foreach index 1 2 3 4
  set tag = $tags[$index]
  alter vvin dc = $supplies[$index]
  alter vrange dc = $ranges[$index]
  set before = $curplot
  op
  strcmp unchanged $curplot $before
  if $unchanged eq 0
    echo "Error: no operating point at $tag"
    quit 1
  end

  * RANGE LEVELS
  let rh_v = v(rh)
  let rhb_v = v(rhb)
  echo "rh_v_$tag = $&rh_v"
  echo "rhb_v_$tag = $&rhb_v"

  * CURRENTS
  foreach output $outputs
    let current = i(vm{$output})
    let current_ua = 1e6*current
    let error = 100*abs(current/design-1)
    echo "{$output}_ua_$tag = $&current_ua"
    if error gt $worst
      set worst = "$&error"
    end
  end
end

echo "current_error_pct = $worst"
quit 0
.endc
.end
