dc_gain_fast_low_supply, attempt 3
==================================

Tried: the CMFB level shift shortened from l = 33 to 26 um, which lowers the node common mode by about
25 mV. Kept. Lowering VCM by 40 to 120 mV was tried in a copy.

Figure: -1.34 dB at ff, 85 C, 1.62 V, and at best -1.24 dB with VCM lowered (dc deck, schematic);
-1.43 dB in the whole run with the first section extracted.

Why it missed: lower node levels take headroom from the tails. The cause is the VBP reference, which
biases the load finger at twice the overdrive of the plan's budget; a three times wider load finger gave
-0.72 dB in a trial and needs the sections rebalanced.
