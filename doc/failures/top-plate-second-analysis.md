# Top-plate bench: logic missing in the second analysis

The first top_plate deck ran an operating point and then the AC analysis. ngspice printed
"This VVP simulation has already run and can not be reused" and the second analysis ran with
the d_cosim instance cut off from the logic (0 of 4 inputs and 0 of 32 outputs connected), so
the control outputs were undefined there.

An Icarus co-simulation runs once a deck. The bench now runs the AC analysis alone, which
computes its own operating point with the logic held in reset.
