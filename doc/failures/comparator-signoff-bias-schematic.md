# Comparator sign-off failed with the bias block on its schematic

The first run of `signoff run signoff/comparator.toml` passed DRC, LVS and extraction of the drawn comparator but failed its one row with "sar_bias has no layout yet; met on the schematic". The row's bench holds the bias block beside the comparator, and signoff judges a row of a drawn configuration as extracted only when every block that its bench holds is drawn. A scratch copy of the configuration whose row named the comparator as its cell failed the same way.

We drew the bias block as well (layout/sar_bias.py), so both blocks are extracted in the comparator's configuration and in signoff/sar_adc.toml. The row then passed at every corner, with decision_ns 3.68, 7.22 and 3.06 ns, against 3.68, 7.23 and 3.06 ns with the bias on its schematic.
