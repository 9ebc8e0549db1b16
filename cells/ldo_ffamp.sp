.subckt ldo_ffamp VINF GND VOUT EAO VX XD IBN IBP RH RHB

* BIAS TERMINATIONS
xbn IBN IBN VINF VINF sg13_hv_pmos w=10u l=1u ng=2           ; IBN diode, 1 uA
xbp IBP IBP GND GND sg13_hv_nmos w=10u l=4u ng=10            ; IBP diode, ten 0.1 uA units

* EAOL LOW-PASS
* A passive RC sets the corner (about 500 Hz). The weak-inversion gm-C follower that stood here
* first kept the top-level operating point from converging.
xrf EAO EAOL GND rhigh w=0.5u l=5900u                        ; about 16 MOhm
xcf EAOL GND cap_cmim w=115u l=115u                          ; 20 pF

* IX SINK AND FLOOR
* The cascode gate takes a stacked-diode bias. On VOUT it closed a second loop through the
* output that kept the top-level operating point from converging.
xcbs vcb IBN VINF VINF sg13_hv_pmos w=5u l=1u ng=1           ; quarter of the IBN diode
xcb1 vcb vcb cbm GND sg13_hv_nmos w=4u l=1u ng=1             ; upper diode
xcb2 cbm cbm GND GND sg13_hv_nmos w=4u l=1u ng=1             ; lower diode, vcb near 1 V
xns1 xs EAOL GND GND sg13_hv_nmos w=2.5u l=1u ng=1           ; half an MN1 finger a unit, three in the low range (1/4)
xns2 xs EAOL GND GND sg13_hv_nmos w=2.5u l=1u ng=1
xns3 xs EAOL GND GND sg13_hv_nmos w=2.5u l=1u ng=1
xnsh xsh EAOL GND GND sg13_hv_nmos w=2.5u l=1u ng=1          ; one more in the high range (1/3), best at slow_hot
xnss xs RH xsh GND sg13_hv_nmos w=10u l=0.45u ng=2           ; range switch, wide so that ripple on RH barely moves it
xnc XD vcb xs GND sg13_hv_nmos w=10u l=0.5u ng=2             ; low Vgs keeps xs up at full load

* PULL-UP REPLICA
* MN1 also sinks the driver's standing 0.25 uA pull-up on G, which would set Ix at light load. One
* 22 nA source per sink unit returns that share into xs. The floor has its own cascode, so a
* replica that outruns the sink when MN1 turns off after a release cuts only the copied part.
xpr1 xs IBN VINF VINF sg13_hv_pmos w=0.5u l=2.4u ng=1        ; 1/48 of IBN, one sink unit's pull-up share
xpr2 xs IBN VINF VINF sg13_hv_pmos w=0.5u l=2.4u ng=1
xpr3 xs IBN VINF VINF sg13_hv_pmos w=0.5u l=2.4u ng=1
xprh prh IBN VINF VINF sg13_hv_pmos w=0.5u l=2.4u ng=1       ; the high-range unit's share
xprs xs RHB prh VINF sg13_hv_pmos w=1u l=0.45u ng=1          ; range switch
xnf xf IBP GND GND sg13_hv_nmos w=1u l=4u ng=1               ; one IBP unit, 0.1 uA floor
xncf XD vcb xf GND sg13_hv_nmos w=1u l=0.5u ng=1             ; floor cascode

* FIRST-STAGE BIAS
* The pair takes about 1/200 of MN1's current in both ranges, so that its zero gm/Cc stays well
* below the crossover set by MR. The fold branches carry about four times the pair current to keep
* the fold and mirror poles above that crossover.
xnt tail EAOL GND GND sg13_hv_nmos w=0.5u l=4u ng=1          ; tail, about MN1/200
xntf tail IBP GND GND sg13_hv_nmos w=0.5u l=40u ng=1         ; tail floor, 4 nA
xnr vpc EAOL GND GND sg13_hv_nmos w=0.5u l=4u ng=1           ; reference, matches xnt
xnrf vpc IBP GND GND sg13_hv_nmos w=1u l=60u ng=1            ; reference floor, 7 nA
xpb1 pbk vpc VINF VINF sg13_hv_pmos w=1u l=4u ng=1           ; self-cascode top, weak
xpb2 vpc vpc pbk VINF sg13_hv_pmos w=2.5u l=0.4u ng=1        ; wide diode, sets fold headroom

* INPUT PAIR
xnip foldl XD tail GND sg13_hv_nmos w=2u l=1u ng=2           ; weak inversion up to 20 mA
xnim foldr VOUT tail GND sg13_hv_nmos w=2u l=1u ng=2         ; matches xnip

* FOLDED CASCODE
xpfl foldl vpc VINF VINF sg13_hv_pmos w=5u l=4u ng=5         ; 5x xpb1, long for output resistance
xpfr foldr vpc VINF VINF sg13_hv_pmos w=5u l=4u ng=5         ; matches xpfl
xpcl mirl vpc foldl VINF sg13_hv_pmos w=10u l=0.4u ng=4      ; 4x xpb2
xpcr VX vpc foldr VINF sg13_hv_pmos w=10u l=0.4u ng=4        ; matches xpcl

* NMOS SELF-CASCODE MIRROR
xnml mirs mirl GND GND sg13_hv_nmos w=4u l=8u ng=2           ; large for matching at the Ix floor
xncl mirl mirl mirs GND sg13_hv_nmos w=10u l=1u ng=2         ; 20x bottom strength
xnmr outs mirl GND GND sg13_hv_nmos w=4u l=8u ng=2           ; matches xnml
xncr VX mirl outs GND sg13_hv_nmos w=10u l=1u ng=2           ; matches xncl

* COMPENSATION
xcc XD foldr cap_cmim w=8.8u l=8.8u                          ; 116 fF into the low-impedance fold node, margin for twice the XD wire

.ends ldo_ffamp
