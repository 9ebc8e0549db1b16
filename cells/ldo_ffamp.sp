.subckt ldo_ffamp VINF GND VOUT EAO VX XD IBN IBP RH RHB

* BIAS TERMINATIONS
xbn IBN IBN VINF VINF sg13_hv_pmos w=10u l=1u ng=2           ; IBN diode, 1 uA
xbp IBP IBP GND GND sg13_hv_nmos w=10u l=4u ng=10            ; IBP diode, ten 0.1 uA units

* EAOL FOLLOWER
* A weak-inversion gm-C follower sets the corner from its tail current and
* the capacitor. The pair's wells sit on its tail so EAO can reach 0.9 V at 1.45 V.
xlt ltail IBN VINF VINF sg13_hv_pmos w=0.3u l=44u ng=1       ; low-range tail, 0.8 nA for 80 Hz
xlh lhigh IBN VINF VINF sg13_hv_pmos w=0.9u l=20u ng=1       ; high-range addition, 3.4 nA for 410 Hz
xls ltail RHB lhigh VINF sg13_hv_pmos w=1u l=0.5u ng=1       ; range switch, on with RHB low
xli1 lleft EAO ltail ltail sg13_hv_pmos w=20u l=2u ng=4      ; wide pair, low Vsg for headroom
xli2 EAOL EAOL ltail ltail sg13_hv_pmos w=20u l=2u ng=4      ; matches xli1
xlm1 lleft lleft GND GND sg13_hv_nmos w=2u l=8u ng=1         ; long mirror for low offset
xlm2 EAOL lleft GND GND sg13_hv_nmos w=2u l=8u ng=1          ; matches xlm1
xcf EAOL GND cap_cmim w=115u l=115u                          ; 20 pF

* IX SINK AND FLOOR
* The cascode gate sits on VOUT because no other quiet node is high enough.
xns xs EAOL GND GND sg13_hv_nmos w=10u l=1u ng=2             ; two MN1 fingers, MR near MP density at 1.45 V
xnf xs IBP GND GND sg13_hv_nmos w=1u l=4u ng=1               ; one IBP unit, 0.1 uA floor
xnc XD VOUT xs GND sg13_hv_nmos w=10u l=0.5u ng=2            ; low Vgs keeps xs up at 27 uA

* FIRST-STAGE BIAS
* The pair gets only about Ix/65 so that its zero gm/Cc stays well below the
* crossover set by MR. The fold branches carry about four times the pair
* current to keep the fold and mirror poles above that crossover.
xnt tail EAOL GND GND sg13_hv_nmos w=0.5u l=4u ng=1          ; tail, about Ix/65
xntf tail IBP GND GND sg13_hv_nmos w=0.5u l=40u ng=1         ; tail floor, 4 nA
xnr vpc EAOL GND GND sg13_hv_nmos w=0.5u l=4u ng=1           ; reference, matches xnt
xnrf vpc IBP GND GND sg13_hv_nmos w=1u l=60u ng=1            ; reference floor, 7 nA
xpb1 pbk vpc VINF VINF sg13_hv_pmos w=1u l=4u ng=1           ; self-cascode top, weak
xpb2 vpc vpc pbk VINF sg13_hv_pmos w=2.5u l=0.4u ng=1        ; wide diode, sets fold headroom

* INPUT PAIR
xnip foldl XD tail GND sg13_hv_nmos w=2u l=1u ng=1           ; weak inversion up to 20 mA
xnim foldr VOUT tail GND sg13_hv_nmos w=2u l=1u ng=1         ; matches xnip

* FOLDED CASCODE
xpfl foldl vpc VINF VINF sg13_hv_pmos w=5u l=4u ng=5         ; 5x xpb1, long for output resistance
xpfr foldr vpc VINF VINF sg13_hv_pmos w=5u l=4u ng=5         ; matches xpfl
xpcl mirl vpc foldl VINF sg13_hv_pmos w=10u l=0.4u ng=4      ; 4x xpb2
xpcr VX vpc foldr VINF sg13_hv_pmos w=10u l=0.4u ng=4        ; matches xpcl

* NMOS SELF-CASCODE MIRROR
xnml mirs mirl GND GND sg13_hv_nmos w=1u l=2u ng=1           ; weak bottom device
xncl mirl mirl mirs GND sg13_hv_nmos w=10u l=1u ng=2         ; 20x bottom strength
xnmr outs mirl GND GND sg13_hv_nmos w=1u l=2u ng=1           ; matches xnml
xncr VX mirl outs GND sg13_hv_nmos w=10u l=1u ng=2           ; matches xncl

* COMPENSATION
xcc XD foldr cap_cmim w=5.1u l=5.1u                          ; 40 fF into the low-impedance fold node

.ends ldo_ffamp
