* Run A like run B, straight from 50 Ohm at 1 MHz and 5 mV: the ratio is 1.
*replace board_match868 board_direct
.param freq_a=1meg pin_a=5m
