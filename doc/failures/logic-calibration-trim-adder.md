# Calibration logic on a signed trim value

The first calibration logic converted the sign-and-magnitude trim to a signed value, added the
search or tracking step with an 8-bit adder, saturated the sum at -63 and +63 and converted it
back. The flow passed, but the block's power at the timer's default activity doubled, from 6.85
and 14.5 uW to 14.5 and 29.0 uW at the slow and fast views.

Fix: the search never crosses zero after its first step, so it sets bits of the magnitude
directly, and tracking increments or decrements the magnitude alone, with the sign changed only
at zero. The 1000-draw threshold sweep gave the same figures, and a scratch bench compared the
trim with a signed reference over 6711 searches and 136644 decisions without a difference. The
power fell to 9.72 and 20.3 uW, while the synthesised area only fell from 3742 to 3686 um2.
Both from `bash flow/logic_flow.sh`.
