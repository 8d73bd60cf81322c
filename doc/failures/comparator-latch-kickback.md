# Comparator: latch kickback at the fast corner

With the pair at 69/2.1 um and a 24/1.5 um latch input pair, comparator_offset at fast over 30 seeds gave an offset sigma of 2.49 mV at 0.25 V common mode against 1.84 mV at the other three, and an offset change with common mode of up to 2.08 mV (the limit is 1 mV). The slow corner over the same 30 seeds stayed below 0.21 mV.

A transient at fast, 0.25 V, showed why. When clk rises, the latch tail goes from about 0.87 V to vdd, and the channel charge of the latch input devices lifted both preamplifier outputs from 0.61 V to 0.88 V, above the pair's common source at 0.85 V. The pair left saturation during the decision, and only at the lowest common mode, where its headroom is smallest.

Each preamplifier output now carries a pfet_01v8_lvt of two thirds of the latch input area with its source and drain on clk_b. Its channel vanishes as clk_b falls just before the latch tail rises, so the outputs first dip and then return near their rest level, and the pair stays in saturation. Over the same 30 seeds the largest change with common mode at fast fell to 0.15 mV, and the sigma at 0.25 V to 1.97 mV.
