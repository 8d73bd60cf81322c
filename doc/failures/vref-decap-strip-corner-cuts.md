# Reference decoupling layout: cuts overlapping at the strip corners

The first DRC run of sar_vref_decap failed in KLayout with via3.1, via3.1_a, via3.2, via4.1 and via4.2, and in Magic with via4.2 - 2 * via4.4, all at the two right-hand corners of the block.

The vss met4 strips on the bottom, right and top edges were each filled with their own via3 and via4 arrays over the strip's full length. The right strip overlaps the other two at the corners, so two arrays on different grids were laid over the same square of metal, and their cuts merged into non-rectangular shapes or sat closer than the minimum spacing.

The right strip's cuts now stop 0.5 um short of the other two strips, while its met4 still runs the full height. Both DRC decks then passed.
