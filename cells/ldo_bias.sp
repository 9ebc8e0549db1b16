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
xndt IBN_DRV IBIAS nd GND sg13_hv_nmos w=16u l=1u ng=4
xndb nd IBIAS GND GND sg13_hv_nmos w=4u l=4u ng=1
xnft IBN_FF IBIAS nf GND sg13_hv_nmos w=16u l=1u ng=4
xnfb nf IBIAS GND GND sg13_hv_nmos w=4u l=4u ng=1

* SOURCES
xpdb pd pg VIN VIN sg13_hv_pmos w=4u l=4u ng=1
xpdt IBP_DRV pg pd VIN sg13_hv_pmos w=16u l=1u ng=4
xpfb pf pg VIN VIN sg13_hv_pmos w=4u l=4u ng=1
xpft IBP_FF pg pf VIN sg13_hv_pmos w=16u l=1u ng=4

* ERROR AMPLIFIER BRANCHES
* The amplifier's fold sources and tail copy IBN_EA and IBP_EA, so any part of VIN in either
* current comes out at EAO. Both outputs are cascoded, and IBP_EA comes from its own PMOS master on
* a cascoded sink rather than from pg, whose sink follows VIN. Their gates take IBIAS through a
* low-pass, because the Cgd of the other sinks puts VIN ripple on IBIAS above 100 kHz.
xfr IBIAS ibias_ea GND rhigh w=0.5u l=370u                 ; about 1 MOhm, corner near 160 kHz
xfc ibias_ea GND cap_cmim w=26u l=26u                      ; 1 pF
xnec IBN_EA ncas ne GND sg13_hv_nmos w=2u l=0.5u ng=1      ; cascode, small drain capacitance on IBN_EA
xnet ne ibias_ea nes GND sg13_hv_nmos w=16u l=1u ng=4     ; master copy, 1 uA
xneb nes ibias_ea GND GND sg13_hv_nmos w=4u l=4u ng=1

xnmc pm ncas nm2 GND sg13_hv_nmos w=2u l=0.5u ng=1         ; cascode of the PMOS master's sink
xnm2t nm2 ibias_ea nm2s GND sg13_hv_nmos w=16u l=1u ng=4   ; master copy, 1 uA
xnm2b nm2s ibias_ea GND GND sg13_hv_nmos w=4u l=4u ng=1
xpmt pm pm pms VIN sg13_hv_pmos w=16u l=1u ng=4             ; PMOS master of the amplifier
xpmb pms pm VIN VIN sg13_hv_pmos w=4u l=4u ng=1
xpmc pm VIN cap_cmim w=26u l=26u                           ; 1 pF, pm follows VIN at 1 MHz

xpeb pe pm VIN VIN sg13_hv_pmos w=4u l=4u ng=1
xpet pec pm pe VIN sg13_hv_pmos w=16u l=1u ng=4             ; copy of the PMOS master, 1 uA
xpec IBP_EA pcas pec VIN sg13_hv_pmos w=2u l=0.5u ng=1      ; cascode, small drain capacitance on IBP_EA

* CASCODE GATES
xpnb pn pg VIN VIN sg13_hv_pmos w=1u l=4u ng=1             ; 0.25 uA from the master
xpnt ncas pg pn VIN sg13_hv_pmos w=4u l=1u ng=1
xncr ncas ncd GND rhigh w=0.5u l=370u                      ; about 1 MOhm, holds 0.25 V across the sinks' tops
xnca ncd ncd GND GND sg13_hv_nmos w=0.5u l=4u ng=1          ; weak diode
xnpc pcas ibias_ea npc GND sg13_hv_nmos w=4u l=1u ng=1     ; 0.25 uA from IBIAS
xnpcb npc ibias_ea GND GND sg13_hv_nmos w=1u l=4u ng=1
xpcr pcd pcas GND rhigh w=0.5u l=370u                      ; about 1 MOhm, holds 0.25 V across the source's top
xpca pcd pcd VIN VIN sg13_hv_pmos w=0.5u l=4u ng=1          ; weak diode
xpcc pcas VIN cap_cmim w=18u l=18u                         ; 0.5 pF, pcas follows VIN at 1 MHz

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
