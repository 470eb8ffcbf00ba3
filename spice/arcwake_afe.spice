* arcwake_afe: analog top
.subckt arcwake_afe VDD VSS RFIN VREF DOUT SEL4 SEL3 SEL2 SEL1 SEL0
xbias VDD VSS VBP VBN arcwake_bias
xdet VDD VSS RFIN VREF OUTAMP VBP VBN arcwake_detector
xladder VDD VSS VBN SEL4 SEL3 SEL2 SEL1 SEL0 WP WN arcwake_ladder
xcomp VDD VSS VREF OUTAMP WP WN VBP VBN DOUT arcwake_comparator
.ends arcwake_afe
