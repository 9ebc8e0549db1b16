* Bodvane pass array
.subckt ldo_pass VIN VINF G VOUT VX XD
xmp VOUT G VIN VIN sg13_hv_pmos w=8000u l=0.4u ng=800    ; 400 MD units, Vsd 0.25 V at 20 mA slow cold
xmr XD VX VINF VIN sg13_hv_pmos w=10u l=0.4u ng=1        ; one MP finger (N = 800), shares MP well
.ends ldo_pass
