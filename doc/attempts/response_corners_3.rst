response_corners, attempt 3
===========================

Tried: a quarter of every node's gate-oxide capacitor turned into cap_mim_m3_1 at equal capacitance at tt,
to take the oxide's temperature movement out (trial copy, both sections from the schematic).

Figure: the drift of the trimmed corner from 27 C grew from +1.87% to +1.96% at ss_cold and from -4.20%
to -4.33% at ff_hot, and code 0 at ss_cold fell 2.7%, which breaks the reach (response and trim benches,
schematic).

Why it missed: about 2.9% of the 3.9% drift at ff_hot is the resistor's temperature coefficient, which
Gm follows by design, and about 0.9% the first section's Q; the gate oxide already moves against the
drift, and no kit capacitor moves as fast as the resistor. A Gm R tilt is barred by gm_tracking.
