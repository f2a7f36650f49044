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

Second release
--------------

Figures in this part are from the schematic, each in the development run of its block at the corner
named, unless a sign-off bench is named.

Gm did not follow the resistor
   The first multiplier held gm R of its own core at l = 2 um and 10 uA per square, while the pairs run at
   l = 0.5 um and 0.67 uA per square. Gm of the unit cell times one degeneration resistor moved by -7.3% and
   +8.2% at ss_cold and ff_hot. The core is now four pair fingers against forty-eight (K = 12) with its
   drains held near the pair's 0.3 V by cascodes, and its resistor is twelve units of the degeneration
   resistor. The ``gm`` bench reads -0.4% and +0.5%.

Core collapsed after the kick
   With the first start-up branch the new core, whose wide xm2 and cascode gates were still rising, fell
   back after the enable edge and restarted 85 ns later at tt and about 140 ns later at ss_cold. A second
   start-up device (``xsv``) now lifts the cascode gates with the core, and the kick is stronger (``xsu``
   w = 4 um, ``xcs`` 130 fF).

Kick held too long
   The stronger kick with the weak ``xss`` kept the start-up device on, so the reference overshot by 4% and
   took 373 ns to settle at ss_cold. ``xss`` is now w = 2 um, l = 0.5 um and ends the kick as soon as ``nm``
   passes threshold.

Reference followed the supply
   Cascode gates lifted by a resistor in the core branch put the mirror drain near 1.03 V, close to triode
   at ss_cold, and the supply-ramp start-up read 206 ns. The cascode gates have their own branch again.

Cascode-bias diode in lvt
   An ``nfet_01v8_lvt`` diode on ``nm`` saw 0.66 V of body bias and put the core drains at 0.56 V, outside
   the cascode headroom at ss_cold. The diode is ``nfet_01v8`` at w = 1.5 um, l = 2 um.

Power-down leakage of the boost sources
   The lvt boost sources and the VBC source leaked 3.9 uA into their diodes at ff_hot. A ``pfet_01v8`` switch
   on PD in the sources of ``xsc`` and ``xscb`` and an ``nfet_01v8`` switch in the drains of ``xsnb`` and
   ``xsbb`` cut the path. These standard-threshold devices are fully on while enabled and carry no bias of
   their own, so the lvt rule for PMOS in a current path does not apply to them. The filter draws 0.88 uA
   in power-down at ff_hot.

Reference sigma from the cell's own resistor
   With a w = 2 um degeneration resistor the 30-sample sigma of Gm R read 0.50 to 0.58% over three seed
   sets, against 0.5%. The cell alone with ideal line references gave 0.55%, nearly all from the head
   mismatch of its own resistor. The degeneration resistors and the multiplier units are now w = 4 um at the
   same resistance, which gives 0.32%.

Offset margin
   The output sigma read 4.45 mV. A sensitivity run put the error evenly on the pair, the fixed loads, the
   tails and the buffer follower. Tails and loads went to l = 3 um at the same W/L, which gives 2.82 mV
   with the tracking bias.

HD3 at ss_cold
   -39.5 dBc. Trial copies with the gate-oxide capacitors made linear, quiet tail copies, no bank junctions
   and no buffer load changed nothing, so the cause is the pair's linear range at 0.63 of typical current,
   worst in the second section, whose cells cancel less. The tracking bias holds I R to 0.92 of typical
   there and gives -45.75 dBc.

Trim step after the tracking bias
   2.10% at ss_cold and 2.23% with fast devices and high passives, because the unit grows with the cap-high
   corner faster than the fixed part. The unit went from 4.2 to 3.98 um square and each node got 2.7 um
   more gate oxide.

Common-mode loops at the X nodes
   With the real node loads the X2 loop read 37.6 degrees at tt and 41.3 at ss_cold, and X1 48.8 at tt, all
   at code 0. The amplifier's gate-node pole and the CMC line pole sat near the 40 MHz crossover, which the
   old bench's ideal 2.5 pF node hid. The amplifier now has two tail fingers and half the resistances,
   which doubles the gate-node pole for 0.14 mW. An ``nfet_01v8_lvt`` follower, tried first, raised the loop
   gain at ff, 85 C, 1.62 V from 0.85 to 7.7 dB but cut the margins to 30 degrees and was not kept.

Kit resistor noise
   The plan took ``res_high_po`` as noiseless, because the kit's reference model sets ``isnoisy=0``. The
   combined models that sign-off loads give it thermal noise, so injectors beside every resistor counted it
   twice (339 uV instead of 301 uV at tt). The noise bench now asks the simulator, resistor by resistor,
   whether it is noisy and injects thermal noise only for a silent one; at every corner it finds 66 kit
   resistors and injects none.

Floating dummy capacitors
   The first drawn trim bank shorted the plates of each dummy unit but left them floating. The extracted
   section then had two nodes with no DC path, and the operating point of the ``section`` bench failed with
   a singular matrix. The dummies are tied to VSS.

Extracted node capacitance
   The extracted first section carried 499 fF more on each X node and 373 fF more on each Y node than its
   schematic, measured by a current injection at 150 to 300 MHz. The gate-oxide capacitors of the first
   section went from 73.7 and 85.7 um to 47.3 and 70.3 um of width, which puts both sections within 0.2% of
   each other at code 0.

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
