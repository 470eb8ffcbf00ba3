v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=RFIN}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=VREF}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=OUTAMP}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=VBP}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=VBN}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=VBPC}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=VBNC}
T {I_DET SOURCES} -100 -470 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -60 -370 0 0 {name=MDET1 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -40 -400 2 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 -370 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -40 -340 2 0 {name=l3 sig_type=std_logic lab=CAS}
C {lab_pin.sym} -40 -370 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 -370 0 0 {name=MDET2 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 -400 2 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 -370 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 100 -340 2 0 {name=l7 sig_type=std_logic lab=CAS}
C {lab_pin.sym} 100 -370 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 -370 0 0 {name=MDET3 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 -400 2 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 -370 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 240 -340 2 0 {name=l11 sig_type=std_logic lab=CAS}
C {lab_pin.sym} 240 -370 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -370 0 0 {name=MDET4 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -400 2 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 -370 0 0 {name=l14 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 380 -340 2 0 {name=l15 sig_type=std_logic lab=CAS}
C {lab_pin.sym} 380 -370 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -370 0 0 {name=MDET5 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -400 2 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 -370 0 0 {name=l18 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 520 -340 2 0 {name=l19 sig_type=std_logic lab=CAS}
C {lab_pin.sym} 520 -370 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -370 0 0 {name=MDET6 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 -400 2 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -370 0 0 {name=l22 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 660 -340 2 0 {name=l23 sig_type=std_logic lab=CAS}
C {lab_pin.sym} 660 -370 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -370 0 0 {name=MDET7 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 -400 2 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 -370 0 0 {name=l26 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 800 -340 2 0 {name=l27 sig_type=std_logic lab=CAS}
C {lab_pin.sym} 800 -370 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 -370 0 0 {name=MDET8 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 -400 2 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 -370 0 0 {name=l30 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 940 -340 2 0 {name=l31 sig_type=std_logic lab=CAS}
C {lab_pin.sym} 940 -370 2 0 {name=l32 sig_type=std_logic lab=VDD}
T {unit sources of the bias interface, 8 lvt units x 0.5 nA = I_det} -100 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -270 0 0 {name=MCAS L=16 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 -300 2 0 {name=l101 sig_type=std_logic lab=CAS}
C {lab_pin.sym} 1060 -270 0 0 {name=l102 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1100 -240 2 0 {name=l103 sig_type=std_logic lab=X}
C {lab_pin.sym} 1100 -270 2 0 {name=l104 sig_type=std_logic lab=VDD}
T {MCAS: one cascode for all eight units, so a supply step no longer moves I_det through their output resistance; W 0.42 keeps its drain small on X} 1140 -300 0 0 0.25 0.25 {}
T {RECTIFIER} -100 -180 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -80 0 0 {name=M1 L=1 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -110 2 0 {name=l33 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 -80 0 0 {name=l34 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 20 -50 2 0 {name=l35 sig_type=std_logic lab=RFIN}
C {lab_pin.sym} 20 -80 2 0 {name=l36 sig_type=std_logic lab=VSS}
T {M1, L = 1 keeps g_m1 R_o near 80, W L = 20 um^2 for flicker} 60 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -80 0 0 {name=CO model=cap_mim_m3_1 W=7.4 L=7.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 -110 2 0 {name=l37 sig_type=std_logic lab=X}
C {lab_pin.sym} 560 -50 2 0 {name=l38 sig_type=std_logic lab=VSS}
T {C_o, output pole 1.11 kHz at slow (1.04 kHz with the resistor TC)} 600 -110 0 0 0.25 0.25 {}
T {FOLLOWER} 1000 -180 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -80 0 0 {name=M2 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -110 2 0 {name=l39 sig_type=std_logic lab=FD}
C {lab_pin.sym} 1020 -80 0 0 {name=l40 sig_type=std_logic lab=X}
C {lab_pin.sym} 1060 -50 2 0 {name=l41 sig_type=std_logic lab=OUTAMP}
C {lab_pin.sym} 1060 -80 2 0 {name=l42 sig_type=std_logic lab=VSS}
T {M2, small gate load on X, its noise is divided by g_m1 R_o} 1100 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -200 0 0 {name=MFC L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -230 2 0 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -200 0 0 {name=l106 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1060 -170 2 0 {name=l107 sig_type=std_logic lab=FD}
C {lab_pin.sym} 1060 -200 2 0 {name=l108 sig_type=std_logic lab=VSS}
T {MFC: holds the drain of M2 at VBNC less one V_GS, so a supply step reaches X neither through its C_gd nor its output resistance} 1100 -200 0 0 0.25 0.25 {}
T {I_FOL SINKS} 1000 50 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 150 0 0 {name=MFOL1 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 120 2 0 {name=l43 sig_type=std_logic lab=OUTAMP}
C {lab_pin.sym} 1020 150 0 0 {name=l44 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1060 180 2 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 150 2 0 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1180 150 0 0 {name=MFOL2 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 120 2 0 {name=l47 sig_type=std_logic lab=OUTAMP}
C {lab_pin.sym} 1160 150 0 0 {name=l48 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1200 180 2 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 150 2 0 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1320 150 0 0 {name=MFOL3 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 120 2 0 {name=l51 sig_type=std_logic lab=OUTAMP}
C {lab_pin.sym} 1300 150 0 0 {name=l52 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1340 180 2 0 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 150 2 0 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1460 150 0 0 {name=MFOL4 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 120 2 0 {name=l55 sig_type=std_logic lab=OUTAMP}
C {lab_pin.sym} 1440 150 0 0 {name=l56 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1480 180 2 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 150 2 0 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 150 0 0 {name=MFOL5 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 120 2 0 {name=l59 sig_type=std_logic lab=OUTAMP}
C {lab_pin.sym} 1580 150 0 0 {name=l60 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1620 180 2 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 150 2 0 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1740 150 0 0 {name=MFOL6 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 120 2 0 {name=l63 sig_type=std_logic lab=OUTAMP}
C {lab_pin.sym} 1720 150 0 0 {name=l64 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1760 180 2 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 150 2 0 {name=l66 sig_type=std_logic lab=VSS}
T {unit sinks of the bias interface, 6 x 0.5 nA = I_fol} 1000 220 0 0 0.25 0.25 {}
T {FEEDBACK AND BYPASS} -100 300 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 420 0 0 {name=RFB1 W=0.35 L=1770 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 390 2 0 {name=l67 sig_type=std_logic lab=OUTAMP}
C {lab_pin.sym} 0 450 2 0 {name=l68 sig_type=std_logic lab=FB1}
C {lab_pin.sym} -20 420 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 140 420 0 0 {name=RFB2 W=0.35 L=1770 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 140 390 2 0 {name=l70 sig_type=std_logic lab=FB1}
C {lab_pin.sym} 140 450 2 0 {name=l71 sig_type=std_logic lab=FB2}
C {lab_pin.sym} 120 420 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 280 420 0 0 {name=RFB3 W=0.35 L=1770 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 280 390 2 0 {name=l73 sig_type=std_logic lab=FB2}
C {lab_pin.sym} 280 450 2 0 {name=l74 sig_type=std_logic lab=FB3}
C {lab_pin.sym} 260 420 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 420 420 0 0 {name=RFB4 W=0.35 L=1770 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 390 2 0 {name=l76 sig_type=std_logic lab=FB3}
C {lab_pin.sym} 420 450 2 0 {name=l77 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 400 420 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {R_fb = 4 x 1770 um at W = 0.35, 52 MOhm at tt for a follower gain of 0.7 and R_fb C_ext of 2.1 to 2.8 s} -100 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 420 0 0 {name=CBYP1 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 390 2 0 {name=l79 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 640 450 2 0 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 420 0 0 {name=CBYP2 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {lab_pin.sym} 740 390 2 0 {name=l99 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 740 450 2 0 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 420 0 0 {name=CBYP3 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 390 2 0 {name=l101 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 840 450 2 0 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 420 0 0 {name=CBYP4 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 390 2 0 {name=l103 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 940 450 2 0 {name=l104 sig_type=std_logic lab=VSS}
T {RF bypass on M1 gate, 2.07 pF at cap low against 1.5 nH to C_ext, in four 17 x 17 parts because the kit's MIM is at most 30 um a side} 980 390 0 0 0.25 0.25 {}
