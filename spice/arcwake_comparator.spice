* arcwake_comparator: bulk-offset comparator, pair over ladder over stage
* The tail current runs from the stage's tail source through the ladder into the pair's common
* source, so the wells sit on taps above TAIL.
.subckt arcwake_comparator VDD VSS INP INN SEL4 SEL3 SEL2 SEL1 SEL0 VBN OUT
xpair TAIL INP INN DP DN WP WN arcwake_comp_pair
xladder VDD VSS TOP TAIL SEL4 SEL3 SEL2 SEL1 SEL0 WP WN arcwake_ladder
xstage VDD VSS TOP DP DN VBN OUT arcwake_comp_stage
.ends arcwake_comparator
