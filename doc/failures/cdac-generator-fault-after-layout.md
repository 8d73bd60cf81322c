# Planted array fault that no longer reached a simulation

The circuit fault that had to move a model figure was a slip in cells/gen_cdac.py: 255 units typed
for the 256 of group 8. Once the array was drawn, every converter bench and the model's block runs
simulated the extracted layout, not the generated schematic, so the patched copy gave the same
steps and the sndr row did not fail. The first `.ci/run` of the drawn converter failed on exactly
this ("no item of spec:sndr went from pass to fail").

Fix: the slip is now a fault of signoff/sar_cdac.toml, where LVS of the drawn array against the
generated schematic catches it. The circuit fault that moves a model figure is a new one on the
part that is still a schematic, the top level: the p side's top-plate wire load in
cells/sar_adc.sp tied to bot_p8 instead of vss (tests/faults/top_plate_load_on_bottom_plate.patch).
It adds 9.4 fF to the p side's group of 256 units, and dnl_static_lsb rose to 0.95 LSB at tt in a
patched copy (`signoff sim signoff/sar_adc.toml model_sine --corner tt`), while SNDR stayed at
58.8 dB, above its 58 dB row. The fault therefore aims at dnl_static, and the second `.ci/run`
caught it.
