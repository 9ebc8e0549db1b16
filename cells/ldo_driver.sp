* Bodvane gate driver
.subckt ldo_driver VIN VINF GND EAO G VX IBN RH RHB

* CASCODE BIAS
xbn IBN IBN GND GND sg13_hv_nmos w=0.5u l=3u          ; weak diode, VCN near 0.95 V at 1 uA
xbm vcp IBN GND GND sg13_hv_nmos w=0.5u l=3u          ; 1 uA copy for VCP
xbp vcp vcp VIN VIN sg13_hv_pmos w=0.5u l=3u          ; weak diode, VCP near VIN - 1 V

* GAIN PATH
xmn1 n1 EAO GND GND sg13_hv_nmos w=30u l=1u ng=6      ; moderate inversion at 75 uA, 3x reserve for slew
xmn1c G IBN n1 GND sg13_hv_nmos w=60u l=0.45u ng=6    ; cascode, low Vgs keeps n1 above MN1 Vdsat
xmd G G VIN VIN sg13_hv_pmos w=20u l=0.4u ng=2        ; diode, two MP fingers for the 1:400 mirror

* INJECTION PAIR
xmi mid VX VINF VIN sg13_hv_pmos w=5u l=0.4u ng=1     ; MD density at 1/m of its current, m = 4
xmic na vcp mid VIN sg13_hv_pmos w=10u l=0.4u ng=1    ; holds MI drain still against VIN
xna na na GND GND sg13_hv_nmos w=5u l=1u ng=1         ; mirror input
xno ng1 na GND GND sg13_hv_nmos w=20u l=1u ng=4       ; m = 4 copies of MI current
xnoc G IBN ng1 GND sg13_hv_nmos w=20u l=0.45u ng=4    ; mirror cascode
xmj G VXL VINF VIN sg13_hv_pmos w=20u l=0.4u ng=2     ; m x MI, sources the DC that the mirror sinks

* VXL LOW-PASS
xpr1 prm prm VX VX sg13_hv_pmos w=10u l=0.4u          ; pseudo-resistor, corner far below 1 kHz
xpr2 prm prm VXL VXL sg13_hv_pmos w=10u l=0.4u        ; wells on the outer nodes keep VXL at VX in DC
xcxl VXL VINF cap_cmim w=20u l=20u                    ; VXL follows VINF at AC
.ends ldo_driver
