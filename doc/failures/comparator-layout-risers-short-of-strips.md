# Comparator layout: risers stopping short of the contact strips

The first drawn comparator failed LVS with 37 nets in the layout against 25 in the schematic. The drains of the SR latch, the sources of the cross-coupled PMOS, both columns of xshort and the stack nodes were each left on a net of their own.

The met1 risers from the channel tracks ended 0.16 um past the diffusion edge, while a device's met1 contact strip starts about 0.17 um inside it, where its first mcon sits. The two shapes missed each other by 15 to 35 nm, which no DRC rule catches. The stack_p track from the latch input was also drawn to a fixed x that fell 1.9 um short of the track over the device.

Every riser that meets a contact strip now reaches 0.5 um into the diffusion, and the stack track extension starts from the end of the device's own track. LVS then matched.
