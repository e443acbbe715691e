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
L 4 -80 -180 80 -180 {}
L 4 80 -180 80 220 {}
L 4 80 220 -80 220 {}
L 4 -80 220 -80 -180 {}
L 4 0 -200 0 -180 {}
L 4 0 220 0 240 {}
L 4 80 -30 100 -30 {}
L 4 80 30 100 30 {}
L 4 -100 -150 -80 -150 {}
L 4 -100 -130 -80 -130 {}
L 4 -100 -110 -80 -110 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
L 4 -100 70 -80 70 {}
L 4 -100 90 -80 90 {}
L 4 -100 110 -80 110 {}
L 4 -100 130 -80 130 {}
L 4 -100 150 -80 150 {}
L 4 -100 170 -80 170 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=VDD dir=inout}
B 5 -2.5 237.5 2.5 242.5 {name=VSS dir=inout}
B 5 97.5 -32.5 102.5 -27.5 {name=TANKP dir=inout}
B 5 97.5 27.5 102.5 32.5 {name=TANKN dir=inout}
B 5 -102.5 -152.5 -97.5 -147.5 {name=IREF dir=in}
B 5 -102.5 -132.5 -97.5 -127.5 {name=EN dir=in}
B 5 -102.5 -112.5 -97.5 -107.5 {name=QUENCH dir=in}
B 5 -102.5 -92.5 -97.5 -87.5 {name=CG[1] dir=in}
B 5 -102.5 -72.5 -97.5 -67.5 {name=CG[0] dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=ICRIT[4] dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=ICRIT[3] dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=ICRIT[2] dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=ICRIT[1] dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=ICRIT[0] dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=BANK[6] dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=BANK[5] dir=in}
B 5 -102.5 87.5 -97.5 92.5 {name=BANK[4] dir=in}
B 5 -102.5 107.5 -97.5 112.5 {name=BANK[3] dir=in}
B 5 -102.5 127.5 -97.5 132.5 {name=BANK[2] dir=in}
B 5 -102.5 147.5 -97.5 152.5 {name=BANK[1] dir=in}
B 5 -102.5 167.5 -97.5 172.5 {name=BANK[0] dir=in}
T {@symname} -50 -170 0 0 0.3 0.3 {}
T {@name} 85 -200 0 0 0.2 0.2 {}
T {VDD} -10 -175 0 0 0.2 0.2 {}
T {VSS} -10 202 0 0 0.2 0.2 {}
T {TANKP} 75 -36 0 1 0.2 0.2 {}
T {TANKN} 75 24 0 1 0.2 0.2 {}
T {IREF} -75 -156 0 0 0.2 0.2 {}
T {EN} -75 -136 0 0 0.2 0.2 {}
T {QUENCH} -75 -116 0 0 0.2 0.2 {}
T {CG[1]} -75 -96 0 0 0.2 0.2 {}
T {CG[0]} -75 -76 0 0 0.2 0.2 {}
T {ICRIT[4]} -75 -56 0 0 0.2 0.2 {}
T {ICRIT[3]} -75 -36 0 0 0.2 0.2 {}
T {ICRIT[2]} -75 -16 0 0 0.2 0.2 {}
T {ICRIT[1]} -75 4 0 0 0.2 0.2 {}
T {ICRIT[0]} -75 24 0 0 0.2 0.2 {}
T {BANK[6]} -75 44 0 0 0.2 0.2 {}
T {BANK[5]} -75 64 0 0 0.2 0.2 {}
T {BANK[4]} -75 84 0 0 0.2 0.2 {}
T {BANK[3]} -75 104 0 0 0.2 0.2 {}
T {BANK[2]} -75 124 0 0 0.2 0.2 {}
T {BANK[1]} -75 144 0 0 0.2 0.2 {}
T {BANK[0]} -75 164 0 0 0.2 0.2 {}
