v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -900 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -860 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -820 0 0 {name=p3 lab=VBP}
C {iopin.sym} -600 -780 0 0 {name=p4 lab=VBN}
T {CORE} -600 -700 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -500 0 0 {name=MP1A L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -530 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -420 -500 0 0 {name=l13 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -380 -470 0 1 {name=l14 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -380 -500 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -500 0 0 {name=MP2A L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -530 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 -500 0 0 {name=l18 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 520 -470 0 1 {name=l19 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 520 -500 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -250 0 0 {name=MN1A L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -280 0 1 {name=l22 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 480 -250 0 0 {name=l23 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 520 -220 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -250 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -200 -500 0 0 {name=MP1B L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -530 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -220 -500 0 0 {name=l28 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -180 -470 0 1 {name=l29 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -180 -500 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 -500 0 0 {name=MP2B L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -530 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 -500 0 0 {name=l33 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 720 -470 0 1 {name=l34 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 720 -500 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 -250 0 0 {name=MN1B L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -280 0 1 {name=l37 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 680 -250 0 0 {name=l38 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 720 -220 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -250 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MP1C L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -500 0 0 {name=l43 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -470 0 1 {name=l44 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -500 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 -500 0 0 {name=MP2C L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -530 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -500 0 0 {name=l48 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 920 -470 0 1 {name=l49 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 920 -500 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -250 0 0 {name=MN1C L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -280 0 1 {name=l52 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 880 -250 0 0 {name=l53 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 920 -220 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -250 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -500 0 0 {name=MP1D L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -530 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -500 0 0 {name=l58 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 -470 0 1 {name=l59 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 -500 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -500 0 0 {name=MP2D L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -530 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 -500 0 0 {name=l63 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1120 -470 0 1 {name=l64 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1120 -500 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -250 0 0 {name=MN1D L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -280 0 1 {name=l67 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1080 -250 0 0 {name=l68 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1120 -220 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -250 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {MP1A-D: VBP diode, four units (W 1, L 16), so every unit source on VBP carries 0.5 nA} -400 -600 0 0 0.2 0.2 {}
T {MP2A-D: four units, mirror the VBP branch into the VBN diode} 500 -600 0 0 0.2 0.2 {}
T {MN1A-D: VBN diode, four units (W 1, L 16), the unit side of the K = 8 pair} 500 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 0 0 0 {name=MN2A L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -30 0 1 {name=l75 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -420 0 0 0 {name=l76 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -380 30 0 1 {name=l77 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} -380 0 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=MN2B L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l80 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -220 0 0 0 {name=l81 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -180 30 0 1 {name=l82 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} -180 0 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN2C L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l85 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -20 0 0 0 {name=l86 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 30 0 1 {name=l87 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 20 0 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN2D L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l90 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 180 0 0 0 {name=l91 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 220 30 0 1 {name=l92 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 220 0 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN2E L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l95 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 380 0 0 0 {name=l96 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 420 30 0 1 {name=l97 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 420 0 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN2F L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l100 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 580 0 0 0 {name=l101 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 620 30 0 1 {name=l102 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 620 0 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN2G L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l105 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 780 0 0 0 {name=l106 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 820 30 0 1 {name=l107 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 820 0 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN2H L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l110 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 980 0 0 0 {name=l111 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1020 30 0 1 {name=l112 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 1020 0 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN2I L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l115 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1180 0 0 0 {name=l116 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 30 0 1 {name=l117 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 1220 0 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MN2J L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l120 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1380 0 0 0 {name=l121 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1420 30 0 1 {name=l122 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 1420 0 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MN2K L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l125 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1580 0 0 0 {name=l126 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1620 30 0 1 {name=l127 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 1620 0 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MN2L L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l130 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1780 0 0 0 {name=l131 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1820 30 0 1 {name=l132 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 1820 0 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MN2M L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l135 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1980 0 0 0 {name=l136 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2020 30 0 1 {name=l137 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 2020 0 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=MN2N L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l140 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2180 0 0 0 {name=l141 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2220 30 0 1 {name=l142 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 2220 0 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MN2O L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l145 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2380 0 0 0 {name=l146 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2420 30 0 1 {name=l147 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 2420 0 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=MN2P L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l150 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2580 0 0 0 {name=l151 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2620 30 0 1 {name=l152 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 2620 0 0 1 {name=l153 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -400 200 0 0 {name=MN2Q L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 170 0 1 {name=l155 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -420 200 0 0 {name=l156 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -380 230 0 1 {name=l157 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} -380 200 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 200 0 0 {name=MN2R L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 170 0 1 {name=l160 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -220 200 0 0 {name=l161 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -180 230 0 1 {name=l162 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} -180 200 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN2S L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l165 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -20 200 0 0 {name=l166 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 230 0 1 {name=l167 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 20 200 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN2T L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l170 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 180 200 0 0 {name=l171 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 220 230 0 1 {name=l172 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 220 200 0 1 {name=l173 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MN2U L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l175 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 380 200 0 0 {name=l176 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 420 230 0 1 {name=l177 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 420 200 0 1 {name=l178 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MN2V L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l180 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 580 200 0 0 {name=l181 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 620 230 0 1 {name=l182 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 620 200 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MN2W L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l185 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 780 200 0 0 {name=l186 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 820 230 0 1 {name=l187 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 820 200 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MN2X L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l190 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 980 200 0 0 {name=l191 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1020 230 0 1 {name=l192 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 1020 200 0 1 {name=l193 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MN2Y L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l195 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1180 200 0 0 {name=l196 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 230 0 1 {name=l197 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 1220 200 0 1 {name=l198 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MN2Z L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l200 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1380 200 0 0 {name=l201 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1420 230 0 1 {name=l202 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 1420 200 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MN2AA L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l205 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1580 200 0 0 {name=l206 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1620 230 0 1 {name=l207 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 1620 200 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MN2AB L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l210 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1780 200 0 0 {name=l211 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1820 230 0 1 {name=l212 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 1820 200 0 1 {name=l213 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MN2AC L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l215 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1980 200 0 0 {name=l216 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2020 230 0 1 {name=l217 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 2020 200 0 1 {name=l218 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=MN2AD L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l220 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2180 200 0 0 {name=l221 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2220 230 0 1 {name=l222 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 2220 200 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=MN2AE L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l225 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2380 200 0 0 {name=l226 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2420 230 0 1 {name=l227 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 2420 200 0 1 {name=l228 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 200 0 0 {name=MN2AF L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 170 0 1 {name=l230 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2580 200 0 0 {name=l231 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2620 230 0 1 {name=l232 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 2620 200 0 1 {name=l233 sig_type=std_logic lab=VSS}
T {MN2A-AF: 32 units, K = 8 against MN1A-D, same W and L so that K holds at every corner} -400 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} -400 500 0 0 {name=R1 W=0.35 L=1500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} -400 470 0 1 {name=l236 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} -400 530 0 1 {name=l237 sig_type=std_logic lab=RES_MID1}
C {lab_pin.sym} -420 500 0 0 {name=l238 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} -150 500 0 0 {name=R2 W=0.35 L=1500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} -150 470 0 1 {name=l240 sig_type=std_logic lab=RES_MID1}
C {lab_pin.sym} -150 530 0 1 {name=l241 sig_type=std_logic lab=RES_MID2}
C {lab_pin.sym} -170 500 0 0 {name=l242 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 100 500 0 0 {name=R3 W=0.35 L=1500 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 470 0 1 {name=l244 sig_type=std_logic lab=RES_MID2}
C {lab_pin.sym} 100 530 0 1 {name=l245 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 500 0 0 {name=l246 sig_type=std_logic lab=VSS}
T {R1-R3: 3 x 1500 um at W 0.35, about 33 MOhm, sets 2 nA per branch at tt} -400 570 0 0 0.2 0.2 {}
T {START-UP} -600 700 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 850 0 0 {name=MS1A L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 820 0 1 {name=l250 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -420 850 0 0 {name=l251 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -380 880 0 1 {name=l252 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} -380 850 0 1 {name=l253 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -200 850 0 0 {name=MS1B L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 820 0 1 {name=l255 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -220 850 0 0 {name=l256 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -180 880 0 1 {name=l257 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} -180 850 0 1 {name=l258 sig_type=std_logic lab=VDD}
T {MS1A-B: two units on VBP pull SENSE up once the core runs} -400 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 850 0 0 {name=MS2 L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 820 0 1 {name=l261 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} -20 850 0 0 {name=l262 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 880 0 1 {name=l263 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 850 0 1 {name=l264 sig_type=std_logic lab=VSS}
T {MS2: pulls SENSE down while the core is off, L 4 keeps its leakage at pA when VBP - VBN is 0.23 V (fast)} 0 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 850 0 0 {name=MS3 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 820 0 1 {name=l267 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 230 850 0 0 {name=l268 sig_type=std_logic lab=START}
C {lab_pin.sym} 270 880 0 1 {name=l269 sig_type=std_logic lab=SENSE_TAIL}
C {lab_pin.sym} 270 850 0 1 {name=l270 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 1050 0 0 {name=MS4 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 1020 0 1 {name=l272 sig_type=std_logic lab=SENSE_TAIL}
C {lab_pin.sym} 230 1050 0 0 {name=l273 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 270 1080 0 1 {name=l274 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 1050 0 1 {name=l275 sig_type=std_logic lab=VSS}
T {MS3, MS4: unit on VBN, switched in only during start-up, holds SENSE low until the core outruns MS9} 250 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 550 850 0 0 {name=MS5 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 820 0 1 {name=l278 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 530 850 0 0 {name=l279 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 570 880 0 1 {name=l280 sig_type=std_logic lab=START}
C {lab_pin.sym} 570 850 0 1 {name=l281 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 550 1050 0 0 {name=MS6 L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 1020 0 1 {name=l283 sig_type=std_logic lab=START}
C {lab_pin.sym} 530 1050 0 0 {name=l284 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 570 1080 0 1 {name=l285 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 570 1050 0 1 {name=l286 sig_type=std_logic lab=VSS}
T {MS5, MS6: inverter with a weak L 8 pull-down, trips only when SENSE is near VDD} 550 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 850 850 0 0 {name=MS7 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 820 0 1 {name=l289 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 830 850 0 0 {name=l290 sig_type=std_logic lab=START}
C {lab_pin.sym} 870 880 0 1 {name=l291 sig_type=std_logic lab=START_N}
C {lab_pin.sym} 870 850 0 1 {name=l292 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 850 1050 0 0 {name=MS8 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 1020 0 1 {name=l294 sig_type=std_logic lab=START_N}
C {lab_pin.sym} 830 1050 0 0 {name=l295 sig_type=std_logic lab=START}
C {lab_pin.sym} 870 1080 0 1 {name=l296 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 870 1050 0 1 {name=l297 sig_type=std_logic lab=VSS}
T {MS7, MS8: minimum inverter for START_N} 850 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1150 850 0 0 {name=MS9 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 820 0 1 {name=l300 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1130 850 0 0 {name=l301 sig_type=std_logic lab=START_N}
C {lab_pin.sym} 1170 880 0 1 {name=l302 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1170 850 0 1 {name=l303 sig_type=std_logic lab=VDD}
T {MS9: injects into VBN, unit size so that MP1A-D can outrun it (23 nA at slow, 0.23 uA at fast)} 1150 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1450 850 0 0 {name=MS10 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 820 0 1 {name=l306 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 1430 850 0 0 {name=l307 sig_type=std_logic lab=START}
C {lab_pin.sym} 1470 880 0 1 {name=l308 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1470 850 0 1 {name=l309 sig_type=std_logic lab=VSS}
T {MS10: shorts R1-R3 during start-up, so the core runs far above 2 nA before release} 1450 960 0 0 0.2 0.2 {}
T {FILTER} -600 1250 0 0 0.5 0.5 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 1400 0 0 {name=C1 model=cap_mim_m3_1 W=38.5 L=38.5 MF=1 spiceprefix=X}
C {lab_pin.sym} -400 1370 0 1 {name=l313 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -400 1430 0 1 {name=l314 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 1400 0 0 {name=C2 model=cap_mim_m3_1 W=38.5 L=38.5 MF=1 spiceprefix=X}
C {lab_pin.sym} -200 1370 0 1 {name=l316 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -200 1430 0 1 {name=l317 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1400 0 0 {name=C3 model=cap_mim_m3_1 W=38.5 L=38.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 1 {name=l319 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 0 1430 0 1 {name=l320 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1400 0 0 {name=C4 model=cap_mim_m3_1 W=38.5 L=38.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1370 0 1 {name=l322 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 200 1430 0 1 {name=l323 sig_type=std_logic lab=VDD}
T {C1-C4: 38.5 x 38.5 um each, 12 pF in all, puts the VBP pole near 0.4 kHz at fast (0.2 kHz at slow) to cut the core's noise} -400 1480 0 0 0.2 0.2 {}
T {the M3 plate is on VDD, so VBP follows the supply} -400 1505 0 0 0.2 0.2 {}
T {WIRE LOADS} -600 1600 0 0 0.5 0.5 {}
C {capa.sym} -400 1750 0 0 {name=Cw_vbp m=1 value=75f}
C {lab_pin.sym} -400 1720 0 1 {name=l328 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -400 1780 0 1 {name=l329 sig_type=std_logic lab=VSS}
C {capa.sym} -200 1750 0 0 {name=Cw_vbn m=1 value=53f}
C {lab_pin.sym} -200 1720 0 1 {name=l331 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -200 1780 0 1 {name=l332 sig_type=std_logic lab=VSS}
C {capa.sym} 0 1750 0 0 {name=Cw_res_top m=1 value=44f}
C {lab_pin.sym} 0 1720 0 1 {name=l334 sig_type=std_logic lab=RES_TOP}
C {lab_pin.sym} 0 1780 0 1 {name=l335 sig_type=std_logic lab=VSS}
C {capa.sym} 200 1750 0 0 {name=Cw_res_mid1 m=1 value=2f}
C {lab_pin.sym} 200 1720 0 1 {name=l337 sig_type=std_logic lab=RES_MID1}
C {lab_pin.sym} 200 1780 0 1 {name=l338 sig_type=std_logic lab=VSS}
C {capa.sym} 400 1750 0 0 {name=Cw_res_mid2 m=1 value=2f}
C {lab_pin.sym} 400 1720 0 1 {name=l340 sig_type=std_logic lab=RES_MID2}
C {lab_pin.sym} 400 1780 0 1 {name=l341 sig_type=std_logic lab=VSS}
C {capa.sym} 600 1750 0 0 {name=Cw_sense m=1 value=8f}
C {lab_pin.sym} 600 1720 0 1 {name=l343 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 600 1780 0 1 {name=l344 sig_type=std_logic lab=VSS}
C {capa.sym} 800 1750 0 0 {name=Cw_sense_tail m=1 value=2f}
C {lab_pin.sym} 800 1720 0 1 {name=l346 sig_type=std_logic lab=SENSE_TAIL}
C {lab_pin.sym} 800 1780 0 1 {name=l347 sig_type=std_logic lab=VSS}
C {capa.sym} 1000 1750 0 0 {name=Cw_start m=1 value=7f}
C {lab_pin.sym} 1000 1720 0 1 {name=l349 sig_type=std_logic lab=START}
C {lab_pin.sym} 1000 1780 0 1 {name=l350 sig_type=std_logic lab=VSS}
C {capa.sym} 1200 1750 0 0 {name=Cw_start_n m=1 value=5f}
C {lab_pin.sym} 1200 1720 0 1 {name=l352 sig_type=std_logic lab=START_N}
C {lab_pin.sym} 1200 1780 0 1 {name=l353 sig_type=std_logic lab=VSS}
T {estimated wire load: 0.1 fF per um of half-perimeter with the net's devices in a row, 1 fF per via stack,} -400 1820 0 0 0.2 0.2 {}
T {2 fF below three devices; a MOS is a W x (L + 0.58) box, a resistor a folded square} -400 1845 0 0 0.2 0.2 {}
