# Reference decoupling layout: vss labelled at the end of a strip

vss was first labelled on met4 at the left end of the bottom vss strip, so that both ports were on met4 at the pin edge. An extraction with wire resistance, simulated at tt, gave 148 mohm of series resistance between the labels.

The strip is 2 um wide, and Magic's resistance network took the return current of the upper MIM layer along it before it reached the met3 and met5 plates. A port at the end of a narrow strip hides the plates that it serves.

vss is now labelled on the met3 plate, which runs the whole left edge beside vref's met4. The same extraction gave 45 mohm.
