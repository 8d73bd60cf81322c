# Plate drivers layout: notches beside the drain via pads

The first DRC run of the drawn plate drivers reported 14 met2 spacings below 0.14 um in KLayout (m2.2) and 42 in Magic (met2.2), all on the pull-up drain tracks where each output wire joins them.

The extension from the output wire to the nearest drain was drawn at the default met2 width of 0.3 um, while the via pad on each drain strip is 0.32 um tall. Where the 0.2 um output wire stopped 35 nm short of a pad, the pad's extra 10 nm above and below the extension left two notches narrower than the spacing rule.

The extension is now drawn 0.32 um wide, as tall as the pads, and both decks pass.
