v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -1100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -1060 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -1020 0 0 {name=p3 lab=VBP}
C {iopin.sym} -600 -980 0 0 {name=p4 lab=VBN}
C {iopin.sym} -600 -940 0 0 {name=p5 lab=VBPC}
C {iopin.sym} -600 -900 0 0 {name=p6 lab=VBNC}
T {CORE} -600 -800 0 0 0.5 0.5 {}
T {MP1A-D: VBP diode, four lvt units (W 1, L 16), 0.5 nA each. lvt leaves VBP 0.45 V below VDD at ss, 0 C, so MNC fits under it} -400 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -650 0 0 {name=MP1A L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 -680 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -420 -650 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -380 -620 0 1 {name=l3 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -380 -650 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -650 0 0 {name=MP1B L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -680 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -220 -650 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -180 -620 0 1 {name=l7 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -180 -650 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -650 0 0 {name=MP1C L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -680 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -650 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -620 0 1 {name=l11 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -650 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -650 0 0 {name=MP1D L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -680 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -650 0 0 {name=l14 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 -620 0 1 {name=l15 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 -650 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {MP2A-D: four lvt units into the VBN diode, MPC holds their drains a fixed V_SD below VDD} 500 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -650 0 0 {name=MP2A L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -680 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 -650 0 0 {name=l18 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 520 -620 0 1 {name=l19 sig_type=std_logic lab=P2}
C {lab_pin.sym} 520 -650 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -650 0 0 {name=MP2B L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -680 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 -650 0 0 {name=l22 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 720 -620 0 1 {name=l23 sig_type=std_logic lab=P2}
C {lab_pin.sym} 720 -650 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -650 0 0 {name=MP2C L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -680 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -650 0 0 {name=l26 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 920 -620 0 1 {name=l27 sig_type=std_logic lab=P2}
C {lab_pin.sym} 920 -650 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -650 0 0 {name=MP2D L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -680 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 -650 0 0 {name=l30 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1120 -620 0 1 {name=l31 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1120 -650 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -500 0 0 {name=MPC L=16 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -530 0 1 {name=l33 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1280 -500 0 0 {name=l34 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1320 -470 0 1 {name=l35 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1320 -500 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {MPC: cascode, lvt so that it fits between VBPC and VBN} 1360 -540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -450 0 0 {name=MNC L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -480 0 1 {name=l37 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -420 -450 0 0 {name=l38 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} -380 -420 0 1 {name=l39 sig_type=std_logic lab=N2}
C {lab_pin.sym} -380 -450 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {MNC: cascode, holds the drains of MN2A-AF at VBNC less one V_GS, so VBP no longer sees their output resistance (V_A near 7 V)} -340 -490 0 0 0.15 0.15 {}
T {MN1A-D: VBN diode, four units (W 1, L 16), the unit side of the K = 8 pair} 500 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -250 0 0 {name=MN1A L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -280 0 1 {name=l41 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 480 -250 0 0 {name=l42 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 520 -220 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -250 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -250 0 0 {name=MN1B L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -280 0 1 {name=l45 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 680 -250 0 0 {name=l46 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 720 -220 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -250 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -250 0 0 {name=MN1C L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -280 0 1 {name=l49 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 880 -250 0 0 {name=l50 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 920 -220 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -250 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -250 0 0 {name=MN1D L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -280 0 1 {name=l53 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1080 -250 0 0 {name=l54 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1120 -220 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -250 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {MN2A-AF: 32 units, K = 8 against MN1A-D, same W and L so that K holds at every corner} -400 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -50 0 0 {name=MN2A L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -80 0 1 {name=l57 sig_type=std_logic lab=N2}
C {lab_pin.sym} -420 -50 0 0 {name=l58 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -380 -20 0 1 {name=l59 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} -380 -50 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -240 -50 0 0 {name=MN2B L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 -80 0 1 {name=l61 sig_type=std_logic lab=N2}
C {lab_pin.sym} -260 -50 0 0 {name=l62 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -220 -20 0 1 {name=l63 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} -220 -50 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -80 -50 0 0 {name=MN2C L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -60 -80 0 1 {name=l65 sig_type=std_logic lab=N2}
C {lab_pin.sym} -100 -50 0 0 {name=l66 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -60 -20 0 1 {name=l67 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} -60 -50 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 80 -50 0 0 {name=MN2D L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 -80 0 1 {name=l69 sig_type=std_logic lab=N2}
C {lab_pin.sym} 60 -50 0 0 {name=l70 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 100 -20 0 1 {name=l71 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 100 -50 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 -50 0 0 {name=MN2E L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -80 0 1 {name=l73 sig_type=std_logic lab=N2}
C {lab_pin.sym} 220 -50 0 0 {name=l74 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 260 -20 0 1 {name=l75 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 260 -50 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -50 0 0 {name=MN2F L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -80 0 1 {name=l77 sig_type=std_logic lab=N2}
C {lab_pin.sym} 380 -50 0 0 {name=l78 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 420 -20 0 1 {name=l79 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 420 -50 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 -50 0 0 {name=MN2G L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -80 0 1 {name=l81 sig_type=std_logic lab=N2}
C {lab_pin.sym} 540 -50 0 0 {name=l82 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 580 -20 0 1 {name=l83 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 580 -50 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 -50 0 0 {name=MN2H L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -80 0 1 {name=l85 sig_type=std_logic lab=N2}
C {lab_pin.sym} 700 -50 0 0 {name=l86 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 740 -20 0 1 {name=l87 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 740 -50 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 -50 0 0 {name=MN2I L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -80 0 1 {name=l89 sig_type=std_logic lab=N2}
C {lab_pin.sym} 860 -50 0 0 {name=l90 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 900 -20 0 1 {name=l91 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 900 -50 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -50 0 0 {name=MN2J L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -80 0 1 {name=l93 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1020 -50 0 0 {name=l94 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1060 -20 0 1 {name=l95 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 1060 -50 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -50 0 0 {name=MN2K L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -80 0 1 {name=l97 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1180 -50 0 0 {name=l98 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 -20 0 1 {name=l99 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 1220 -50 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -50 0 0 {name=MN2L L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -80 0 1 {name=l101 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1340 -50 0 0 {name=l102 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1380 -20 0 1 {name=l103 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 1380 -50 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1520 -50 0 0 {name=MN2M L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 -80 0 1 {name=l105 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1500 -50 0 0 {name=l106 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1540 -20 0 1 {name=l107 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 1540 -50 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -50 0 0 {name=MN2N L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -80 0 1 {name=l109 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1660 -50 0 0 {name=l110 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1700 -20 0 1 {name=l111 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 1700 -50 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1840 -50 0 0 {name=MN2O L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 -80 0 1 {name=l113 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1820 -50 0 0 {name=l114 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1860 -20 0 1 {name=l115 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 1860 -50 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -50 0 0 {name=MN2P L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -80 0 1 {name=l117 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1980 -50 0 0 {name=l118 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2020 -20 0 1 {name=l119 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 2020 -50 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -400 70 0 0 {name=MN2Q L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 40 0 1 {name=l121 sig_type=std_logic lab=N2}
C {lab_pin.sym} -420 70 0 0 {name=l122 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -380 100 0 1 {name=l123 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} -380 70 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -240 70 0 0 {name=MN2R L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 40 0 1 {name=l125 sig_type=std_logic lab=N2}
C {lab_pin.sym} -260 70 0 0 {name=l126 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -220 100 0 1 {name=l127 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} -220 70 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -80 70 0 0 {name=MN2S L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -60 40 0 1 {name=l129 sig_type=std_logic lab=N2}
C {lab_pin.sym} -100 70 0 0 {name=l130 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -60 100 0 1 {name=l131 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} -60 70 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 80 70 0 0 {name=MN2T L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 40 0 1 {name=l133 sig_type=std_logic lab=N2}
C {lab_pin.sym} 60 70 0 0 {name=l134 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 100 100 0 1 {name=l135 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 100 70 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 70 0 0 {name=MN2U L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 40 0 1 {name=l137 sig_type=std_logic lab=N2}
C {lab_pin.sym} 220 70 0 0 {name=l138 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 260 100 0 1 {name=l139 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 260 70 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 70 0 0 {name=MN2V L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 40 0 1 {name=l141 sig_type=std_logic lab=N2}
C {lab_pin.sym} 380 70 0 0 {name=l142 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 420 100 0 1 {name=l143 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 420 70 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 70 0 0 {name=MN2W L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 40 0 1 {name=l145 sig_type=std_logic lab=N2}
C {lab_pin.sym} 540 70 0 0 {name=l146 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 580 100 0 1 {name=l147 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 580 70 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 70 0 0 {name=MN2X L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 40 0 1 {name=l149 sig_type=std_logic lab=N2}
C {lab_pin.sym} 700 70 0 0 {name=l150 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 740 100 0 1 {name=l151 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 740 70 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 70 0 0 {name=MN2Y L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 40 0 1 {name=l153 sig_type=std_logic lab=N2}
C {lab_pin.sym} 860 70 0 0 {name=l154 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 900 100 0 1 {name=l155 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 900 70 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 70 0 0 {name=MN2Z L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 40 0 1 {name=l157 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1020 70 0 0 {name=l158 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1060 100 0 1 {name=l159 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 1060 70 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 70 0 0 {name=MN2AA L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 40 0 1 {name=l161 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1180 70 0 0 {name=l162 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 100 0 1 {name=l163 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 1220 70 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1360 70 0 0 {name=MN2AB L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 40 0 1 {name=l165 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1340 70 0 0 {name=l166 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1380 100 0 1 {name=l167 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 1380 70 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1520 70 0 0 {name=MN2AC L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 40 0 1 {name=l169 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1500 70 0 0 {name=l170 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1540 100 0 1 {name=l171 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 1540 70 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 70 0 0 {name=MN2AD L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 40 0 1 {name=l173 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1660 70 0 0 {name=l174 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1700 100 0 1 {name=l175 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 1700 70 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1840 70 0 0 {name=MN2AE L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 40 0 1 {name=l177 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1820 70 0 0 {name=l178 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1860 100 0 1 {name=l179 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 1860 70 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 70 0 0 {name=MN2AF L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 40 0 1 {name=l181 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1980 70 0 0 {name=l182 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2020 100 0 1 {name=l183 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 2020 70 0 1 {name=l184 sig_type=std_logic lab=VSS}
T {R1-R3: 3 x 1500 um at W 0.35, about 33 MOhm, sets 2 nA per branch at tt} -400 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} -400 400 0 0 {name=R1 W=0.35 L=1500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} -400 370 0 1 {name=l185 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} -400 430 0 1 {name=l186 sig_type=std_logic lab=RES_MID1}
C {lab_pin.sym} -420 400 0 0 {name=l187 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} -250 400 0 0 {name=R2 W=0.35 L=1500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} -250 370 0 1 {name=l188 sig_type=std_logic lab=RES_MID1}
C {lab_pin.sym} -250 430 0 1 {name=l189 sig_type=std_logic lab=RES_MID2}
C {lab_pin.sym} -270 400 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} -100 400 0 0 {name=R3 W=0.35 L=1500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} -100 370 0 1 {name=l191 sig_type=std_logic lab=RES_MID2}
C {lab_pin.sym} -100 430 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -120 400 0 0 {name=l193 sig_type=std_logic lab=VSS}
T {CASCODE LINES} -600 550 0 0 0.5 0.5 {}
T {MB1, MB2: VBPC, one regular unit diode on one VBN sink, V_SG near 0.8 V sets 0.3 V across MP2A-D and the I_det units} -400 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 700 0 0 {name=MB1 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 670 0 1 {name=l194 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -420 700 0 0 {name=l195 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -380 730 0 1 {name=l196 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -380 700 0 1 {name=l197 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -400 850 0 0 {name=MB2 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 820 0 1 {name=l198 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -420 850 0 0 {name=l199 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -380 880 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 850 0 1 {name=l201 sig_type=std_logic lab=VSS}
T {MF, MK1, MK2: VBNC, a unit on VBPC into an lvt diode over a regular one, about 0.3 V above the drains of MN2A-AF} 100 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 700 0 0 {name=MF L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 670 0 1 {name=l202 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 700 0 0 {name=l203 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 120 730 0 1 {name=l204 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 120 700 0 1 {name=l205 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 850 0 0 {name=MK1 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 820 0 1 {name=l206 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 80 850 0 0 {name=l207 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 120 880 0 1 {name=l208 sig_type=std_logic lab=MK}
C {lab_pin.sym} 120 850 0 1 {name=l209 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 1000 0 0 {name=MK2 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 970 0 1 {name=l210 sig_type=std_logic lab=MK}
C {lab_pin.sym} 80 1000 0 0 {name=l211 sig_type=std_logic lab=MK}
C {lab_pin.sym} 120 1030 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 1000 0 1 {name=l213 sig_type=std_logic lab=VSS}
T {START-UP} -600 1150 0 0 0.5 0.5 {}
T {MS1A-B: two lvt units on VBP pull SENSE up once the core runs} -400 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 1300 0 0 {name=MS1A L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 1270 0 1 {name=l214 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -420 1300 0 0 {name=l215 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -380 1330 0 1 {name=l216 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} -380 1300 0 1 {name=l217 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 1300 0 0 {name=MS1B L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 1270 0 1 {name=l218 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -220 1300 0 0 {name=l219 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -180 1330 0 1 {name=l220 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} -180 1300 0 1 {name=l221 sig_type=std_logic lab=VDD}
T {MS2: pulls SENSE down while VBPC sits near VDD (core off), its leakage goes into MK, not VBN} 0 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MS2 L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l222 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} -20 1300 0 0 {name=l223 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 20 1330 0 1 {name=l224 sig_type=std_logic lab=MK}
C {lab_pin.sym} 20 1300 0 1 {name=l225 sig_type=std_logic lab=VSS}
T {MS3, MS4: unit on VBN, switched in only during start-up, holds SENSE low until the core outruns MS9} 300 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1500 0 0 {name=MS3 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1470 0 1 {name=l226 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 280 1500 0 0 {name=l227 sig_type=std_logic lab=START}
C {lab_pin.sym} 320 1530 0 1 {name=l228 sig_type=std_logic lab=SENSE_TAIL}
C {lab_pin.sym} 320 1500 0 1 {name=l229 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1650 0 0 {name=MS4 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1620 0 1 {name=l230 sig_type=std_logic lab=SENSE_TAIL}
C {lab_pin.sym} 280 1650 0 0 {name=l231 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 320 1680 0 1 {name=l232 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1650 0 1 {name=l233 sig_type=std_logic lab=VSS}
T {MS5, MS6: inverter with a weak L 8 pull-down, trips only when SENSE is near VDD} 600 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1500 0 0 {name=MS5 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1470 0 1 {name=l234 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 1500 0 0 {name=l235 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 620 1530 0 1 {name=l236 sig_type=std_logic lab=START}
C {lab_pin.sym} 620 1500 0 1 {name=l237 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1650 0 0 {name=MS6 L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1620 0 1 {name=l238 sig_type=std_logic lab=START}
C {lab_pin.sym} 580 1650 0 0 {name=l239 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 620 1680 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1650 0 1 {name=l241 sig_type=std_logic lab=VSS}
T {MS7, MS8: minimum inverter for START_N} 900 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1500 0 0 {name=MS7 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1470 0 1 {name=l242 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 1500 0 0 {name=l243 sig_type=std_logic lab=START}
C {lab_pin.sym} 920 1530 0 1 {name=l244 sig_type=std_logic lab=START_N}
C {lab_pin.sym} 920 1500 0 1 {name=l245 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 1650 0 0 {name=MS8 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1620 0 1 {name=l246 sig_type=std_logic lab=START_N}
C {lab_pin.sym} 880 1650 0 0 {name=l247 sig_type=std_logic lab=START}
C {lab_pin.sym} 920 1680 0 1 {name=l248 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1650 0 1 {name=l249 sig_type=std_logic lab=VSS}
T {MS9: injects into VBN, unit size so that MP1A-D can outrun it} 1200 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=MS9 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l250 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 1500 0 0 {name=l251 sig_type=std_logic lab=START_N}
C {lab_pin.sym} 1220 1530 0 1 {name=l252 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 1500 0 1 {name=l253 sig_type=std_logic lab=VDD}
T {MS10: shorts R1-R3 during start-up, so the core runs far above 2 nA before release} 1500 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1500 0 0 {name=MS10 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 1 {name=l254 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 1480 1500 0 0 {name=l255 sig_type=std_logic lab=START}
C {lab_pin.sym} 1520 1530 0 1 {name=l256 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1500 0 1 {name=l257 sig_type=std_logic lab=VSS}
T {CS: 50 fF from SENSE to VDD, so SENSE follows a supply step and MS1A-B do not kick VBP} -400 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 1500 0 0 {name=CS model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} -400 1470 0 1 {name=l258 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} -400 1530 0 1 {name=l259 sig_type=std_logic lab=VDD}
T {FILTER} -600 1800 0 0 0.5 0.5 {}
T {C1-C10: 30 x 29.7 um each (the kit stops at 30 um a side), 18 pF in all, puts the VBP pole near 0.4 kHz at fast} -400 1860 0 0 0.2 0.2 {}
T {and holds VBP to VDD through a supply step with about 300 fF of other load; the M3 plate is on VDD} -400 1885 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 1980 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=29.7 MF=1 spiceprefix=X}
C {lab_pin.sym} -400 1950 0 1 {name=l260 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -400 2010 0 1 {name=l261 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} -220 1980 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=29.7 MF=1 spiceprefix=X}
C {lab_pin.sym} -220 1950 0 1 {name=l262 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -220 2010 0 1 {name=l263 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} -40 1980 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=29.7 MF=1 spiceprefix=X}
C {lab_pin.sym} -40 1950 0 1 {name=l264 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -40 2010 0 1 {name=l265 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 1980 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=29.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 140 1950 0 1 {name=l266 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 140 2010 0 1 {name=l267 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 1980 0 0 {name=C5 model=cap_mim_m3_1 W=30 L=29.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 1950 0 1 {name=l268 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 2010 0 1 {name=l269 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1980 0 0 {name=C6 model=cap_mim_m3_1 W=30 L=29.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 1950 0 1 {name=l270 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 500 2010 0 1 {name=l271 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 1980 0 0 {name=C7 model=cap_mim_m3_1 W=30 L=29.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 680 1950 0 1 {name=l272 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 680 2010 0 1 {name=l273 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 1980 0 0 {name=C8 model=cap_mim_m3_1 W=30 L=29.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 860 1950 0 1 {name=l274 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 860 2010 0 1 {name=l275 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1980 0 0 {name=C9 model=cap_mim_m3_1 W=30 L=29.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 1950 0 1 {name=l276 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1040 2010 0 1 {name=l277 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 1980 0 0 {name=C10 model=cap_mim_m3_1 W=30 L=29.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1220 1950 0 1 {name=l278 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1220 2010 0 1 {name=l279 sig_type=std_logic lab=VDD}
T {WIRE LOADS} -600 2150 0 0 0.5 0.5 {}
C {capa.sym} -400 2300 0 0 {name=Cw_vbp m=1 value=75f}
C {lab_pin.sym} -400 2270 0 1 {name=l280 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -400 2330 0 1 {name=l281 sig_type=std_logic lab=VDD}
C {capa.sym} -200 2300 0 0 {name=Cw_vbn m=1 value=53f}
C {lab_pin.sym} -200 2270 0 1 {name=l282 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -200 2330 0 1 {name=l283 sig_type=std_logic lab=VSS}
C {capa.sym} 0 2300 0 0 {name=Cw_res_top m=1 value=44f}
C {lab_pin.sym} 0 2270 0 1 {name=l284 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 0 2330 0 1 {name=l285 sig_type=std_logic lab=VSS}
C {capa.sym} 200 2300 0 0 {name=Cw_res_mid1 m=1 value=2f}
C {lab_pin.sym} 200 2270 0 1 {name=l286 sig_type=std_logic lab=RES_MID1}
C {lab_pin.sym} 200 2330 0 1 {name=l287 sig_type=std_logic lab=VSS}
C {capa.sym} 400 2300 0 0 {name=Cw_res_mid2 m=1 value=2f}
C {lab_pin.sym} 400 2270 0 1 {name=l288 sig_type=std_logic lab=RES_MID2}
C {lab_pin.sym} 400 2330 0 1 {name=l289 sig_type=std_logic lab=VSS}
C {capa.sym} 600 2300 0 0 {name=Cw_n2 m=1 value=44f}
C {lab_pin.sym} 600 2270 0 1 {name=l290 sig_type=std_logic lab=N2}
C {lab_pin.sym} 600 2330 0 1 {name=l291 sig_type=std_logic lab=VSS}
C {capa.sym} 800 2300 0 0 {name=Cw_p2 m=1 value=6f}
C {lab_pin.sym} 800 2270 0 1 {name=l292 sig_type=std_logic lab=P2}
C {lab_pin.sym} 800 2330 0 1 {name=l293 sig_type=std_logic lab=VSS}
C {capa.sym} -400 2450 0 0 {name=Cw_vbpc m=1 value=10f}
C {lab_pin.sym} -400 2420 0 1 {name=l294 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} -400 2480 0 1 {name=l295 sig_type=std_logic lab=VSS}
C {capa.sym} -200 2450 0 0 {name=Cw_vbnc m=1 value=6f}
C {lab_pin.sym} -200 2420 0 1 {name=l296 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} -200 2480 0 1 {name=l297 sig_type=std_logic lab=VSS}
C {capa.sym} 0 2450 0 0 {name=Cw_mk m=1 value=2f}
C {lab_pin.sym} 0 2420 0 1 {name=l298 sig_type=std_logic lab=MK}
C {lab_pin.sym} 0 2480 0 1 {name=l299 sig_type=std_logic lab=VSS}
C {capa.sym} 200 2450 0 0 {name=Cw_sense m=1 value=8f}
C {lab_pin.sym} 200 2420 0 1 {name=l300 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 200 2480 0 1 {name=l301 sig_type=std_logic lab=VSS}
C {capa.sym} 400 2450 0 0 {name=Cw_sense_tail m=1 value=2f}
C {lab_pin.sym} 400 2420 0 1 {name=l302 sig_type=std_logic lab=SENSE_TAIL}
C {lab_pin.sym} 400 2480 0 1 {name=l303 sig_type=std_logic lab=VSS}
C {capa.sym} 600 2450 0 0 {name=Cw_start m=1 value=7f}
C {lab_pin.sym} 600 2420 0 1 {name=l304 sig_type=std_logic lab=START}
C {lab_pin.sym} 600 2480 0 1 {name=l305 sig_type=std_logic lab=VSS}
C {capa.sym} 800 2450 0 0 {name=Cw_start_n m=1 value=5f}
C {lab_pin.sym} 800 2420 0 1 {name=l306 sig_type=std_logic lab=START_N}
C {lab_pin.sym} 800 2480 0 1 {name=l307 sig_type=std_logic lab=VSS}
T {estimated wire load: 0.1 fF per um of half-perimeter with the net devices in a row, 1 fF per via stack,} -400 2600 0 0 0.2 0.2 {}
T {2 fF below three devices; a MOS is a W x (L + 0.58) box, a resistor a folded square.} -400 2625 0 0 0.2 0.2 {}
T {VBP runs over a VDD shield in every block, so its load is to VDD (a load to VSS would move it against a supply step)} -400 2650 0 0 0.2 0.2 {}
