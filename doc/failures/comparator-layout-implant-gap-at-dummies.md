# Comparator layout: implant and tap spacing at the pair dummies

The dummies at the ends of the pair rows sit 0.3 um from the active diffusion, so as not to share its source strip. The psdm of each shape reached 0.125 um over its diffusion, which left a 50 nm gap between them (psdm.1 asks for 0.38 um). One psdm rectangle now covers each whole row with its dummies.

Magic then reported LU.3 at the centre of the upper pair row, whose diffusion was 15.1 um from the nearest n-tap. The taps beside the pair rows were moved in by 0.35 um, to 14.75 um from the centre, with 0.45 um between their nsdm and the dummies' psdm.
