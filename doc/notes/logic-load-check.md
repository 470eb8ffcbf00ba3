# Load check of the trim register

The testbench first checked SEL half a period after TRIM_LD fell. A register that loads on the falling edge passed every load and failed only the two checks that change TRIM around the edges, so the planted fault rested on those two.

Fix: each load also checks SEL 10 ns after the rising edge, before TRIM_LD falls. The falling-edge register now fails every load (161 failures on the RTL view).
