* stand-in for the kit's res_xhigh_po: heads of fixed value, a behavioural body
.subckt sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
* a comment between continuation lines, as in the kit
+
.param leff = {l-0.5} ; end term
* another comment
+ weff = {w-0.1}
+ rbody = {sw_rs*leff/(weff-0.05*max(0.69-w,0))}
rend1 r0 t1 reshead r = {50}
rbody t1 t2 resbody r = {rbody*(1+0.01*abs(v(t1,t2)))}
rend2 t2 r1 reshead r = {50}
.model resbody r tc1 = {1e-3+1e-6*sw_rs} tc2 = -2e-6 tnom = 20
.model reshead r tc1 = 0 tc2 = 0 tnom = 20
.ends sky130_fd_pr__res_xhigh_po

.subckt sky130_fd_pr__res_xhigh_po_0p35 r0 r1 sub mult=1 l=1
x0 r0 r1 sub sky130_fd_pr__res_xhigh_po l=l w=0.35 mult=mult
.ends sky130_fd_pr__res_xhigh_po_0p35
