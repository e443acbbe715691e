v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def=".include build/spice/sro_bias.spice"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 80 0 100 0 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 80 20 100 20 {}
L 4 80 60 100 60 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=IREF dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=EN dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=QUENCH dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=I4 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=I3 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=I2 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=I1 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=I0 dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=VG dir=out}
B 5 97.5 17.5 102.5 22.5 {name=SUM dir=out}
B 5 97.5 57.5 102.5 62.5 {name=ENB dir=out}
T {@symname} -60 -110 0 0 0.3 0.3 {}
T {@name} 85 -140 0 0 0.2 0.2 {}
T {VDD} -10 -115 0 0 0.2 0.2 {}
T {VSS} -10 100 0 0 0.2 0.2 {}
T {VG} 75 -6 0 1 0.2 0.2 {}
T {SUM} 75 14 0 1 0.2 0.2 {}
T {ENB} 75 54 0 1 0.2 0.2 {}
T {IREF} -75 -86 0 0 0.2 0.2 {}
T {EN} -75 -66 0 0 0.2 0.2 {}
T {QUENCH} -75 -46 0 0 0.2 0.2 {}
T {I4} -75 -26 0 0 0.2 0.2 {}
T {I3} -75 -6 0 0 0.2 0.2 {}
T {I2} -75 14 0 0 0.2 0.2 {}
T {I1} -75 34 0 0 0.2 0.2 {}
T {I0} -75 54 0 0 0.2 0.2 {}
