* Bodvane gate driver
.subckt ldo_driver VIN VINF GND EAO G VX IBN IBP RH RHB
* RH and RHB are unused. At 1 mA the low range rejects best with m = 4, the ratio of the high range.

* BIAS
xbp IBN IBN VIN VIN sg13_hv_pmos w=4u l=2u               ; IBN termination, port above 0.5 V at slow_cold
xbpc vcn IBN VIN VIN sg13_hv_pmos w=4u l=2u              ; 1 uA copy
xbcn vcn vcn GND GND sg13_hv_nmos w=0.5u l=2u            ; cascode gate near 0.85 V
xbn IBP IBP GND GND sg13_hv_nmos w=1u l=2u               ; IBP termination, reference for the sinks
xbvk vcp IBP GND GND sg13_hv_nmos w=1u l=2u              ; 1 uA for VCP
xbvp vcp vcp VINF VIN sg13_hv_pmos w=0.5u l=3u           ; strong Vsg, VCP near VINF - 1.25 V

* GAIN PATH
* MN1's cascode takes its gate from VIN, where it runs in triode. With its gate on vcn the
* top-level operating point did not converge.
xmn1 n1 EAO GND GND sg13_hv_nmos w=30u l=1u ng=6         ; fixed by the error amplifier
xmn1c G VIN n1 GND sg13_hv_nmos w=60u l=0.45u ng=6       ; gate on VIN, see above
xmd G G VIN VIN sg13_hv_pmos w=28u l=0.4u ng=4           ; 4 units, diode, 1:400 to MP

* G PULL-UP
* A standing pull-up keeps MN1 conducting at the lightest load. For about 1 ms after power-up Ix
* rises, VXL lags VX and the mirror outruns MJ by up to 0.2 uA. With MN1 off nothing held G up,
* and at 10 uA VOUT drifted 14 mV above its settled value.
xpull G IBN VIN VIN sg13_hv_pmos w=1u l=2u               ; 0.25 uA, above the mirror's excess

* INJECTION
xmi mid VX VINF VIN sg13_hv_pmos w=7u l=0.4u ng=1        ; 1 unit, m = 4
xmic na vcp mid VIN sg13_hv_pmos w=14u l=0.4u ng=2       ; holds MI drain about 0.5 V below VINF
xmj G VXL VINF VIN sg13_hv_pmos w=35u l=0.4u ng=5        ; 5 units, 25% over m x MI

* INJECTION MIRROR
xnic na vcn nb GND sg13_hv_nmos w=20u l=0.45u ng=2       ; input cascode, matches the output drains
xnib nb na GND GND sg13_hv_nmos w=16u l=1u ng=2          ; mirror unit
xno1 s1 na GND GND sg13_hv_nmos w=16u l=1u ng=2
xno2 s2 na GND GND sg13_hv_nmos w=16u l=1u ng=2
xno3 s3 na GND GND sg13_hv_nmos w=16u l=1u ng=2
xno4 s4 na GND GND sg13_hv_nmos w=16u l=1u ng=2
xnc1 G vcn s1 GND sg13_hv_nmos w=20u l=0.45u ng=2        ; output cascode
xnc2 G vcn s2 GND sg13_hv_nmos w=20u l=0.45u ng=2
xnc3 G vcn s3 GND sg13_hv_nmos w=20u l=0.45u ng=2
xnc4 G vcn s4 GND sg13_hv_nmos w=20u l=0.45u ng=2

* VXL LOW-PASS
* A passive RC with its corner near 1 kHz. MJ's gate follows VINF above it.
xrxl VX VXL GND rhigh w=0.5u l=5900u                     ; about 16 MOhm
xcxl VXL VINF cap_cmim w=82u l=82u                       ; 10 pF
.ends ldo_driver
