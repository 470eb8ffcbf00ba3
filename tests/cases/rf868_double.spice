* Run A straight from 50 Ohm at 1 MHz and 10 mV against run B at 5 mV: the square law gives 4.
*replace board_match868 board_direct
.param freq_a=1meg pin_a=10m
