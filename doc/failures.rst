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

Node common mode off VCM
   The nodes rested 83 mV below VCM (X1, ss_cold_rclow) to 104 mV above (Y1, ff_hot), because each CMFB
   amplifier gains only about 1.4 and its zero-error CMC level does not track what the CMC loads need. The
   tails of the first section kept 47.5 mV at ss_cold_rclow and ``gm_tracking`` read 0.6068 there. A master
   loop in ``espgmc_cmref`` now sets the level of every amplifier from a replica of one cell side, and the
   nodes rest within 8 mV of VCM at the five corners (``cmfb``, development run).

Damping cells tuned on a mixed tree
   While the master loop and the VCM replica were merged, the damping resistors were re-tuned on a tree that
   held an unfinished master comparator. The first section then peaked 2.47 dB at ss_cold, and lengthening
   ``espgmc_gmq1`` to 23 um and shortening ``espgmc_gmq2`` to 8.3 um brought the response at tt to 0.15 dB.
   On the finished circuits the same lengths put the extracted first section at 3.27 to 3.48 dB against at
   most 3.37 dB (whole run on a clean clone), because the two changes had compensated each other. Both
   resistors are back at 21.05 and 9.1 um, which give 2.83 to 3.01 dB and 0.108 dB at tt (``section`` at
   three corners, extracted, and ``response`` at tt). Each damping resistor is now tuned only on the tree
   that is committed.

Master comparator tail in triode
   The master loop's first comparator had a standard-threshold pair of w = 4 um on two tail fingers, and its
   tail ran 5 to 74 mV into triode at every corner. An lvt pair on one tail finger, with a quarter tail
   finger taking a fixed share of the mirror, leaves the tail 100 to 161 mV (``make headroom``, five
   corners, schematic).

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

VCM mismatch
   VCM scattered with a sigma of 20.8 mV over 30 samples, from the replica amplifier's minimum PMOS level
   shifters and their sources, and its target of 0.36 VBN gave the least tail margin where the overdrive is
   highest. The amplifier now takes the replica tail and its target on an lvt pair of 80 um2 per side with a
   second stage, and the target is the tail's saturation voltage plus an I R margin. The sigma is 3.73 mV
   (``gm``, 30 samples, tt).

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

Common-mode loops with l = 3 um loads
   With the CMC-controlled loads moved to the l = 3 um load finger for offset, the X loops fell to 35 to 37
   degrees at tt and ss_cold in the ``cmfb`` bench, because their gates doubled the load on the CMC line.
   Those loads went back to l = 2 um, which gives 58 to 61 degrees, and the output offset sigma stays well
   under 5 mV.

Command benches ran the schematic section
   With ``espgmc_biquad1`` given a layout, the command benches still simulated its schematic, because their
   ``cell`` lists did not name it, so sign-off left it out of their netlist and the harness included the
   file from ``circuits/``. The response then read 2.1 dB off the Butterworth at tt with sections whose node
   capacitance no longer matched. Every command bench now lists the drawn cell.

Trim range against the extracted section
   With both sections at equal node capacitance the trim missed at ss_cold (code 0 at 49.2 MHz, step 2.01%)
   while code 31 at ff_hot had 1.5% to spare. The bank's bottom-plate wiring, 13 to 41 fF a bit in the first
   drawing, stays on the node in series with the unit while a bit is off. That narrows the span and makes
   the small bits light, so the carry steps grow (2.04% at the carry into bit 4 at ss_cold). The fixes were,
   in order: the fixed MIM turned into gate oxide (a fixed part that moves with the passives narrows the span
   at the fast corner), the degeneration unit 2.5% shorter to centre the range, the bank switches placed
   under the drops of their bits with no spines on the bottom plates (bit 0 from 12 to 6 fF), and a 4.2 um
   LSB unit. The ``trim`` bench then reads a largest step of 1.84% at ss_cold, code 0 at 50.42 MHz at
   ss_cold and code 31 at 49.92 MHz at ff_hot.

