# Step bench below 2 mV

The step bench over the carrier amplitude (`make curves`) read -0.11 mV at 1 mV and tt, and only 0.55 to 0.58 of the source-driven law at 1.5 mV. Copies of the deck gave 0.52 mV at 1 mV with a 50 ns step limit and 0.57 mV with reltol 1e-5, vntol 1 nV and abstol 1e-15 (0.80 and 0.84 of the law). The two settings still differ by 8%, so neither was taken as the answer.

Not fixed: the 5 mV row and the packets sit well above this floor and were left on the bench's settings. The step curve draws the points under 2 mV open and says why.
