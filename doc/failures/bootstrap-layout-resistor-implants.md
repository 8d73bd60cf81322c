# Bootstrap layout: implants drawn per resistor strip

The first draw of xbottom_resistor failed KLayout DRC with three psdm.1 errors between its strips. Each strip carried its own psdm, npc and rpm, and at a 0.83 um pitch the psdm of neighbouring strips stood 0.26 um apart, against 0.38 um.

The implants and the resistor marker are now drawn once around each group of strips, as in the bias block's resistor.