Dead operating point at a measurement temperature
   In one ``response`` run at ff, 0 C, 1.62 V the filter measured at 1.4 MHz with -280 dB of gain, because
   the operating point at the measurement temperature landed at zero bias current while the trim search at
   27 C had run normally. The trimmed benches now check the bias at the measurement temperature as well and
   fail when it is not running.

Slow wake at ss_cold
   The whole run read 9.9% at 200 ns after enable at ss_cold (the first release read 0.14%). The l = 3 um
   tails and loads put 2.25 times the gate area on VBN and VBP, and the wake boost ended before the lines
   settled, so the output stayed at zero for 120 ns. Twice the boost current made it worse (5.2%) by
   overshooting the lines. The boost timer resistor went from l = 80 to 130 um, which holds the boost about
   80 ns at tt.

Standard-width resistor in the extraction
   Magic extracts the w = 0.35 um level-shift resistor of the CMFB as the kit's ``res_high_po_0p35``, a
   wrapper around ``res_high_po``. The noise bench did not know the wrapper and stopped because the simulator
   held two more resistors than the netlist. The bench now finds the wrappers of the standard widths and
   checks their inner element.

Third release
-------------

Figures in this part are from the schematic with the first section extracted, in the model, trim and
loop benches at the corner named.

Model transconductors at VCM
   The model missed the transistors by 3.15% at ff_hot and 1.02% at ss_cold, and agreed within 0.25% at
   27 C. The transconductor bench held every cell at VCM, while the common-mode loops leave the nodes about
   60 mV below VCM at ss_cold and 85 mV above it at ff_hot, so Gm and its excess delay were taken at the
   wrong bias. Each cell is now held at its own input, output and CMC levels from the filter's operating
   point in the same run: 0.19%, 0.05% and 0.38%.

Operating point from zero
   Every operating point of the whole filter stepped gmin from zero, about 7 to 10 s and 3900 iterations,
   so a 32-code trim took over five minutes. The benches now give the first operating point back to
   ngspice as nodesets, and each later one takes a fraction of a second (trim bench at tt: 5 min 22 s to
   1 min 7 s).

Two-point tone sweep
   ``ac lin 2`` between the two test tones returned one point in ngspice 45, and the trim bench's frequency
   check stopped the first run. The tones are now the ends of a three-point sweep.

Gm delay fit
   Fitting the phase relative to the 1 MHz point read the excess delay 2% low, which a unit test caught.
   The fit uses the absolute phase.

HD3 sweep stopped at its first corner
   ``signoff sim`` exits 1 whenever a row misses, and the 500 mVpp tone misses the HD3 rows as expected, so
   ``make hd3-sweep`` stopped after its first corner. The sweep now goes on past that exit, and the table
   step fails when any run lacks its tone amplitude, HD3 or trim code.

Loop bench off its working point
   At fast, cold devices with 1.62 V the cut filter's operating point had a common mode 0.25 V or more from
   VCM. The loop bench now takes its operating point from the end of a power-up transient at every
   corner, where the enable edge leads the filter: phase margins 72.5 to 89.6 deg there, and the same
   figures as before at tt. With slow devices and low passives the Y loops
   still read as positive feedback at DC after that start (phase -180 deg at 1 kHz), which is open.

Trim reach against the reference's mismatch
   ``make trim-yield`` found a code within reach on 34.6% of the model's dies at ff_hot and 92.2% at
   ss_cold, against 100% at tt and 99.9% over the process square. The transistor sweep puts code 31 at
   49.92 MHz at ff_hot and code 0 at 50.40 MHz at ss_cold, so a reference error of 0.3% (its sigma) moves
   the end of the bank across 50 MHz, and the model, 0.38% high at ff_hot, sits on the other side. The
   nearest code then lies within about 0.5% of 50 MHz, and the corner holds 10% from 0 to 85 C on every
   die, so no row misses. A wider bank needs larger steps or a sixth bit and is not made.

