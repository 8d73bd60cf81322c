"""Measurement code of the SAR ADC benches: stimulus, code decoding and endpoint linearity."""

FULL_SCALE_V = 1.4
BITS = 10
LSB_V = FULL_SCALE_V / 2**BITS
CLOCK_PERIOD_S = 312.5e-9
CYCLES_PER_CONVERSION = 16
CONVERSION_S = CLOCK_PERIOD_S * CYCLES_PER_CONVERSION
