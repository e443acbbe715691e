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
L 4 -80 -110 80 -110 {}
L 4 80 -110 80 110 {}
L 4 80 110 -80 110 {}
L 4 -80 110 -80 -110 {}
L 4 0 -130 0 -110 {}
L 4 0 110 0 130 {}
L 4 80 -30 100 -30 {}
L 4 80 30 100 30 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
B 5 -2.5 -132.5 2.5 -127.5 {name=VDD dir=inout}
B 5 -2.5 127.5 2.5 132.5 {name=VSS dir=inout}
B 5 97.5 -32.5 102.5 -27.5 {name=TANKP dir=inout}
B 5 97.5 27.5 102.5 32.5 {name=TANKN dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VG dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=BANK[6] dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=BANK[5] dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=BANK[4] dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=BANK[3] dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=BANK[2] dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=BANK[1] dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=BANK[0] dir=in}
T {@symname} -50 -100 0 0 0.3 0.3 {}
T {@name} 85 -130 0 0 0.2 0.2 {}
T {VDD} -10 -105 0 0 0.2 0.2 {}
T {VSS} -10 92 0 0 0.2 0.2 {}
T {TANKP} 75 -36 0 1 0.2 0.2 {}
T {TANKN} 75 24 0 1 0.2 0.2 {}
T {VG} -75 -86 0 0 0.2 0.2 {}
T {BANK[6]} -75 -46 0 0 0.2 0.2 {}
T {BANK[5]} -75 -26 0 0 0.2 0.2 {}
T {BANK[4]} -75 -6 0 0 0.2 0.2 {}
T {BANK[3]} -75 14 0 0 0.2 0.2 {}
T {BANK[2]} -75 34 0 0 0.2 0.2 {}
T {BANK[1]} -75 54 0 0 0.2 0.2 {}
T {BANK[0]} -75 74 0 0 0.2 0.2 {}
