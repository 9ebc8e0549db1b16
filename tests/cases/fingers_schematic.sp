.subckt pair VIN G VOUT XD VX
xmp VOUT G VIN VIN sg13_hv_pmos w=28u l=0.4u ng=4
xmr XD VX VIN VIN sg13_hv_pmos w=7u l=0.4u ng=1
.ends pair
