# Bootstrap layout: xbottom_in too close to xbottom_reset

The first device row failed DRC in both KLayout and Magic (difftap.3). xbottom_in was placed with its diffusion 0.25 um from that of xbottom_reset, against the 0.27 um diffusion spacing.

xbottom_in moved right by 0.1 um.