Missed limits
-------------

dc_gain_fast_low_supply
   -1.34 dB at ff, 85 C, 1.62 V against 0 +- 0.5 dB. The fixed loads take their gate from VBP at about
   0.5 V of overdrive, so they leave saturation once the node is above VBP plus the threshold (0.89 V there) while the
   node sits near VCM (0.95 V).

   1. Tracking bias and l = 3 um loads: the current at ff_hot fell from 1.68 to 1.33 of typical. -2.21 dB
      became -1.33 dB.
   2. Load current moved from the fixed loads to wider, shorter CMC-controlled loads, with an lvt follower
      in the CMFB: -0.93 to -1.02 dB at the crossing, but ss_cold fell to -0.84 dB with its nodes 128 mV
      low and the common-mode loop load grew. Not kept.
   3. CMFB level shift shortened (l = 33 to 26 um), which lowers the node common mode by about 25 mV:
      -1.34 dB, and the corner error at the same crossing met (8.9%). Kept. Lowering VCM by 40 to 120 mV in a
      trial gave at best -1.24 dB, because the tails then lose headroom.

   The cause is the VBP reference, which biases the load finger at twice the overdrive of the plan's budget.
   A wider load finger in the reference and in every load (three times wider gave -0.72 dB in a trial) is
   the next step; it changes the node capacitance and needs the sections rebalanced.

hd3_stretch
   -45 to -47 dBc against the -50 dBc stretch. Trial copies showed that the gate-oxide capacitors, the tails,
   the bank junctions and the buffer add nothing, and the second section dominates. Every transconductor
   1.25 times wider, with its degeneration resistor 1.12 times longer to keep Gm, gave -55.7 dBc at tt and
   -59.1 dBc at ss_cold for about 1.25 mW more. It was not kept, because it needs the node capacitance and
   trim sized again.

response_corners
   1.56 dB at ss_cold and 1.04 dB at ff_hot against the project's 1 dB, 0.35 dB at tt (whole run of the
   second release). The shape holds: a Butterworth fitted at its own corner leaves 0.11, 0.26 and 0.15 dB.
   The deviation is the corner's error at the measurement temperature after the single trim at 27 C. At
   ss_cold the trim lands on code 0 (50.39 MHz at 27 C, the end of the bank) and the corner rises to
   51.16 MHz at 0 C; at ff_hot it lands on code 31 (49.92 MHz) and falls to 47.99 MHz at 85 C. About 2.9% of
   the 3.9% fall at ff_hot is the resistor's temperature coefficient (+0.05%/C), which Gm follows by design,
   and about 0.9% is the first section's Q, which follows the integrators' excess phase. The node
   capacitance moves little in sum: the gate oxide falls 0.8% from 27 to 85 C and the damping cell's phase
   shows as capacitance that rises.

   1. Trim unit and node capacitors sized with the second section's estimates: 1.016 and 1.025 dB, with the
      first section's schematic a few percent faster than the second.
   2. Both sections at equal node capacitance against the first section's extraction, within 0.7% at codes
      0 and 31: 1.56 and 1.04 dB.
   3. A quarter of every node's gate-oxide capacitor turned into ``cap_mim_m3_1`` at equal capacitance at tt,
      to take the oxide's movement out (trial copy, both sections from the schematic). The drift from 27 C
      grew from +1.87% to +1.96% at ss_cold and from -4.20% to -4.33% at ff_hot, and code 0 at ss_cold fell
      2.7%, which breaks the reach. The gate oxide is the one node part that already moves against the
      drift, and no kit capacitor moves as fast as the resistor.

   The resistor's share is barred from correction by the project row gm_tracking, which holds Gm R within
   1% at every corner, so the row stays open with 1.56 dB as its best figure. Holding Q1 against temperature
   would leave about 1 dB at ss_cold (estimate, not simulated).

   The row is met on the circuits of the fourth release: the CI run of that tree reads 0.11 dB at tt and
   0.80 dB worst (ff_hot). The lower load overdrive, the Q re-tune after the master common-mode loop and
   the nodes held at VCM moved the corners, and the out-of-reach records were taken off the row.

