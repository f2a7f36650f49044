response_corners, attempt 1
===========================

Tried: trim unit and node capacitors sized with the second section's estimates.

Figure: 1.016 dB at ss_cold and 1.025 dB at ff_hot against 1 dB (response bench, schematic).

Why it missed: the first section's schematic was a few percent faster than the second, and the trimmed
corner drifts from 27 C to the corner's temperature.
