response_corners, attempt 2
===========================

Tried: both sections at equal node capacitance against the first section's extraction, within 0.7% at
codes 0 and 31.

Figure: 1.56 dB at ss_cold and 1.04 dB at ff_hot, 0.35 dB at tt (whole run, schematic with the first
section extracted).

Why it missed: the shape holds within 0.26 dB of a Butterworth at its own corner; the miss is the corner's
drift from the single 27 C trim, with the code at the ends of the bank at both corners.