Fourth release
--------------

Figures in this part are from the schematic with the first section extracted, in the sign-off ``wake``
and ``startup`` benches at the corner named, unless a development run is named.

Wake boost too short with low passives
   ``wake`` read 8.43% at ss_cold_rclow against the 2% limit. Every enable read about -99% at 100 ns and
   -8% at 200 ns. The boost was timed by a ``res_high_po`` and MIM product, which is shortest with low
   passives, and it started counting at the enable edge while the multiplier at ss and 0 C takes about
   45 ns to start. The boost ended near 65 ns with VBP still 0.3 V from its final value. ``xcd`` now charges
   from ``xtc``, a copy of the 1 lf unit ``xmv`` with its resistor, so the boost lasts C/I like the line
   charge and counts only once the reference runs. It reads 97.5 ns at tt, 144.7 ns at ss_cold, 66.1 ns at
   ff_hot and 101.7 ns at ss_cold_rclow (``startup``). A capacitor 26 um square read 1.89% at ss_cold and
   2.61% at ss_cold_rclow, and one 34 um square read 1.22% at ss_cold (development runs of the first two
   enables), so ``xcd`` is 30 um square.

Boost sources starved at 1.62 V
   With the boost held on in a development run at ss_cold_rclow, VBN and VBB sat 40 mV below their final
   values, and the VBN branch delivered 450 uA against 1.09 mA. The ``nfet_01v8`` power-down switches in
   the drains of ``xsnb`` and ``xsbb`` had 0.85 V of gate drive above a source near 0.77 V and dropped
   0.78 V, which pushed the sources into triode. These switches are now ``nfet_01v8_lvt`` at twice the
   width and drop about 0.15 V. ``xecb`` is four times ``xesc`` as well.

Exact VBN boost held the node common mode down
   With ``xsnb`` at exactly four times ``xsn`` (w = 96 um), VBN sat about 5 mV above its final value during
   the boost at ss_cold, because the ``pg`` mirror gains up to 10% where its drains see more voltage.
   The tails then held the second section's Y nodes low, and ``wake`` read 5.16% at ss_cold and 2.28% at
   ss_cold_rclow (development runs). Twelve times ``xpg`` read 0.95% and 0.62%, and fourteen times read
   0.89% and 0.48%. ``xsnb`` is now fourteen times ``xpg`` (3.5 times ``xsn``), which leaves VBN 2 to 10 mV
   low during the boost. VBN settles within about 5 ns when ``xwn`` opens. The third release passed at
   ss_cold only because its starved VBN branch had the same effect. The margin comes from the Y2
   common-mode loop, which gains only about a tenth of the tail current while it slews.

   ``wake`` now reads 0.072% at tt, 0.835% at ss_cold, 0.109% at ff_hot and 0.518% at ss_cold_rclow.
   ``power_mw`` reads 7.98 mW at tt, and ``powerdown_ua`` reads 0.91 uA at ff_hot (previously 0.88 uA).

Loads out of saturation at the low supply
   With the loads at about 0.45 V of overdrive and 0.2 V of source drop, ``dc`` read -1.43 dB at
   ff_hot_lowvdd and -0.56 dB at ss_cold_rclow, and ``wake`` read 100 at ff_hot_lowvdd because the final
   value was 15% low. The fixed loads are now 25 um per finger at l = 2 um with a 7.5 kohm resistor
   (0.25 V of overdrive and 0.15 V of drop at tt), the CMC loads 13 um per finger at l = 1.5 um, and the
   VBP reference and its boost follow the same finger. The tails run at about 0.15 V of overdrive on a TF
   of w = 15 um, l = 2 um, and every VBN and VBB mirror follows it. ``dc`` reads -0.30 to +0.07 dB over
   the five corners at 1.62 and 1.98 V and 0 and 85 C (development run of ``dc_gain_range``).

