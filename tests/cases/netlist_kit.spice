* Pin order differs from the kit's, and one .subckt line is continued.
.subckt sky130_fd_sc_hd__dfrtp_1 VPWR VGND Q CLK
+ D RESET_B VPB VNB
.ends
.subckt sky130_fd_sc_hd__dfstp_1 Q SET_B D CLK VPWR VPB VGND VNB
.ends
.subckt sky130_fd_sc_hd__buf_1 X A VGND VNB VPB VPWR
.ends
