.subckt ldo_ffamp VINF GND VOUT EAO VX XD IBN RH RHB nsink=2

* EAO LOW-PASS
* The pseudo-resistor wells sit on lpmid, not on VINF or GND, so neither VIN
* ripple nor junction leakage (or the simulator's gmin) reaches EAOL.
xlp1 EAO lpmid lpmid lpmid sg13_hv_pmos w=10u l=0.4u ng=1       $ pseudo-resistor half
xlp2 EAOL lpmid lpmid lpmid sg13_hv_pmos w=10u l=0.4u ng=1      $ pseudo-resistor half
xcl EAOL GND cap_cmim w=25u l=25u                            $ about 1 pF for a corner of a few Hz

* FLOOR FROM IBN
xnb IBN IBN GND GND sg13_hv_nmos w=50u l=1u ng=10            $ 10 units at 0.1 uA
xnf xs IBN GND GND sg13_hv_nmos w=5u l=1u ng=1               $ one unit, 0.1 uA floor

* IX SINK
* The cascode gate sits on VOUT because no other quiet node is high enough.
xns xs EAOL GND GND sg13_hv_nmos w={5u*nsink} l=1u ng={nsink}  $ MN1 finger and length, trimmed by nsink
xnc XD VOUT xs GND sg13_hv_nmos w=10u l=0.5u ng=2            $ low vgs keeps xs above 0.3 V at 25 uA

* REFERENCE AND PMOS BIAS
xnr vpc EAOL GND GND sg13_hv_nmos w=0.625u l=4u ng=1         $ same as xnt, so the bias follows the tail
xnrf vpc IBN GND GND sg13_hv_nmos w=0.625u l=8u ng=1         $ same as xntf
xpb1 pbk vpc VINF VINF sg13_hv_pmos w=2u l=2u ng=2           $ self-cascode top, weak
xpb2 vpc vpc pbk VINF sg13_hv_pmos w=5u l=0.4u ng=1          $ 12x top strength sets the fold headroom

* INPUT PAIR AND TAIL
xnt tail EAOL GND GND sg13_hv_nmos w=0.625u l=4u ng=1        $ Ix/56 at 20 mA, Ix/21 at 10 uA
xntf tail IBN GND GND sg13_hv_nmos w=0.625u l=8u ng=1        $ floor/64
xnip foldl XD tail GND sg13_hv_nmos w=5u l=1u ng=1           $ weak inversion at every load
xnim foldr VOUT tail GND sg13_hv_nmos w=5u l=1u ng=1         $ matches xnip

* FOLDED CASCODE
* The cascode branches carry about 6x the input device current because the
* compensation zero needs the cascode gm well above the input gm.
xpfl foldl vpc VINF VINF sg13_hv_pmos w=8u l=2u ng=8         $ 4x xpb1
xpfr foldr vpc VINF VINF sg13_hv_pmos w=8u l=2u ng=8         $ 4x xpb1
xpcl mirl vpc foldl VINF sg13_hv_pmos w=15u l=0.4u ng=3      $ 3x xpb2
xpcr VX vpc foldr VINF sg13_hv_pmos w=15u l=0.4u ng=3        $ 3x xpb2

* NMOS SELF-CASCODE MIRROR
xnml mirs mirl GND GND sg13_hv_nmos w=2u l=2u ng=1           $ weak bottom device
xncl mirl mirl mirs GND sg13_hv_nmos w=10u l=0.5u ng=2       $ 20x bottom strength, about 0.1 V across xnml
xnmr outs mirl GND GND sg13_hv_nmos w=2u l=2u ng=1           $ matches xnml
xncr VX mirl outs GND sg13_hv_nmos w=10u l=0.5u ng=2         $ matches xncl

* COMPENSATION
xcc XD outs cap_cmim w=8u l=8u                               $ about 100 fF into the low-impedance source node

.ends ldo_ffamp
