* three-finger pair in the form Magic writes it
.subckt pair VIN G VOUT XD VX
Cw0 G VIN 1.5e-15
Cw1 VOUT XD 2e-16
xa VOUT G VIN VIN sg13_hv_pmos w=7u l=0.4u ng=1 ad=1.33e-12 as=2.1e-12 pd=7.76e-06 ps=1.46e-05
xb VIN G VOUT VIN sg13_hv_pmos w=7u l=0.4u ng=1 ad=2.1e-12 as=1.33e-12 pd=1.46e-05 ps=7.76e-06
xc VOUT G VIN VIN sg13_hv_pmos w=14u l=0.4u ng=2 ad=2.66e-12 as=4.2e-12 pd=1.552e-05 ps=2.92e-05
xd XD VX VIN VIN sg13_hv_pmos w=7u l=0.4u ng=1 ad=1.33e-12 as=2.1e-12 pd=7.76e-06 ps=1.46e-05
xe VIN VIN VIN VIN sg13_hv_pmos w=7u l=0.4u ng=1 ad=2.1e-12 as=2.1e-12 pd=1.46e-05 ps=1.46e-05
.ends pair
