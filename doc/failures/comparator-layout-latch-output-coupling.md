# Comparator layout: systematic offset from uneven coupling on the latch outputs

The first clean layout gave a trip point of -1.89 mV at 0.25 V and -1.15 mV at 0.6 V common mode in comparator_speed at tt on the extracted netlist (`signoff sim signoff/comparator.toml comparator_speed --corner tt`). The schematic gives -0.02 mV in the same bench (`--schematic`).

The devices of the two sides extracted alike. With every wiring capacitor removed from a scratch copy of the tt run the trip point went back to 0.02 mV, and with only the couplings of set, reset, stack_p and stack_n averaged between the sides it went to 0.18 and 0.97 mV, so the latch nodes were the cause. Their couplings differed by only 0.05 to 0.14 fF:

- The clk_b track ran from the left cancelling device to the clock inverter on the right, so it crossed the reset risers twice and the stack_n riser once more than their mirror images.
- The clearing device's riser to the set track stopped at that track, while its mirror image crossed the set track on its way to the reset track above.
- The set and reset tracks had different neighbours (outn and clk_b against outp and set).

The clk_b track now runs the same length both sides, every set, reset, outp and outn riser runs past both tracks of its pair, and each of those four tracks lies between vss shields. The trip point at tt then read -0.09 and -0.07 mV.

Moving the input switches beside the pair brought a new 0.16 fF from the connect_b riser to stack_p only, and the trip point to +0.37 mV. connect_b now rises beyond the end of the latch row, and the final layout gives -0.04 and -0.02 mV at tt and within 0.04 mV at slow and fast (`signoff run signoff/comparator.toml`).
