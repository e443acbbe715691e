v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def=".include build/spice/sro_precharge.spice"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=QUENCH dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=ENB dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=C1 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=C0 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=SUM dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=VG dir=inout}
T {@symname} -60 -90 0 0 0.3 0.3 {}
T {@name} 85 -120 0 0 0.2 0.2 {}
T {VDD} -10 -95 0 0 0.2 0.2 {}
T {VSS} -10 80 0 0 0.2 0.2 {}
T {QUENCH} -75 -66 0 0 0.2 0.2 {}
T {ENB} -75 -46 0 0 0.2 0.2 {}
T {C1} -75 -6 0 0 0.2 0.2 {}
T {C0} -75 14 0 0 0.2 0.2 {}
T {SUM} -75 34 0 0 0.2 0.2 {}
T {VG} 75 -6 0 1 0.2 0.2 {}
