* A small stand-in for the kit's combined library, for tests/test_tempco_netlists.py. Its numbers
* differ from the kit's (end term, width term, tc1, tc2, tnom, sheet resistance), so that a test
* that passes on it shows the generator reads them rather than knowing them.
.lib tt
.param corner_factor=1
.param mc_switch=0
.include continuous/parameters_res_nom.spice
.include continuous/models_resistors.spice
.endl tt

.lib ff
.param corner_factor=1
.param mc_switch=0
.include continuous/parameters_res_nom.spice
.include continuous/models_resistors.spice
.endl ff
