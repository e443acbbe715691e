v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
L 4 80 -30 100 -30 {}
L 4 80 30 100 30 {}
L 4 -100 0 -80 0 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
B 5 97.5 -32.5 102.5 -27.5 {name=TANKP dir=inout}
B 5 97.5 27.5 102.5 32.5 {name=TANKN dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=VG dir=in}
T {@symname} -50 -12 0 0 0.3 0.3 {}
T {@name} 85 -90 0 0 0.2 0.2 {}
T {VDD} -10 -65 0 0 0.2 0.2 {}
T {VSS} -10 52 0 0 0.2 0.2 {}
T {TANKP} 75 -36 0 1 0.2 0.2 {}
T {TANKN} 75 24 0 1 0.2 0.2 {}
T {VG} -75 -6 0 0 0.2 0.2 {}
