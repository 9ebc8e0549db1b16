* Bodvane bias distributor
.subckt ldo_bias VIN GND IBIAS RANGE RH RHB IBN_EA IBP_EA IBN_DRV IBP_DRV IBN_FF IBP_FF

* MASTER SELF-CASCODE
* Each NMOS and PMOS current source is a self-cascode (a strong top device on a weak bottom device
* with one gate), so the outputs hold 1 uA against VIN without a separate cascode bias that could
* start at zero.
xnmt IBIAS IBIAS nm GND sg13_hv_nmos w=16u l=1u ng=4        ; strong top, about 0.15 V across the bottom
xnmb nm IBIAS GND GND sg13_hv_nmos w=4u l=4u ng=1          ; weak bottom sets 1 uA

* PMOS RAIL
xnpt pg IBIAS np GND sg13_hv_nmos w=16u l=1u ng=4           ; 1 uA into the PMOS diode
xnpb np IBIAS GND GND sg13_hv_nmos w=4u l=4u ng=1
xppt pg pg pp VIN sg13_hv_pmos w=16u l=1u ng=4              ; strong top of the PMOS self-cascode
xppb pp pg VIN VIN sg13_hv_pmos w=4u l=4u ng=1             ; weak bottom sets 1 uA

* SINKS
xnet IBN_EA IBIAS ne GND sg13_hv_nmos w=16u l=1u ng=4
xneb ne IBIAS GND GND sg13_hv_nmos w=4u l=4u ng=1
xndt IBN_DRV IBIAS nd GND sg13_hv_nmos w=16u l=1u ng=4
xndb nd IBIAS GND GND sg13_hv_nmos w=4u l=4u ng=1
xnft IBN_FF IBIAS nf GND sg13_hv_nmos w=16u l=1u ng=4
xnfb nf IBIAS GND GND sg13_hv_nmos w=4u l=4u ng=1

* SOURCES
xpeb pe pg VIN VIN sg13_hv_pmos w=4u l=4u ng=1
xpet IBP_EA pg pe VIN sg13_hv_pmos w=16u l=1u ng=4
xpdb pd pg VIN VIN sg13_hv_pmos w=4u l=4u ng=1
xpdt IBP_DRV pg pd VIN sg13_hv_pmos w=16u l=1u ng=4
xpfb pf pg VIN VIN sg13_hv_pmos w=4u l=4u ng=1
xpft IBP_FF pg pf VIN sg13_hv_pmos w=16u l=1u ng=4

* RANGE LEVEL SHIFTER
* RANGE swings only to 1.2 V, so it pulls down against a resistor rather than driving
* a PMOS gate. A mirrored pull-up left rb at zero current in the low range, and the operating point
* failed there at the cold corners.
xlsn rb RANGE GND GND sg13_hv_nmos w=2u l=0.45u ng=1
xlsr VIN rb GND rhigh w=0.5u l=740u                        ; about 2 MOhm, 0.75 uA in the high range
xi1p RH rb VIN VIN sg13_hv_pmos w=1u l=0.45u ng=1
xi1n RH rb GND GND sg13_hv_nmos w=1u l=0.45u ng=1
xi2p RHB RH VIN VIN sg13_hv_pmos w=1u l=0.45u ng=1
xi2n RHB RH GND GND sg13_hv_nmos w=1u l=0.45u ng=1
.ends ldo_bias
