* arcwake_comparator: bulk-offset comparator, pair over stage
.subckt arcwake_comparator VDD VSS INP INN WP WN VBP VBN OUT
xpair TAIL INP INN DP DN WP WN arcwake_comp_pair
xstage VDD VSS TAIL DP DN VBP VBN OUT arcwake_comp_stage
.ends arcwake_comparator
