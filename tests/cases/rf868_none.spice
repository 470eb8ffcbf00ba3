* No carrier in either run: the measurement must fail.
*replace board_match868 board_direct
.param freq_a=1meg pin_a=0 pin_b=0
