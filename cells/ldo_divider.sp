* Bodvane feedback divider
.subckt ldo_divider VOUT FB GND
xtop VOUT FB GND rppd w=1u l=370u    ; 100k unit, wide for matching
xb1 FB b1 GND rppd w=1u l=370u
xb2 b1 b2 GND rppd w=1u l=370u
xb3 b2 GND GND rppd w=1u l=370u
.ends ldo_divider