CMC level of the new loads
   At the lower overdrive the CMC load needs about 0.1 V less source-gate voltage, which the CMFB output
   could not reach at ff_hot: the reference legs turned off and the nodes sat at 1.30 V, with the pairs in
   triode (``dc`` read +5.9 dB). The CMFB follower is now ``nfet_01v8_lvt``, which lifts CMC by about
   0.1 V. The node common mode still spreads from about 80 mV below VCM at ss_cold_rclow to 95 mV above
   at ff_hot (operating points of the whole filter), because the amplifier gains only about 1.4 from the
   node to CMC while the PMOS source-gate voltage moves more over process and temperature than the
   follower's. Stronger reference legs narrowed that spread to about 135 mV only; it is open.

DC loss of the filter
   The finite Y-node resistance costs about 0.3 dB of DC gain at tt and 0.6 dB hot at 1.62 V, most of it
   in the second section, whose damping cell is 1.85 times the unit. The second section's input cell is
   now ``espgmc_gmin``, the unit cell with its degeneration resistor 5.6% shorter (Gm 3.5% higher).

Multiplier cascode in triode at 1.62 V, slow and cold
   The supply-ramp case of ``startup`` read 262 ns at ss_cold_rclow. The right cascode of the core
   (``xc2``) kept 79 mV of Vds against 85 mV of Vdsat, so the reference moved by 2% while the supply went
   from 90% to its final value. The multiplier mirror and every line source on ``pm`` now drop 0.1 V in
   their resistors instead of 0.2 V (l = 14 um). The reference moves by 0.7% over the same ramp, and
   ``startup`` reads at most 58 ns at the five corners.

Trim reach after the load change
   The wider load drains moved code 31 at ff_hot to 49.61 MHz, outside the 1% margin. The bank units are
   now 3.96 um square (LSB 4.26 um): code 0 at ss_cold reads 50.82 MHz and code 31 at ff_hot 49.13 MHz,
   with the largest step 1.88% (``trim``, development runs).

Y loops read as positive feedback at ss_cold_rclow
   The ``cmfb`` bench stopped at ss_cold_rclow because the Y1 and Y2 return ratios start near -180 deg at
   1 kHz. A closed-loop common-mode current step of 2 uA into each node pair of the whole filter
   (``python3 -m espgmc.cmstep``, a development tool) settles without overshoot in about 60 ns there, so the
   loops are stable and the bench was wrong. With the nodes 65 to 85 mV below VCM the tails sit near triode,
   and a cell's current then follows its input common mode, which gives the cut Y loop one open-loop pole in
   the right half plane. The bench now measures such a loop and prints ``<loop>_rhp_poles = 1``; plain
   positive feedback still fails. ``cmfb`` reads 76.3 deg worst at ss_cold_rclow (development run).

Estimates of the second section
   The bottom-plate and CMC wiring estimates of ``espgmc_biquad2`` were taken again from the extraction of
   the first section with the 3.96 um units and the new loads. Each moved by at most 1 fF (the bit-4
   bottom plate to XP from 31.1 to 31.8 fF, CMCX from 160 to 157 fF), so the node capacitance of the two
   sections still agrees. The off-state capacitance of the bank, about 72 fF per side, is over the plan's
   50 fF budget and is listed in ``signoff/pending``.

