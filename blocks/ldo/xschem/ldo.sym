v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 0 100 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VIN dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=VOUT dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=SNS dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VREF dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=GND dir=inout}
T {VIN} 5 -57.5 0 0 0.2 0.2 {}
T {VOUT} 75 -5 0 1 0.2 0.2 {}
T {SNS} -75 15 0 0 0.2 0.2 {}
T {VREF} -75 -25 0 0 0.2 0.2 {}
T {GND} 5 42.5 0 0 0.2 0.2 {}
T {@symname} -30 -10 0 0 0.25 0.25 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
