v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {PAIR} 140 -400 0 0 0.4 0.4 {}
T {TAIL} 140 -20 0 0 0.4 0.4 {}
T {FIXED TANK} 660 -400 0 0 0.4 0.4 {}
T {The coil's centre tap brings the drains to VDD off chip.
VDD feeds the bank's logic and bias only.} -60 -460 0 0 0.25 0.25 {}
T {TUNING BANK} 1100 -400 0 0 0.4 0.4 {}
T {QUENCH BIAS GENERATOR} -520 -400 0 0 0.4 0.4 {}
T {C_G PRE-CHARGE} -520 60 0 0 0.4 0.4 {}
N 180 -230 180 -280 {lab=TANKP}
N 180 -280 180 -340 {lab=TANKP}
N 180 -280 360 -280 {lab=TANKP}
N 360 -280 360 -200 {lab=TANKP}
N 360 -200 420 -200 {lab=TANKP}
N 460 -230 460 -260 {lab=TANKN}
N 460 -260 460 -340 {lab=TANKN}
N 280 -260 460 -260 {lab=TANKN}
N 280 -260 280 -200 {lab=TANKN}
N 220 -200 280 -200 {lab=TANKN}
N 180 -200 100 -200 {lab=VSS}
N 460 -200 570 -200 {lab=VSS}
N 180 -170 180 -140 {lab=TAIL}
N 180 -140 320 -140 {lab=TAIL}
N 460 -170 460 -140 {lab=TAIL}
N 320 -140 460 -140 {lab=TAIL}
N 320 -140 320 -90 {lab=TAIL}
N 280 -60 240 -60 {lab=VG}
N 320 -60 420 -60 {lab=VSS}
N 320 -30 320 0 {lab=VSS}
N 700 -230 700 -260 {lab=TANKP}
N 700 -170 700 -140 {lab=TANKN}
N 860 -230 860 -260 {lab=TANKN}
N 860 -170 860 -140 {lab=TANKP}
C {devices/iopin.sym} -40 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 320 0 1 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 180 -340 3 0 {name=p3 lab=TANKP}
C {devices/iopin.sym} 460 -340 3 0 {name=p4 lab=TANKN}
C {devices/lab_pin.sym} 240 -60 0 0 {name=p5 sig_type=std_logic lab=VG}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -200 0 1 {name=M1
L=0.15
W=608
nf=152
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 -200 0 0 {name=M2
L=0.15
W=608
nf=152
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -60 0 0 {name=M3
L=0.35
W=480
nf=48
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -200 0 0 {name=C1 model=cap_mim_m3_1 W=19 L=19 MF=2 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 -200 0 0 {name=C2 model=cap_mim_m3_1 W=19 L=19 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 100 -200 0 0 {name=p6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 570 -200 0 1 {name=p7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 -140 0 0 {name=p8 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 420 -60 0 1 {name=p9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 -260 0 0 {name=p10 sig_type=std_logic lab=TANKP}
C {devices/lab_pin.sym} 700 -140 0 0 {name=p11 sig_type=std_logic lab=TANKN}
C {devices/lab_pin.sym} 860 -260 0 1 {name=p12 sig_type=std_logic lab=TANKN}
C {devices/lab_pin.sym} 860 -140 0 1 {name=p13 sig_type=std_logic lab=TANKP}
C {capbank_large.sym} 1200 -200 0 0 {name=x1}
C {devices/lab_pin.sym} 1300 -240 0 1 {name=p14 sig_type=std_logic lab=TANKP}
C {devices/lab_pin.sym} 1300 -160 0 1 {name=p15 sig_type=std_logic lab=TANKN}
C {devices/lab_pin.sym} 1200 -320 3 0 {name=p16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1200 -80 1 0 {name=p17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 -260 0 0 {name=p18 sig_type=std_logic lab=BANK[0]}
C {devices/lab_pin.sym} 1100 -240 0 0 {name=p19 sig_type=std_logic lab=BANK[1]}
C {devices/lab_pin.sym} 1100 -220 0 0 {name=p20 sig_type=std_logic lab=BANK[2]}
C {devices/lab_pin.sym} 1100 -200 0 0 {name=p21 sig_type=std_logic lab=BANK[3]}
C {devices/lab_pin.sym} 1100 -180 0 0 {name=p22 sig_type=std_logic lab=BANK[4]}
C {devices/lab_pin.sym} 1100 -160 0 0 {name=p23 sig_type=std_logic lab=BANK[5]}
C {devices/lab_pin.sym} 1100 -140 0 0 {name=p24 sig_type=std_logic lab=BANK[6]}
C {devices/ipin.sym} 980 -300 0 0 {name=p25 lab=BANK[6]}
C {devices/ipin.sym} 980 -280 0 0 {name=p26 lab=BANK[5]}
C {devices/ipin.sym} 980 -260 0 0 {name=p27 lab=BANK[4]}
C {devices/ipin.sym} 980 -240 0 0 {name=p28 lab=BANK[3]}
C {devices/ipin.sym} 980 -220 0 0 {name=p29 lab=BANK[2]}
C {devices/ipin.sym} 980 -200 0 0 {name=p30 lab=BANK[1]}
C {devices/ipin.sym} 980 -180 0 0 {name=p31 lab=BANK[0]}
C {sro_bias.sym} -400 -200 0 0 {name=x2}
C {devices/lab_pin.sym} -400 -340 3 0 {name=p40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -400 -60 1 0 {name=p41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -300 -200 0 1 {name=p42 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} -500 -280 0 0 {name=p43 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -500 -260 0 0 {name=p44 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -500 -240 0 0 {name=p45 sig_type=std_logic lab=QUENCH}
C {devices/lab_pin.sym} -500 -220 0 0 {name=p46 sig_type=std_logic lab=ICRIT[4]}
C {devices/lab_pin.sym} -500 -200 0 0 {name=p47 sig_type=std_logic lab=ICRIT[3]}
C {devices/lab_pin.sym} -500 -180 0 0 {name=p48 sig_type=std_logic lab=ICRIT[2]}
C {devices/lab_pin.sym} -500 -160 0 0 {name=p49 sig_type=std_logic lab=ICRIT[1]}
C {devices/lab_pin.sym} -500 -140 0 0 {name=p50 sig_type=std_logic lab=ICRIT[0]}
C {devices/lab_pin.sym} -300 -180 0 1 {name=p63 sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} -300 -140 0 1 {name=p65 sig_type=std_logic lab=ENB}
C {sro_precharge.sym} -400 200 0 0 {name=x3}
C {devices/lab_pin.sym} -400 80 3 0 {name=p66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -400 320 1 0 {name=p67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -500 140 0 0 {name=p68 sig_type=std_logic lab=QUENCH}
C {devices/lab_pin.sym} -500 160 0 0 {name=p69 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -500 200 0 0 {name=p59 sig_type=std_logic lab=CG[1]}
C {devices/lab_pin.sym} -500 220 0 0 {name=p60 sig_type=std_logic lab=CG[0]}
C {devices/lab_pin.sym} -500 240 0 0 {name=p71 sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} -300 200 0 1 {name=p72 sig_type=std_logic lab=VG}
C {devices/ipin.sym} -640 -300 0 0 {name=p51 lab=IREF}
C {devices/ipin.sym} -640 -280 0 0 {name=p52 lab=EN}
C {devices/ipin.sym} -640 -260 0 0 {name=p53 lab=QUENCH}
C {devices/ipin.sym} -640 -240 0 0 {name=p54 lab=ICRIT[4]}
C {devices/ipin.sym} -640 -220 0 0 {name=p55 lab=ICRIT[3]}
C {devices/ipin.sym} -640 -200 0 0 {name=p56 lab=ICRIT[2]}
C {devices/ipin.sym} -640 -180 0 0 {name=p57 lab=ICRIT[1]}
C {devices/ipin.sym} -640 -160 0 0 {name=p58 lab=ICRIT[0]}
C {devices/ipin.sym} -640 -140 0 0 {name=p61 lab=CG[1]}
C {devices/ipin.sym} -640 -120 0 0 {name=p62 lab=CG[0]}
