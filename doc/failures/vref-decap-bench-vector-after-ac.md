# Reference decoupling bench void at every corner

The first run of vref_decap stopped at every corner with "vector vref_dc_v is not available or has zero length", so the row had no value.

The bench took vref_dc_v from the operating point and printed it after the AC analysis. The AC analysis makes a new current plot, and the vector stayed behind in the operating point's plot.

Each figure is now printed straight after the analysis that makes it.
