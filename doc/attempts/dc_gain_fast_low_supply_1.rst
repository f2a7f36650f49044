dc_gain_fast_low_supply, attempt 1
==================================

Tried: the tracking bias and fixed loads at l = 3 um, which cut the load current at ff_hot from 1.68 to
1.33 times typical.

Figure: -2.21 dB became -1.33 dB at ff, 85 C, 1.62 V (dc deck, schematic).

Why it missed: the fixed loads still take their gate from VBP at about 0.5 V of overdrive and leave
saturation once the node is above VBP + |Vth|.
