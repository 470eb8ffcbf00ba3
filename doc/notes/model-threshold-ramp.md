# Model bench threshold ramp

The model bench's threshold run first ramped INN 8 mV either side of the trip point that the ladder is expected to give at each code (-9.6 mV at 10000b, 0.6 mV a code). With the comparator's wells swapped, a slip that the model must follow, the trip points move to +15, +6 and -3 mV, and the ramp at code 0 never crossed its trip point. The run then stopped with no figure, and signoff counts a crash as no catch.

Fix: every code's ramp now spans 40 mV either side of VREF's rest level at 8 mV/ms, and the mean of the down and up trip points still cancels the comparator's lag. At tt the trip points moved by less than 0.05 mV against the narrow ramp (-18.15, -8.94 and -0.37 mV at codes 0, 16 and 31), and with the wells swapped the model's packet loses all eight zeros (row model_packet).
