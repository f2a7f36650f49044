Design failures
===============

Each entry gives what failed, its cause and the fix. Figures are from the schematic at the corner named, in
the block's own development testbench unless a sign-off bench is named.

Transconductor and common-mode feedback
---------------------------------------

Slow CMC line
   The first CMFB amplifier drove the CMC line from a diode-connected PMOS replica. The 15 load gates on the
   X2 line (about 1.8 pF) against about 70 uS put a pole near 6 MHz, so a stable X2 loop left the Y loops
   near 2 MHz of bandwidth. An NMOS follower with a resistive level shift now drives CMC and moves that pole
   to about 60 MHz.

Slow common-mode wake
   The node common mode slewed at 7 mV/ns after power-down (150 ns to settle) because CMC could fall only by
   about 0.2 V. The sense pairs now use four degenerated legs on one tail, with the reference legs carrying
   about a sixth of the current at balance and all of it while the nodes are low, and the follower has a
   two-finger sink. The Y node settles to 1% in 72 ns at tt.

Extra swing attempts
   A larger reference-leg resistor starved the tail and capped the wake current. A wide level-shift resistor
   added a pole and cost about 25 degrees of margin. The level-shift resistor is narrow (w = 0.35 um).

Q of the first section
   With the damping transconductor at exactly 0.765 of the unit cell, the first section fitted Q = 1.41
   instead of 1.307 at tt, because the integrators carry about 0.3 ns of excess delay. The degeneration
   resistor of ``espgmc_gmq1`` was shortened from 11.38 um to 10.2 um, which gives Q = 1.308.

Unequal section frequencies
   The first section's natural frequency sat 3% below the second with the first estimate of node
   capacitance. The gate-oxide capacitors of X1 and Y1 were reduced by 5 um of width each, which brings both
   sections to within 0.2% of each other.

Bias
----

Net name clash
   A net named ``pd`` inside ``espgmc_bias`` was the port ``PD``, because SPICE names are case-insensitive.
   The supply drew 4 mA and the reference was dead. The mirror distribution nets are now ``pg`` and ``ng``.

Boost drop-out step
   Switching the boost sources in their drains let the drains jump and disturbed the multiplier (VBN stepped
   by 50 mV). Each boost branch is now a complete copy of its line reference at four times the current,
   joined to the line by a switch that carries almost no current once the line has settled.

Narrow mirrors
   NMOS mirrors of 1 um width were 22% off against 20 um references. Every NMOS mirror is at least 5 um wide,
   and the multiplier is separated from the mirrors by two distribution diodes at 60 uA each.

Reference in weak inversion
   The first multiplier ran in weak inversion and followed dVgs/R rather than 1/(mu R^2). Its devices are now
   w = 2 um, l = 2 um in strong inversion with a 26 um res_high_po resistor.

Slow multiplier
   The multiplier drove every mirror and boost gate directly and was slow to start. A light multiplier now
   feeds the two distribution lines, and start-up couples the enable edge onto the start-up device through a
   MIM capacitor, so the branch draws nothing once the loop runs.

Power-down leakage
   Short-channel ``pfet_01v8_lvt`` devices (l = 0.35 um) leaked 25 uA in power-down at ff_hot. The VBC
   sources and the logic PMOS moved to l = 0.5 and 1 um, which leaves 4.5 uA for the bias block alone.

Benches
-------

Differential measures
   ngspice's ``meas`` does not accept ``v(outp,outn)``, so the dc and offset decks failed at every corner. The
   difference is now a vector made with ``let`` before it is measured.

Parameters in control statements
   A ``{vdd}`` inside ``.control`` is not expanded, so the wake deck printed no power. The offset deck used
   the same form to set code 31, and nothing in its log showed that the code had changed. The trim pins of
   the offset deck now follow a parameter changed by ``alterparam`` and ``reset``, and the deck prints the
   level of bit 4 to show it. The power uses the supply node voltage.

Missed limits
-------------

The first release measures every corner but closes none of them, so no attempt at these rows has been
recorded yet. Each row stays in ``signoff/pending`` with the figure of the whole sign-off run.

hd3 at ss_cold
   -38.8 dBc against -40 dBc. The unit transconductor alone gives -45.7 dBc at ss_cold in its testbench, so
   the filter adds about 7 dB, most likely from the gate-oxide capacitors, which sit only about 0.3 V into
   inversion at ss_cold, and from the tails at 0.26 V of Vds. Attempts: none yet.

trim_step at ss_cold
   2.16% between codes 0 and 1 against 2%. The bank unit follows the MIM corner while the gate-oxide
   capacitor does not, so the largest step grows by the MIM spread. Attempts: none yet.

trim_reach_low at ff_hot
   Code 31 reaches 51.4 MHz against 50 MHz. The unit Gm spreads more than the resistor, because 2/gm is a
   third of 1/Gm and follows the bias current. Attempts: none yet.

dc_gain_fast_low_supply and corner_frequency_fast_low_supply
   -2.21 dB and 17.4% at ff, 85 C and 1.62 V. The degenerated PMOS loads leave saturation at this crossing.
   Attempts: none yet.
