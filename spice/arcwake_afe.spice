* arcwake_afe: analog top
.subckt arcwake_afe VDD VSS RFIN VREF DOUT SEL4 SEL3 SEL2 SEL1 SEL0
xbias VDD VSS VBP VBN VBPC VBNC arcwake_bias
xdet VDD VSS RFIN VREF OUTAMP VBP VBN VBPC VBNC arcwake_detector
xcomp VDD VSS VREF OUTAMP SEL4 SEL3 SEL2 SEL1 SEL0 VBN DOUT arcwake_comparator
.ends arcwake_afe