CMFB tails near triode at ff
   ``make headroom`` read 47 mV of Vds - Vdsat at ff_hot and 42 mV at ff_hot_lowvdd for the CMFB
   amplifiers' tails and the tail of their copy in ``espgmc_cmref`` (schematic, development run). The tail
   sits below the node common mode by the sense follower's Vgs and its resistor's drop, which took 0.73 V
   of the 0.96 V at ff_hot, and VCM is lowest at the fast corners. The sense and reference legs of the
   amplifier and of its copy are now ``nfet_01v8_lvt``, both sides alike so that the balance holds. The
   tails keep 154 mV at ff_hot_lowvdd and 164 mV at ss_cold_rclow (``make headroom`` at those two corners,
   development run), and the reference legs keep more than 0.7 V.

Open-loop pole of the cut Y1 loop at ff_hot
   At ff_hot the forward and feedback cells' tails ran 89 and 92 mV above Vdsat with an output conductance
   of 56 and 53 uS per side at 209 uA, a fortieth of their gm (operating point of the cut ``cmfb`` circuit
   on the schematic, development run). No damping cell sits on Y1, so with its loop cut the node's common
   mode sees only the few uS of its loads and cascodes, less a path through X1: a rise of Y1 draws more
   tail current from X1 through the feedback cell, the X1 loop (22 dB) lets X1 fall a little, and the
   forward cell's tails then draw less from Y1. That path outweighed the node's own conductance, and
   ``cmfb`` read ``y1_rhp_poles`` = 1 with the cut Y1 loop at 54.9 dB (development run). The lvt legs
   above raise the X1 loop gain from 21.7 to 22.0 dB and moved the pole towards the origin, but ``cmfb``
   then stopped at ff_hot with the Y1 loop phase at -137.8 deg at 1 kHz, the pole still on the right. The
   bench took that phase for positive feedback because its sweep started at 1 kHz, near the pole. It now
   sweeps from 1 Hz and reads the loop at ff_hot with 76.7 dB at 1 Hz, ``y1_rhp_poles`` = 1 and 83.4 deg of
   margin (development run).

Longer level-shift resistor
   ``xrgate`` and its copy at l = 32 um instead of 26 um raise every amplifier's gain by about 1.2 dB and
   so lower the X1 node's common-mode impedance. The cut Y1 loop read 48.2 dB with its pole on the left at
   ff_hot, but the X1 margin fell from 70.6 to 58.0 deg (loop gains of the cut ``cmfb`` circuit on the
   schematic, development run), and the level sinks, which carry 2.6 uA at ff_hot, would have had to fall
   to about 0.3 uA, the end of the master loop's range. l = 29 um together with the margin below read
   41.8 dB and 63.0 deg. Neither was kept, since the margin alone removes the pole.

VCM margin 32 mV higher
   ``xgr`` at l = 56 um instead of 48 um lifted VCM from 0.960 to 0.992 V at ff_hot and every tail with it.
   The forward cell's tail conductance fell from 55.7 to 41.4 uS, and the cut Y1 loop read 38.3 dB with
   its pole on the left (schematic, development run). The CMC loads then kept only 119 mV at
   ff_hot_lowvdd against the 125 mV of a device on a signal node (``make headroom``, development run), so
   it was not kept.

VCM margin 16 mV higher
   ``xgr`` at l = 52 um (about 0.17 V of I R at 27 C) lifts VCM by 16 mV at ff_hot, and the forward and
   feedback tails' conductance falls to 47.5 and 46.6 uS. With the lvt legs, ``cmfb`` reads
   ``y1_rhp_poles`` = 0 at the five corners, with the cut Y1 loop at 42.6 dB at ff_hot, the node common mode
   within -5.9 and +7.3 mV of VCM, the fast loops' margin 67.8 deg or more and the master loop's 58.4 deg
   or more (development run). The CMC loads keep 140 mV at ff_hot_lowvdd, 15 mV above the rule of a
   device on a signal node (``make headroom``, development run). ``dc`` reads -0.21 dB at ff_hot_lowvdd and
   -0.01 dB at ss_cold_rclow, ``response`` 0.13 dB of deviation at tt, ``wake`` 0.76% at ss_cold, and the
   first section's peaking 2.86 to 3.04 dB (``signoff run`` of the drawn section). It was not kept: with
   VCM 16 mV higher the unit cell's pair keeps less drain room under VBC, and ``gm`` read Gm R 0.60703 at
   ss_cold_rclow for the cell at VCM, below the 0.6073 of ``gm_tracking`` (development run). The
   target stays at l = 48 um, the lvt legs stay, and the cut Y1 loop keeps its pole at ff_hot.

