* stand-in: typical sheet resistance
.param sw_rs = {1000.0+corner_factor*0.0} + mc_switch*GAUSS(0,0.04,1)
