# Leakage of lvt trim switches into the middle code

With pfet_01v8_lvt switches of 0.42/0.35 um, the trip point at the middle code (magnitude zero,
nothing injected) moved by 0.16 mV at tt and by 4.9 mV at fast, and code 65 stepped only
0.04 mV above it at fast. Each off switch holds its unit's full drain voltage, since the unit's
drain rises to vdd with no current path, and an lvt device at zero gate drive leaks nanoamperes
at 70 C against a 16 nA unit.

Fix: the switches are pfet_01v8 of 0.42/1 um. The middle code then stays within 0.1 uV of the
untrimmed balance at every corner and the unit step is 0.18 to 0.23 mV (schematic).