Master loop slow after an enable at the top of the supply
   With slow transistors and high passives at 1.98 V and 0 C the ``wake`` bench read 5.64% at code 31 and
   14.9% at an input common mode of 0.9 V (development run on the tree before the change). The new row
   ``wake_range`` (1.62 and 1.98 V, 0 and 85 C) missed there alone, and read 1.90% at the same corner
   and 85 C. The replica node of ``espgmc_cmref`` starts from VSS, and its 1.4 pF gate-oxide capacitor to
   VSS was charged only by the replica's CMC load, at about 10 mV/ns, so it reached VCM about 100 ns after
   the enable. Meanwhile the comparator held CML at the top of its range, where the level sinks draw about
   seven times their current at rest at that corner, and no amplifier could then pull its nodes down: the
   X nodes sat at 1.5 to 1.7 V until about 170 ns. Three cuts were run on the first enable alone in a
   development testbench at ss, high passives, 0 C and 1.62 and 1.98 V, where the old circuit read 0.64%
   and 5.58%. A third of the capacitor read 0.79% and 0.35% with the loop ringing. An lvt NMOS from VDD
   to the replica node with its gate on VBC lifted the node only to about 0.7 V and read 0.53% and
   0.55%. The copy amplifier sensing the replica node instead of VCM read 0.34% and 0.18%, but left the
   X1 nodes 38 mV above VCM at rest. The capacitor is now a 26 x 26 um ``cap_mim_m3_1`` returned to VCM,
   so the replica node rises with VCM and the operating point is unchanged. ``wake_range`` reads 0.65%
   worst (ss_cold, 85 C, 1.98 V) and the locked ``wake`` 0.49% (ss_cold) at code 31. At code 0 they read
   at most 0.47%, and at the trimmed codes (11, 1, 29, 28 and 29 at tt, ss_cold, ff_hot, ss_cold_rclow
   and ff_hot_lowvdd) at most 0.58%, every 1.62 and 1.98 V and 0 and 85 C combination included. With the
   input common mode at 0.9 or 1.1 V the worst is 0.74% (code 31, ss_cold, 85 C, 1.98 V). These are
   ``signoff sim`` runs of ``wake`` at the five corners, with ``--at code`` for the other codes
   (development runs). The master loop keeps 54.1 deg at ff_hot and the VCM loop 72.0 deg at
   ss_cold_rclow (``cmfb``, development run).

Master loop out of range with fs transistors
   With fast NMOS and slow PMOS transistors (typical passives, 0 C and 1.62 V, 85 C and 1.98 V) ``cmfb``
   stopped on the master loop with its loop gain below unity at 1 Hz (``make crossings``). The replica's
   CMC load carries more than the replica's tail needs even with no level current, so the replica node
   rests 0.28 to 0.58 V above VCM and the comparator sits at the bottom of its range with CML at VSS. The
   nodes then rest 52 to 130 mV above VCM (wake deck with no input at code 31, development run). The
   comparator can only add level current, so no sizing of it reaches this case. It is not fixed in this
   tree, and the datasheet's operating conditions name it. With fast transistors and high passives at
   85 C and 1.98 V the same loop keeps 33.1 deg (``make crossings``); its cause was not traced.

HD3 stretch, fourth release
---------------------------

The first three trials ran on the tree before the master common-mode loop and the new VCM replica, the
fourth on this tree (schematic with the first section extracted, development runs). None of them is in the
circuits of this tree.

