# Comparator layout: contact rows off the 5 nm grid

The first DRC run of the drawn comparator reported licon and mcon cuts of 0.165 and 0.175 um (licon.3, ct.1) and cut spacings below 0.17 and 0.19 um, all in the 8.625 um wide pair fingers.

A row of cuts was centred in the strip, which put its first cut on a 2.5 nm offset, and each corner was then snapped to the grid on its own, so some cuts grew and others shrank by 5 nm. The li and met1 ends were computed from the far edge of the strip rather than from the last cut, which also left a tap's last licon without its 0.08 um of li (li.5).

The start of every row of cuts is now snapped before the cuts are placed, and the li and met1 around them are drawn from the first and last cut.
