* Bodvane bias distributor
.subckt ldo_bias VIN GND IBIAS RANGE IEA IFF IDRV RH RHB

* MASTER MIRROR
xin IBIAS IBIAS GND GND sg13_hv_nmos w=4u l=2u ng=1   ; 1 uA master diode
xinc pd IBIAS GND GND sg13_hv_nmos w=4u l=2u ng=1     ; 1 uA into the PMOS rail diode
xpd pd pd VIN VIN sg13_hv_pmos w=4u l=2u ng=2         ; two 0.5 uA units

* OUTPUTS
xff IFF pd VIN VIN sg13_hv_pmos w=4u l=2u ng=2        ; 1 uA, both ranges
xdrv IDRV pd VIN VIN sg13_hv_pmos w=4u l=2u ng=2      ; 1 uA, both ranges
xea0 IEA pd VIN VIN sg13_hv_pmos w=2u l=2u ng=1       ; 0.5 uA, low range
xea1 ea1 pd VIN VIN sg13_hv_pmos w=6u l=2u ng=3       ; 1.5 uA more in the high range
xeas IEA RHB ea1 VIN sg13_hv_pmos w=2u l=0.4u ng=1    ; range switch

* RANGE LEVEL SHIFTER
* RANGE swings only to 1.2 V, so it pulls down against a 0.5 uA source rather than driving a PMOS gate.
xls rb pd VIN VIN sg13_hv_pmos w=2u l=2u ng=1         ; 0.5 uA pull-up, on in the high range only
xlsn rb RANGE GND GND sg13_hv_nmos w=2u l=0.45u ng=1
xi1p RH rb VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
xi1n RH rb GND GND sg13_hv_nmos w=1u l=0.45u ng=1
xi2p RHB RH VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
xi2n RHB RH GND GND sg13_hv_nmos w=1u l=0.45u ng=1
.ends ldo_bias
