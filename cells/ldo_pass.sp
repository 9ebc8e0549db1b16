* Bodvane pass array
.subckt ldo_pass VIN VINF G VOUT VX XD GND
* GND holds only the p-tap ring around the array.
xmp VOUT G VIN VIN sg13_hv_pmos w=11200u l=0.4u ng=1600   ; 1600 units of 7u x 0.4u, Aint above 10 at fast_hot 1.45 V
xmr XD VX VINF VIN sg13_hv_pmos w=14u l=0.4u ng=2         ; 2 units, N = 800, in the middle row of MP's well
.ends ldo_pass