Second section at 1.25 times with the unit's load split
   The second section's forward, feedback and input cells at ten fingers with 8 fixed and 2 CMC load fingers
   lifted Y2 by about 33 mV and X2 by 12 mV at tt, and HD3 read -47.6 dBc at ss_cold, -48.2 at ff_hot and
   -49.0 at tt. The X2 node's own HD3 rose from -42.6 to -38.6 dBc with the load split as the only change.

Second section at 1.25 times with 7 + 3 loads
   HD3 read -50.3, -51.3, -50.8, -58.2 and -53.5 dBc (tt, ss_cold, ff_hot, ss_cold_rclow, ff_hot_lowvdd), but
   the DC gain read -0.552 dB at ss_cold_rclow, 85 C and 1.62 V and the response deviation at tt 0.39 dB,
   because the wider tails near triode raised the feedback cell's Gm by 3.7% against the input cell's 1.2%.
   With the input cell at 1.054 of the unit and the damping cell at 1.813 every binding row ran met, HD3 read
   -50.0 dBc at tt (0.003 dB inside), noise 367.5 uV at ff_hot and power 8.68 mW at tt. The node common mode
   moves HD3 by about 3 dB per 20 to 40 mV, so this cut must be run again on the master loop before it can
   be kept.

Both sections at 1.25 times
   HD3 read -66.5 dBc at ss_cold and -55.1 at tt for 9.25 mW, but the noise read 380.5 uV at ff_hot against
   the 370 uV budget of this change, because the tails' and loads' noise current grows with the cell current.

Second section at 1.25 times on the master loop
   The cut of the 7 + 3 trial was run again on this tree. ``espgmc_gm2`` (ten fingers, degeneration
   19.4 um) served as the second section's forward and feedback cells, ``espgmc_gmin`` went to ten fingers
   and 17.89 um, ``espgmc_gmq2`` to 19 fingers and 10.29 um, and the X2 and Y2 oxide capacitors to 42.1 and
   103.7 um. The loads were split three to one as in every other cell of this tree (7.5 and 2.5 fingers,
   14.25 and 4.75 in the damping cell), and in a second run with the trial's own 7 and 3 (14 and 5) load
   fingers and its oxide capacitors of 42.7 and 103.9 um. The ``distortion`` bench at an input common mode
   of 1.0 V read:

   =============  ==============  ==============  ===============================
   Corner         Three to one    7 + 3           This tree, whole run
   =============  ==============  ==============  ===============================
   tt             -50.0 dBc       -51.2 dBc       -46.6 dBc
   ss_cold        -47.4 dBc       -48.0 dBc       -44.2 dBc
   ss_cold_rclow  -49.2 dBc       -50.1 dBc       -45.6 dBc
   ff_hot         -54.1 dBc       not run         -50.0 dBc
   ff_hot_lowvdd  -52.6 dBc       not run         not recorded
   =============  ==============  ==============  ===============================

   Both miss at ss_cold, by 2.6 and 2.0 dB. The 7 + 3 split also fails ``cm_offset``, since ``cmfb`` put
   X2 15.3 mV and Y2 19.4 mV below VCM at ss_cold, where the three-to-one split holds them 5.3 and 3.9 mV
   below. The earlier run of the cut found its margin at the slow corners (-51.3 dBc at ss_cold, -58.2 at
   ss_cold_rclow) with the nodes up to about 80 mV below VCM. The master loop now holds them at VCM, and
   lowering them by another 10 to 16 mV, already past the row's 10 mV, bought only 0.6 dB.

   The other rows run with the three-to-one split were met: response deviation 0.21 dB at tt, code 0 at
   50.87 MHz at ss_cold, code 31 at 49.16 MHz at ff_hot, noise 362.1 uV at ff_hot, and at ss_cold the four
   node loops within 7.8 mV of VCM with at least 73.5 deg of phase margin, the master loop's included.
   ``dc``, ``wake`` and the power were not run, since HD3 had already missed.
