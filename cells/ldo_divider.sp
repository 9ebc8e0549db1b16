* Bodvane feedback divider
.subckt ldo_divider VOUT FB GND RHB

* LOW RANGE STRING
* Always on, so it alone sets FB in the low range.
xtop VOUT FB GND rppd w=1u l=370u    ; 100k unit, wide for matching
xb1 FB b1 GND rppd w=1u l=370u
xb2 b1 b2 GND rppd w=1u l=370u
xb3 b2 GND GND rppd w=1u l=370u

* HIGH RANGE STRING
* Four matched units in parallel with the low range string cut the divider's thermal noise at
* VOUT to about a third. Both strings hold 0.75 by unit count, whatever the sheet resistance.
xhtop VOUT tap GND rppd w=2u l=92u   ; 12k unit, 25 uA for the string at 1.2 V
xhb1 tap h1 GND rppd w=2u l=92u
xhb2 h1 h2 GND rppd w=2u l=92u
xhb3 h2 foot GND rppd w=2u l=92u

* RANGE SWITCHES
* The foot switch alone would leave the string's top unit across the low range one, so the tap is
* switched as well. RH and RHB swing to VIN, so both gates are driven from VOUT and GND to keep
* the supply ripple off FB in either range. With the foot open the string's nodes sit at VOUT.
xfoot foot on GND GND sg13_hv_nmos w=400u l=0.45u ng=40    ; 0.3 mV at 25 uA, under 0.01% on FB
xtapsw FB off tap tap sg13_hv_pmos w=40u l=0.45u ng=8      ; about 0.8k, small against the string's 9k

* GATE DRIVE
xonp on RHB VOUT VOUT sg13_hv_pmos w=1u l=0.45u ng=1       ; static loads only
xonn on RHB GND GND sg13_hv_nmos w=1u l=0.45u ng=1
xoffp off on VOUT VOUT sg13_hv_pmos w=1u l=0.45u ng=1
xoffn off on GND GND sg13_hv_nmos w=1u l=0.45u ng=1
.ends ldo_divider
