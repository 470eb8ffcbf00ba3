v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -900 0 0 {name=p1 lab=TAIL}
C {iopin.sym} -600 -860 0 0 {name=p2 lab=INP}
C {iopin.sym} -600 -820 0 0 {name=p3 lab=INN}
C {iopin.sym} -600 -780 0 0 {name=p4 lab=DP}
C {iopin.sym} -600 -740 0 0 {name=p5 lab=DN}
C {iopin.sym} -600 -700 0 0 {name=p6 lab=WP}
C {iopin.sym} -600 -660 0 0 {name=p7 lab=WN}
T {INPUT PAIR} -600 -560 0 0 0.5 0.5 {}
T {MPA-MPD, MNA-MND: pfet_01v8, never lvt (5.86 against 10.89 mV um). Four fingers of W 50, L 0.5 per side give W L = 100 um^2, 0.59 mV per device} -400 -500 0 0 0.2 0.2 {}
T {W/L = 400 per side keeps |V_GS| near 0.63 V at ss, 0 C, so the tail keeps over 100 mV at 1.1 V} -400 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -300 0 0 {name=MPA L=0.5 W=50 nf=1 mult=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -330 0 1 {name=l1 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -420 -300 0 0 {name=l2 sig_type=std_logic lab=INP}
C {lab_pin.sym} -380 -270 0 1 {name=l3 sig_type=std_logic lab=DP}
C {lab_pin.sym} -380 -300 0 1 {name=l4 sig_type=std_logic lab=WP}
T {WP well} -340 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -300 0 0 {name=MPB L=0.5 W=50 nf=1 mult=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -330 0 1 {name=l5 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -220 -300 0 0 {name=l6 sig_type=std_logic lab=INP}
C {lab_pin.sym} -180 -270 0 1 {name=l7 sig_type=std_logic lab=DP}
C {lab_pin.sym} -180 -300 0 1 {name=l8 sig_type=std_logic lab=WP}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MPC L=0.5 W=50 nf=1 mult=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 -300 0 0 {name=l10 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 -270 0 1 {name=l11 sig_type=std_logic lab=DP}
C {lab_pin.sym} 20 -300 0 1 {name=l12 sig_type=std_logic lab=WP}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MPD L=0.5 W=50 nf=1 mult=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l13 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 180 -300 0 0 {name=l14 sig_type=std_logic lab=INP}
C {lab_pin.sym} 220 -270 0 1 {name=l15 sig_type=std_logic lab=DP}
C {lab_pin.sym} 220 -300 0 1 {name=l16 sig_type=std_logic lab=WP}
C {sky130_fd_pr/pfet_01v8.sym} -400 0 0 0 {name=MNA L=0.5 W=50 nf=1 mult=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -30 0 1 {name=l17 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -420 0 0 0 {name=l18 sig_type=std_logic lab=INN}
C {lab_pin.sym} -380 30 0 1 {name=l19 sig_type=std_logic lab=DN}
C {lab_pin.sym} -380 0 0 1 {name=l20 sig_type=std_logic lab=WN}
T {WN well} -340 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 0 0 0 {name=MNB L=0.5 W=50 nf=1 mult=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l21 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -220 0 0 0 {name=l22 sig_type=std_logic lab=INN}
C {lab_pin.sym} -180 30 0 1 {name=l23 sig_type=std_logic lab=DN}
C {lab_pin.sym} -180 0 0 1 {name=l24 sig_type=std_logic lab=WN}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MNC L=0.5 W=50 nf=1 mult=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l25 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l26 sig_type=std_logic lab=INN}
C {lab_pin.sym} 20 30 0 1 {name=l27 sig_type=std_logic lab=DN}
C {lab_pin.sym} 20 0 0 1 {name=l28 sig_type=std_logic lab=WN}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MND L=0.5 W=50 nf=1 mult=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l29 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 180 0 0 0 {name=l30 sig_type=std_logic lab=INN}
C {lab_pin.sym} 220 30 0 1 {name=l31 sig_type=std_logic lab=DN}
C {lab_pin.sym} 220 0 0 1 {name=l32 sig_type=std_logic lab=WN}
T {DUMMIES} -400 150 0 0 0.5 0.5 {}
T {MDP1 and MDN1: the dummy fingers that close the drawn row, one at each end in a well of its own (WP on the left, WN on the right). Every terminal sits on that well, so they conduct nothing and LVS drops them} -400 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 320 0 0 {name=MDP1 L=0.5 W=50 nf=1 mult=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 290 0 1 {name=l33 sig_type=std_logic lab=WP}
C {lab_pin.sym} -420 320 0 0 {name=l34 sig_type=std_logic lab=WP}
C {lab_pin.sym} -380 350 0 1 {name=l35 sig_type=std_logic lab=WP}
C {lab_pin.sym} -380 320 0 1 {name=l36 sig_type=std_logic lab=WP}
C {sky130_fd_pr/pfet_01v8.sym} -200 320 0 0 {name=MDN1 L=0.5 W=50 nf=1 mult=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 290 0 1 {name=l41 sig_type=std_logic lab=WN}
C {lab_pin.sym} -220 320 0 0 {name=l42 sig_type=std_logic lab=WN}
C {lab_pin.sym} -180 350 0 1 {name=l43 sig_type=std_logic lab=WN}
C {lab_pin.sym} -180 320 0 1 {name=l44 sig_type=std_logic lab=WN}
