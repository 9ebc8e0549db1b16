v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -80 120 -80 {}
L 4 120 -80 120 80 {}
L 4 120 80 -120 80 {}
L 4 -120 80 -120 -80 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 20 -120 20 {}
L 4 -140 60 -120 60 {}
L 4 120 -60 140 -60 {}
L 4 120 60 140 60 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=VIN dir=inout}
B 5 137.5 -62.5 142.5 -57.5 {name=VOUT dir=out}
B 5 137.5 57.5 142.5 62.5 {name=GND dir=inout}
B 5 -142.5 -22.5 -137.5 -17.5 {name=VREF dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=IBIAS dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=RANGE dir=in}
T {VIN} -115 -66 0 0 0.2 0.2 {}
T {VREF} -115 -26 0 0 0.2 0.2 {}
T {IBIAS} -115 14 0 0 0.2 0.2 {}
T {RANGE} -115 54 0 0 0.2 0.2 {}
T {VOUT} 115 -66 0 1 0.2 0.2 {}
T {GND} 115 54 0 1 0.2 0.2 {}
T {@symname} -50 -6 0 0 0.3 0.3 {}
T {@name} 120 -100 0 1 0.2 0.2 {}
