# Comparator: tail and pair in strong inversion

The first cut used a 40/3.5 um pair and a 20/2 um tail (W/L of 11 and 10). In comparator_headroom at slow the tail margin was -12 mV, because pfet_01v8_lvt at 10 uA and W/L of 10 is in strong inversion and the replica reported a VSDsat of 177 mV. The pair's VSDsat was 115 to 148 mV and the preamplifier gain only 1.8 to 1.9.

The pair became 120/1.2 um (the same 144 um2 for matching) and the tail 100/1 um, both with W/L of 100. The tail VSDsat fell to 67 to 89 mV and the tail margin at slow rose to 204 mV. The gain rose only to about 2, which is set by the load's overdrive that the fast corner's headroom allows.

Both were changed again afterwards (see comparator-fast-headroom.md).
