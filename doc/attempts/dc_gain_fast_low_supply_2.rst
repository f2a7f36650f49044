dc_gain_fast_low_supply, attempt 2
==================================

Tried: load current moved from the fixed loads to wider, shorter CMC-controlled loads, with an lvt
follower in the CMFB.

Figure: -0.93 to -1.02 dB at ff, 85 C, 1.62 V, while ss_cold fell to -0.84 dB with its nodes 128 mV low
(dc deck, schematic). Not kept.

Why it missed: the common-mode level that helps the fast, hot, low-supply corner starves the slow, cold
one, and the common-mode loop load grew.
