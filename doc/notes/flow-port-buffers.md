# Port buffers of the trim register

The stock flow buffered every port of the five flip-flops, and its repair chose clock delay buffers (clkdlybuf4s) of about 4 ns each at the slow corner. Port and clock-tree buffers also nearly doubled the block's Liberty leakage at ff, 100 C, 1.65 V (about 200 nW against 106 nW for the flip-flops).

Fix: DONT_BUFFER_PORTS = 1 and the delay buffers in DONT_USE_CELLS. The routed block holds the five flip-flops and a clock tree of four buffers, whose leakage is 0.38 of the flip-flops' in the same report. Setup slack is 24.20 and 24.78 ns and hold slack 3.19 and 0.58 ns at the slow and fast corners (CI run in the datasheet).
