* stand-in: low sheet resistance, swapped in for res_nom at a corner with res = "low"
.param sw_rs = {1000.0+corner_factor*-200.0} + mc_switch*GAUSS(0,0.04,1)
