# Lowest top plate read in the reset window

The first version of top_plate_min_mv in converter_dc printed 0.28 mV at slow. Its window took every time with sample low after 1.25 us, and the first track only starts on the clock edge at 1.25 us plus the buffer delays, so the window caught the top plates still floating near 0 V from reset.

The window now starts where the first track ends (2.1875 us). The same run then gave 31.8 mV at slow on the schematic, the dip that the plates show each time a group switches.
