* Bodvane gate driver
.subckt ldo_driver VIN VINF GND EAO GATE VX IBN IBP RH RHB
* GATE is the pass gate. G is MD's drain, where MN1, the injection and the pull-up sum.
* RH and RHB switch only the regulated diode's bias. At 1 mA the low range rejects best with
* m = 4, the ratio of the high range.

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
xmd G GATE VIN VIN sg13_hv_pmos w=28u l=0.4u ng=4        ; 4 units, regulated diode, 1:400 to MP

* G PULL-UP
* A standing pull-up keeps MN1 conducting at the lightest load. For about 1 ms after power-up Ix
* rises, VXL lags VX and the mirror outruns MJ by up to 0.2 uA. With MN1 off nothing held G up,
* and at 10 uA VOUT drifted 14 mV above its settled value.
xpull G IBN VIN VIN sg13_hv_pmos w=1u l=2u               ; 0.25 uA, above the mirror's excess

* INJECTION
xmi mid VX VINF VIN sg13_hv_pmos w=7u l=0.4u ng=1        ; 1 unit, m = 4
xmic na vcp mid VIN sg13_hv_pmos w=14u l=0.4u ng=2       ; holds MI drain about 0.5 V below VINF
xmj nj VXL VINF VIN sg13_hv_pmos w=35u l=0.4u ng=5       ; 5 units, 25% over m x MI

* INJECTION MIRROR
xnic na vcn nb GND sg13_hv_nmos w=20u l=0.45u ng=2       ; input cascode, matches the output drains
xnib nb na GND GND sg13_hv_nmos w=16u l=1u ng=2          ; mirror unit
xno1 s1 na GND GND sg13_hv_nmos w=16u l=1u ng=2
xno2 s2 na GND GND sg13_hv_nmos w=16u l=1u ng=2
xno3 s3 na GND GND sg13_hv_nmos w=16u l=1u ng=2
xno4 s4 na GND GND sg13_hv_nmos w=16u l=1u ng=2
xnc1 nj vcn s1 GND sg13_hv_nmos w=20u l=0.45u ng=2        ; output cascode
xnc2 nj vcn s2 GND sg13_hv_nmos w=20u l=0.45u ng=2
xnc3 nj vcn s3 GND sg13_hv_nmos w=20u l=0.45u ng=2
xnc4 nj vcn s4 GND sg13_hv_nmos w=20u l=0.45u ng=2

* INJECTION BOUND
* MJ and the mirror meet at nj, and only their difference reaches G through xrc. Its gate sits a
* replica's source-gate voltage below G, so from G back into nj it carries at most about 0.1 uA,
* even with VX railed low. Forward it carries the 17 uA excess at 20 mA with nj about 0.15 V
* above G, which leaves MJ 0.6 V of drain at slow_cold and 1.45 V.
* The wells of xrc and xrr sit on G. On VIN the body effect at slow_cold pushed vrect to ground,
* and on nj the drain junction would conduct from G once nj falls.
xrc G vrect nj G sg13_hv_pmos w=140u l=0.4u ng=20      ; 20 units, 0.1 uA from G at most
xrr vrect vrect G G sg13_hv_pmos w=35u l=0.4u ng=5     ; 5 units at 25 nA, a quarter of xrc
xrs vrect rn GND GND sg13_hv_nmos w=1u l=2u              ; 25 nA, saturated with vrect near 0.17 V
xrd rn rn GND GND sg13_hv_nmos w=10u l=2u                ; weak inversion, low Vds for xrs
xrp rn IBN VIN VIN sg13_hv_pmos w=1u l=2u                ; 0.25 uA
xrk vrect G cap_cmim w=18u l=18u                         ; 0.5 pF, vrect follows G at AC

* VXL LOW-PASS
* A passive RC with its corner near 1 kHz. MJ's gate follows VINF above it.
xrxl VX VXL GND rhigh w=0.5u l=5900u                     ; about 16 MOhm
xcxl VXL VINF cap_cmim w=82u l=82u                       ; 10 pF

* VXL FLOOR
* With VX railed low and VXL following it, MJ sourced about 1 mA into G through xrc, more than MN1
* can sink, and VOUT sagged 2.4%. xcl holds VXL within an NMOS threshold of the pass gate, so MJ
* stays near the mirror's current. In normal operation VXL sits less than 0.1 V below the gate and
* xcl leaks under a picoampere into the 16 MOhm.
xcl VINF GATE VXL GND sg13_hv_nmos w=0.5u l=4u           ; long for low leakage, tens of nA at the floor

* REGULATED DIODE
* MA and MO close a loop around MD that holds G still, so MD carries exactly the current summed at
* G while MO drives the pass gate. The loop gain is the product of the two mirror ratios (3), so
* the gate pole moves up by about three. MDL loads G near 20 MHz, above the loop's unity gain.
xmdl G G VIN VIN sg13_hv_pmos w=14u l=0.4u ng=2          ; 4 uA, sets the pole at G
xma e G VIN VIN sg13_hv_pmos w=28u l=0.4u ng=4           ; 8 uA, twice MDL
xmel e e GND GND sg13_hv_nmos w=16u l=1u ng=4            ; 8 uA, long to follow MO
xmo GATE e GND GND sg13_hv_nmos w=24u l=1u ng=6          ; 12 uA, 1.5 times MEL
* MO's source keeps half its current in the low range. With a quarter the pass gate slewed too
* slowly behind a 10 us VIN ramp, and VOUT reached 1.44 V at 10 uA at fast_cold.
xpa GATE IBN VIN VIN sg13_hv_pmos w=24u l=2u ng=2        ; 6 uA, low range
xpb pb IBN VIN VIN sg13_hv_pmos w=24u l=2u ng=2          ; 6 uA more, high range
xpbs GATE RHB pb VIN sg13_hv_pmos w=4u l=0.45u           ; range switch

* Above the loop's bandwidth the feedforward amplifier's phase error reaches G and, through the
* loop, the pass gate. The capacitor hands that current to the gate directly, as the plain diode
* did. It also puts a right-half-plane zero in the loop, so the loop gain times this capacitor must
* stay below the gate's capacitance at the lightest load (about 6 pF). With 10 pF and a loop gain
* of 4 the gate ran away at 10 uA and at 100 uA, and 3 pF left the main loop at -13 degrees at
* 10 uA at slow_hot.
xcdg G GATE cap_cmim w=32u l=32u                         ; 1.5 pF, 10 MHz rejection

* MDL SINK
* MDL's current is sunk here rather than by MN1, so Ix still copies MD's current. The sink is set
* a little below MDL's current, which moves with GATE through MO's drain, because any excess of the
* sink is drawn from G by MD and holds the pass device on after a release. MN1 takes the remainder
* (0.1 uA at 10 uA, up to 1.2 uA at 20 mA).
xsa sa IBP GND GND sg13_hv_nmos w=0.775u l=2u            ; 0.8 uA less xrr's 25 nA, low range
xsb sb IBP GND GND sg13_hv_nmos w=3u l=2u                ; about 2.4 uA more, high range
xsbs sa RH sb GND sg13_hv_nmos w=2u l=0.45u              ; range switch
xsc G vcn sa GND sg13_hv_nmos w=4u l=0.45u               ; cascode, G carries the ripple
.ends ldo_driver
