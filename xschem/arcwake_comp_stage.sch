v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -1000 0 0 {name=p1 lab=VDD}
C {iopin.sym} -800 -960 0 0 {name=p2 lab=VSS}
C {iopin.sym} -800 -920 0 0 {name=p3 lab=TOP}
C {iopin.sym} -800 -880 0 0 {name=p4 lab=DP}
C {iopin.sym} -800 -840 0 0 {name=p5 lab=DN}
C {iopin.sym} -800 -760 0 0 {name=p7 lab=VBN}
C {iopin.sym} -800 -720 0 0 {name=p8 lab=OUT}
T {TAIL SOURCE} -600 -900 0 0 0.5 0.5 {}
T {MT1-MT6: 3 nA, six unit sources on VBPS (W 1, L 16), into the top of the ladder, whose foot is the pair's TAIL} -600 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -750 0 0 {name=MT1 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -780 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -620 -750 0 0 {name=l2 sig_type=std_logic lab=VBPS}
C {lab_pin.sym} -580 -720 0 1 {name=l3 sig_type=std_logic lab=TOP}
C {lab_pin.sym} -580 -750 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -400 -750 0 0 {name=MT2 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -780 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -420 -750 0 0 {name=l6 sig_type=std_logic lab=VBPS}
C {lab_pin.sym} -380 -720 0 1 {name=l7 sig_type=std_logic lab=TOP}
C {lab_pin.sym} -380 -750 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -200 -750 0 0 {name=MT3 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -780 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -220 -750 0 0 {name=l10 sig_type=std_logic lab=VBPS}
C {lab_pin.sym} -180 -720 0 1 {name=l11 sig_type=std_logic lab=TOP}
C {lab_pin.sym} -180 -750 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -750 0 0 {name=MT4 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -780 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -750 0 0 {name=l14 sig_type=std_logic lab=VBPS}
C {lab_pin.sym} 20 -720 0 1 {name=l15 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 20 -750 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -750 0 0 {name=MT5 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -780 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -750 0 0 {name=l18 sig_type=std_logic lab=VBPS}
C {lab_pin.sym} 220 -720 0 1 {name=l19 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 220 -750 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -750 0 0 {name=MT6 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -780 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -750 0 0 {name=l22 sig_type=std_logic lab=VBPS}
C {lab_pin.sym} 420 -720 0 1 {name=l23 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 420 -750 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {CASCODES} -600 -600 0 0 0.5 0.5 {}
T {MCP, MCN: gate on VSS, bulk on their own source. They hide the pair drains (W 200) from LN, and their V_SG (W/L 50) leaves the pair about VREF of V_SD} -600 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -450 0 0 {name=MCP L=0.5 W=25 nf=1 mult=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 nrd=0.0116 nrs=0.0116 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -480 0 1 {name=l25 sig_type=std_logic lab=DP}
C {lab_pin.sym} -620 -450 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -580 -420 0 1 {name=l27 sig_type=std_logic lab=LP}
C {lab_pin.sym} -580 -450 0 1 {name=l28 sig_type=std_logic lab=DP}
T {W/L 50, own well} -540 -470 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -450 0 0 {name=MCN L=0.5 W=25 nf=1 mult=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 nrd=0.0116 nrs=0.0116 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -480 0 1 {name=l29 sig_type=std_logic lab=DN}
C {lab_pin.sym} -220 -450 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 -420 0 1 {name=l31 sig_type=std_logic lab=LN}
C {lab_pin.sym} -180 -450 0 1 {name=l32 sig_type=std_logic lab=DN}
T {W/L 50, own well} -140 -470 0 0 0.15 0.15 {}
T {LOAD} -600 -300 0 0 0.5 0.5 {}
T {MLP, MLN: W L = 40 um^2 for 0.53 mV per device, 0.7 mV input-referred for the two; L 4 keeps V_GS high enough for MG} -600 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -150 0 0 {name=MLP L=4 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -180 0 1 {name=l33 sig_type=std_logic lab=LP}
C {lab_pin.sym} -620 -150 0 0 {name=l34 sig_type=std_logic lab=LP}
C {lab_pin.sym} -580 -120 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -580 -150 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {diode} -540 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -150 0 0 {name=MLN L=4 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -180 0 1 {name=l37 sig_type=std_logic lab=LN}
C {lab_pin.sym} -220 -150 0 0 {name=l38 sig_type=std_logic lab=LP}
C {lab_pin.sym} -180 -120 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 -150 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {mirror} -140 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -150 0 0 {name=MLC L=8 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -180 0 1 {name=l41 sig_type=std_logic lab=LN}
C {lab_pin.sym} 180 -150 0 0 {name=l42 sig_type=std_logic lab=LN}
C {lab_pin.sym} 220 -120 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -150 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {MLC: clamp diode, 1/40 of MLN, sets the gain near 30 and holds LN within 0.1 V above balance} 260 -170 0 0 0.15 0.15 {}
T {SECOND STAGE} -600 0 0 0 0.5 0.5 {}
T {MGS1-MGS3: 1.5 nA, three unit sources on VBPS against MG} -600 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 150 0 0 {name=MG L=2 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -580 120 0 1 {name=l45 sig_type=std_logic lab=X}
C {lab_pin.sym} -620 150 0 0 {name=l46 sig_type=std_logic lab=LN}
C {lab_pin.sym} -580 180 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -580 150 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {MG: lvt, 1 um^2, trips within 20 mV of the MLP V_GS with little load on LN} -540 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 150 0 0 {name=MGS1 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 120 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -220 150 0 0 {name=l50 sig_type=std_logic lab=VBPS}
C {lab_pin.sym} -180 180 0 1 {name=l51 sig_type=std_logic lab=X}
C {lab_pin.sym} -180 150 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=MGS2 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 150 0 0 {name=l54 sig_type=std_logic lab=VBPS}
C {lab_pin.sym} 20 180 0 1 {name=l55 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 150 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 150 0 0 {name=MGS3 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 120 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 150 0 0 {name=l58 sig_type=std_logic lab=VBPS}
C {lab_pin.sym} 220 180 0 1 {name=l59 sig_type=std_logic lab=X}
C {lab_pin.sym} 220 150 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {MGD, MGK: VBPS, the stage's own gate line from VBN (one unit diode on one unit sink, 0.5 nA) for MT1-MT6, MGS1-MGS3 and MOP. VBP then carries only the core and I_det, so that no DOUT edge and no tail node loads it} 400 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 150 0 0 {name=MGD L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 120 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 150 0 0 {name=l122 sig_type=std_logic lab=VBPS}
C {lab_pin.sym} 520 180 0 1 {name=l123 sig_type=std_logic lab=VBPS}
C {lab_pin.sym} 520 150 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 150 0 0 {name=MGK L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 120 0 1 {name=l125 sig_type=std_logic lab=VBPS}
C {lab_pin.sym} 680 150 0 0 {name=l126 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 720 180 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 150 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {capa.sym} 2800 -700 0 0 {name=Cw_vbps m=1 value=5f}
C {lab_pin.sym} 2800 -730 0 1 {name=l129 sig_type=std_logic lab=VBPS}
C {lab_pin.sym} 2800 -670 0 1 {name=l130 sig_type=std_logic lab=VSS}
T {STARVED OUTPUT} -600 300 0 0 0.5 0.5 {}
T {MOP, MON: 0.5 nA each way, one unit source and one unit sink. MOB, MNB (minimum size) bypass them once Z has switched, so Y snaps through the threshold of MBP/MBN} -600 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 450 0 0 {name=MOP L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 420 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -620 450 0 0 {name=l62 sig_type=std_logic lab=VBPS}
C {lab_pin.sym} -580 480 0 1 {name=l63 sig_type=std_logic lab=A}
C {lab_pin.sym} -580 450 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {unit source} -540 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 450 0 0 {name=MOB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 420 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -420 450 0 0 {name=l66 sig_type=std_logic lab=Z}
C {lab_pin.sym} -380 480 0 1 {name=l67 sig_type=std_logic lab=A}
C {lab_pin.sym} -380 450 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {bypass} -340 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 650 0 0 {name=MOI L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 620 0 1 {name=l69 sig_type=std_logic lab=A}
C {lab_pin.sym} -620 650 0 0 {name=l70 sig_type=std_logic lab=X}
C {lab_pin.sym} -580 680 0 1 {name=l71 sig_type=std_logic lab=Y}
C {lab_pin.sym} -580 650 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {MOI, MNI: L 2, off at the fast corner with X 30 mV from a rail, and a light load on X} -540 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 850 0 0 {name=MNI L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 820 0 1 {name=l73 sig_type=std_logic lab=Y}
C {lab_pin.sym} -620 850 0 0 {name=l74 sig_type=std_logic lab=X}
C {lab_pin.sym} -580 880 0 1 {name=l75 sig_type=std_logic lab=B}
C {lab_pin.sym} -580 850 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -600 1050 0 0 {name=MON L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 1020 0 1 {name=l77 sig_type=std_logic lab=B}
C {lab_pin.sym} -620 1050 0 0 {name=l78 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -580 1080 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -580 1050 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {unit sink} -540 1030 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 1050 0 0 {name=MNB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 1020 0 1 {name=l81 sig_type=std_logic lab=B}
C {lab_pin.sym} -420 1050 0 0 {name=l82 sig_type=std_logic lab=Z}
C {lab_pin.sym} -380 1080 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 1050 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {bypass} -340 1030 0 0 0.15 0.15 {}
T {OUTPUT BUFFER} 200 300 0 0 0.5 0.5 {}
T {MBP, MBN, MDP, MDN: drive the stated maximum DOUT load (one inv_1 and 0.4 pF) in tens of ns. L 1 in MBP/MBN limits the crowbar while Y slews, and L 0.5 in MDP/MDN keeps the driver leakage at the fast corner in the pA range} 200 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=MBP L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 500 0 0 {name=l86 sig_type=std_logic lab=Y}
C {lab_pin.sym} 220 530 0 1 {name=l87 sig_type=std_logic lab=Z}
C {lab_pin.sym} 220 500 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=MBN L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l89 sig_type=std_logic lab=Z}
C {lab_pin.sym} 180 700 0 0 {name=l90 sig_type=std_logic lab=Y}
C {lab_pin.sym} 220 730 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 700 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 500 0 0 {name=MDP L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 470 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 500 0 0 {name=l94 sig_type=std_logic lab=Z}
C {lab_pin.sym} 520 530 0 1 {name=l95 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 520 500 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 700 0 0 {name=MDN L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 670 0 1 {name=l97 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 480 700 0 0 {name=l98 sig_type=std_logic lab=Z}
C {lab_pin.sym} 520 730 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 700 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {WIRE LOADS} 1000 -900 0 0 0.5 0.5 {}
T {estimated wire load: 0.1 fF per um of half-perimeter of the net devices side by side, 1 fF per via stack, 2 fF below three devices. DP and DN count the pair as well} 1000 -850 0 0 0.2 0.2 {}
C {capa.sym} 1000 -700 0 0 {name=Cw_top m=1 value=8f}
C {lab_pin.sym} 1000 -730 0 1 {name=l101 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 1000 -670 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {capa.sym} 1150 -700 0 0 {name=Cw_dp m=1 value=29f}
C {lab_pin.sym} 1150 -730 0 1 {name=l103 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1150 -670 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {capa.sym} 1300 -700 0 0 {name=Cw_dn m=1 value=29f}
C {lab_pin.sym} 1300 -730 0 1 {name=l105 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1300 -670 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {capa.sym} 1450 -700 0 0 {name=Cw_lp m=1 value=9f}
C {lab_pin.sym} 1450 -730 0 1 {name=l107 sig_type=std_logic lab=LP}
C {lab_pin.sym} 1450 -670 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {capa.sym} 1600 -700 0 0 {name=Cw_ln m=1 value=9f}
C {lab_pin.sym} 1600 -730 0 1 {name=l109 sig_type=std_logic lab=LN}
C {lab_pin.sym} 1600 -670 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {capa.sym} 1750 -700 0 0 {name=Cw_x m=1 value=8f}
C {lab_pin.sym} 1750 -730 0 1 {name=l111 sig_type=std_logic lab=X}
C {lab_pin.sym} 1750 -670 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {capa.sym} 1900 -700 0 0 {name=Cw_a m=1 value=5f}
C {lab_pin.sym} 1900 -730 0 1 {name=l113 sig_type=std_logic lab=A}
C {lab_pin.sym} 1900 -670 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {capa.sym} 2050 -700 0 0 {name=Cw_y m=1 value=5f}
C {lab_pin.sym} 2050 -730 0 1 {name=l115 sig_type=std_logic lab=Y}
C {lab_pin.sym} 2050 -670 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {capa.sym} 2200 -700 0 0 {name=Cw_b m=1 value=5f}
C {lab_pin.sym} 2200 -730 0 1 {name=l117 sig_type=std_logic lab=B}
C {lab_pin.sym} 2200 -670 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {capa.sym} 2350 -700 0 0 {name=Cw_z m=1 value=6f}
C {lab_pin.sym} 2350 -730 0 1 {name=l119 sig_type=std_logic lab=Z}
C {lab_pin.sym} 2350 -670 0 1 {name=l120 sig_type=std_logic lab=VSS}
