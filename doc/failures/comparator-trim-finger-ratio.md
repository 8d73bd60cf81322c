# Trim bits of many fingers carry a different current a finger

The first trim drew bit k as one pfet_01v8_lvt of 2^k fingers of 0.55 um. At tt the bits came
out binary, but at slow the 32-finger bit carried 14 % more current a finger than the lone unit
of bit 0, and at fast 10 % less. The step at the major carry (31 to 32) was then 1.5 mean steps
at slow, 0.26 mV against the 0.27 mV limit, and 0.5 of a step at fast (comparator_trim,
schematic).

Fix: every bit is made of the same single-finger unit, written with m in the schematic and drawn
as separate islands in the layout. The bits are then binary at every corner (smallest step 0.93
of the mean, extracted). A single wide device for each bit was worse: 4.56 um units carried so
much less current a micrometre than the 0.57 um unit that the range fell to 7.9 mV and the trim
stepped back by a whole step.
