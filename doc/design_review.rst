Design review
=============

The plan of espgmc was reviewed before any design work, and the cases below were found by working concrete
examples through it. Each was fixed in the plan or rejected. The table names the bench, row or test that
covers each finding and the figure that the first release gave. Unless another run is named, figures come
from the schematic in the whole sign-off run of the first release (``signoff run signoff/espgmc.toml -j 8``),
whose values are in ``build/signoff/espgmc/spec/values.csv`` after the run.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and figure
   * - 1
     - Tails of Gm3 and the second section fall into triode at ss_cold when VCM may sit anywhere in
       1.0 +- 0.1 V, costing 0.44 to 0.71 dB of section gain.
     - blocker
     - VCM from a pair-and-tail replica that holds every tail at 0.27 V, tails at 0.15 V overdrive.
     - ``startup`` prints the replica tail voltage: 0.269, 0.260 and 0.283 V at tt, ss_cold and ff_hot.
       ``dc_gain`` -0.32 dB at ss_cold and -0.28 dB at ff_hot. The crossing runs belong to the second
       release.
   * - 2
     - Bias lines of about 20 pF slew from their clamps and take 80 to 110 ns to settle at ss_cold.
     - blocker
     - Boost branch of four times the reference for a timed pulse after each rising EN.
     - ``bias_startup`` 31.2, 44.6 and 66.3 ns. ``wake`` 0.0023, 0.14 and 0.0041% at tt, ss_cold and
       ff_hot. VBC still settles in 120 ns at ss_cold in the ``startup`` deck.
   * - 3
     - The wake budget was worked at 50 MHz, but code 31 at ss_cold sits near 32 MHz.
     - major
     - Wake budget worked at code 31.
     - ``wake`` runs at code 31: 0.14% at ss_cold.
   * - 4
     - The trim step exceeds 2% and the reach has no margin, because the MIM edge term moves a unit by
       more than the area term.
     - blocker
     - Gate-oxide capacitor, fixed MIM and 35 fF units.
     - ``trim_step`` 1.85, 2.16 and 1.58%; ``trim_reach_high`` 62.9, 52.3 and 76.7 MHz;
       ``trim_reach_low`` 39.9, 31.3 and 51.4 MHz. The step at ss_cold and the low reach at ff_hot are
       missed and pending.
   * - 5
     - The step was not referred to a frequency, and the two choices differ at ss_cold.
     - minor
     - A step is 100 (fc(k)/fc(k+1) - 1).
     - ``measure.trim_steps`` and its tests in ``tests/test_trim.py``.
   * - 6
     - Nothing holds the nodes or CMC lines in power-down, so each enable starts from leakage.
     - major
     - CMFB pulls its node pair to VSS and CMC to VDD under PD; the wake bench enables, disables for
       1 us and enables again.
     - ``wake`` takes the worse of five enables.
   * - 7
     - ``startup_ns`` and ``settle_error_pct`` pass a dead circuit.
     - major
     - ``startup_ns`` reads 10000 below a fifth of the typical reference; ``settle_error_pct`` reads 100
       when the final output is not within 10% of 200 mV.
     - The planted fault ``tests/faults/bias_no_startup.patch`` fails ``bias_startup`` (caught in the
       run). Unit tests in ``tests/test_transient.py`` and ``tests/test_post.py``.
   * - 8
     - Node X carries far more device capacitance than Y, which raises Q2 by 6 to 9%.
     - major
     - Fixed capacitors sized per node for equal totals.
     - ``response_typical`` 0.18 dB at tt. Section fits at tt with ideal bias gave Q1 = 1.31 and
       Q2 = 0.542, both at 50.0 MHz.
   * - 9
     - Node losses of uncascoded loads lower Q and DC gain.
     - major
     - Degenerated loads, Gmq sized to absorb node losses.
     - ``response_typical`` 0.18 dB; ``dc_gain`` -0.32, -0.32 and -0.28 dB.
   * - 10
     - A two-tone trim estimated from code 16 picks code 26 where the sweep picks 29.
     - blocker for the trim procedure
     - Five-step successive approximation on the 50 MHz to 10 MHz gain ratio.
     - ``trim_procedure`` 0 codes at ss_cold and 1 code at ff_hot, where the five steps end on the last
       code at or above 50 MHz (code 30) and the sweep picks code 31.
   * - 11
     - The offset allocation ignored PMOS matching.
     - major
     - Loads degenerated, tails about 400 um2, 1 mV per transconductor.
     - ``offset`` and ``offset_trimmed`` 4.45 mV sigma of 30 samples at tt. The first cut uses
       128 um2 tails.
   * - 12
     - The bias current follows 1/(mu R^2), so I/Gm falls at ss_cold and HD3 nears -44 to -47 dBc.
     - major
     - Headroom checked at ff_hot as well, HD3 budget per corner.
     - ``hd3`` -46.7, -38.8 and -50.2 dBc. The row is missed at ss_cold and pending. The stretch row is
       missed at tt and ss_cold.
   * - 13
     - X2 has the least CMFB phase margin and the one-cell Y loops set the settling.
     - minor
     - ``cmfb`` bench at X2, settling covered by ``wake``.
     - ``cmfb_stability`` 62.0, 62.3 and 81.0 degrees.
   * - 14
     - The follower output sat at 0.24 to 0.34 V and starved its sink.
     - major
     - ``nfet_01v8_lvt`` followers with body on source.
     - Output common mode 0.41 V at tt in an operating point of the whole filter, ``dc_gain`` as above.
   * - 15
     - The bias references alone take 0.7 mA.
     - minor
     - 0.85 mA for the bias, 7.7 mW in all.
     - ``power`` 7.40 mW at tt; the bias draws 855 uA in the ``startup`` deck.
   * - 16
     - ``pfet_01v8`` loads and diodes cannot fit at 1.62 V.
     - blocker
     - Every PMOS in a current path is ``pfet_01v8_lvt``.
     - ``dc_gain`` and ``hd3`` at ss_cold as above; ``pfet_01v8`` appears only in the CMFB clamp logic.
   * - 17
     - A mismatch row without corners was said to run at all three corners.
     - none
     - Rejected, sign-off runs such a row at tt only.
     - None.

Second review
-------------

A second reading of the plan raised four cases. Each was run on the shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 50

   * - #
     - Case
     - Outcome
     - Fix and figure
   * - A
     - A short power-down gap leaves the RC boost timer charged, so the next enable gets no boost.
     - fixed
     - The timer capacitor is discharged through a transistor while PD is high, in under 1 ns. The
       ``wake`` deck re-enables after gaps of 5, 20 and 50 ns; at tt every re-enable settles like the
       first, and the boost pulse is 52.5 ns wide after each gap in the bias testbench.
   * - B
     - The model agreement row can pass with a wrong model, because each side trims to its own code.
     - fixed
     - The model bench evaluates the model at the code that the transistor trim search picked and prints
       the difference of the model's own code as ``code_difference``, held by ``model_agreement`` at
       every corner.
   * - C
     - A wake figure sampled at one instant passes a filter that is still ringing.
     - fixed
     - ``settle_error_pct`` is the largest deviation from the final value over 200 ns to 2 us after each
       enable, worse enable kept. A unit test with late ringing that a single sample misses is in
       ``tests/test_transient.py``.
   * - D
     - The fast, hot, low-supply crossing has the least load headroom and was never run.
     - still open
     - Shown first with ``signoff sim signoff/espgmc.toml BENCH --corner ff_hot --at vdd=1.62``. In the
       whole run the DC gain reads -2.21 dB, the corner error 17.4% at 85 C and HD3 -44.6 dBc. The case is kept as three rows of the project
       configuration (``dc_gain_fast_low_supply``, ``corner_frequency_fast_low_supply``,
       ``hd3_fast_low_supply``); the first two are missed and pending.

Review of the first release
---------------------------

The first release was reviewed by reading its netlists, benches and run folders, by short probe runs on a
copy of the project, and by a further reading of the amended plan. The table gives each finding, its fix
and the figure of this release. Figures named "whole run" come from ``signoff run signoff/espgmc.toml -j 6``
and ``signoff run signoff/espgmc_biquad1.toml -j 3`` on the circuits of this release, with the first section
extracted and the rest schematic. Block figures name their own bench runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and figure
   * - 18
     - Gm of the unit cell did not track the resistor: Gm R moved by -7.3% and +8.2% at ss_cold and ff_hot,
       because the multiplier core ran at another length and current density than the pairs.
     - blocker
     - Multiplier core of pair fingers (K = 12) with cascoded drains, resistor of degeneration units, every
       current a mirror of the core.
     - ``gm_tracking`` 0.6109 to 0.6170 against 0.6073 to 0.6196 (whole run); -0.75% and +0.55% at the crossings. ``trim_step``, ``trim_reach_high`` and ``trim_reach_low`` 1.83% at ss_cold, 50.39 MHz at ss_cold and 49.92 MHz at ff_hot (whole run).
   * - 19
     - The kit's ``res_high_po`` was taken as noiseless, so ``.noise`` would leave out every resistor.
     - major
     - Checked instead: the combined models that sign-off loads give the resistor its thermal noise (the
       ``isnoisy=0`` of the reference model is not in them). The noise bench asks the simulator, resistor by
       resistor, and injects thermal noise only for a silent one. A unit test holds one kit resistor to
       sqrt(4kTR B) within 2% at 0 and 85 C.
     - ``noise`` 297 uV at tt after the bench learned the kit wrapper of a standard-width resistor (``signoff sim signoff/espgmc.toml noise --corner tt``); the whole run stopped on that wrapper, see the failure notes; 66 kit resistors found and none silent at every corner.
   * - 20
     - HD3 at ss_cold -38.8 dBc against -40 dBc.
     - blocker
     - Shares measured first: gate-oxide capacitors, tails, bank junctions and buffer load add nothing, the
       second section dominates. The tracking bias holds I R at 0.92 of typical.
     - ``hd3`` -45.4 dBc at ss_cold, -47.4 dBc at worst elsewhere (whole run). Stretch missed and listed.
   * - 21
     - Loads out of saturation at ff, 85 C, 1.62 V: DC gain -2.21 dB, corner error 17.4%.
     - blocker
     - Tracking bias, l = 3 um loads, CMFB level shift lowered.
     - ``corner_frequency_fast_low_supply`` 8.38% at 85 C, met. ``dc_gain_fast_low_supply`` -1.43 dB, missed and
       pending with three attempts in the failure notes.
   * - 22
     - Only one of five feedback loops had a stability run, and it used an ideal node load.
     - major
     - ``cmfb`` became a command bench that cuts every CMFB output and the VCM replica gate in the whole
       filter, at codes 0 and 31.
     - ``cmfb_stability`` 71.5 to 87.8 degrees over the four loops and three corners (whole run); ``vcm_stability`` 79.6 to 80.0 degrees.
   * - 23
     - Offset sigma 4.45 mV against 5 mV with a 30-sample estimate.
     - major
     - Tails and fixed loads at l = 3 um and the same W/L.
     - ``offset`` and ``offset_trimmed`` 2.56 mV at both codes (whole run).
   * - 24
     - Q of the first section moved by 7% between ss_cold and ff_hot.
     - major
     - Q measured at the trimmed code with the whole second section on Y1; no lead network was needed.
     - ``section_peaking`` on the extracted section 2.69 to 2.84 dB, worst at ss_cold (analog whole run).
   * - 25
     - Cells inside the drawn section carried ideal elements, which LVS refuses.
     - major
     - No ideal element in ``espgmc_biquad1`` or its leaf cells; the bank's bottom plates are ports.
     - ``lvs`` of ``signoff/espgmc_biquad1.toml``, passed.
   * - 26
     - An edge-coupled start-up gets no edge when the supply ramps with EN high.
     - minor
     - Kept as a second ``startup`` case, a 10 us ramp.
     - ``bias_startup`` 0 ns from the ramp and at most 77 ns from an enable edge (whole run).
   * - 27
     - A simulator log was committed.
     - minor
     - Removed and ignored.
     - The repository.
   * - 28
     - Power-down current 5.1 uA at ff_hot against the 2 uA stretch.
     - minor
     - Standard-threshold switches in series with the leaking lvt boost sources.
     - ``powerdown_stretch`` 0.88 uA at ff_hot, met.
   * - 29
     - The gate oxide moves with the MOS corner, so the extremes of the corner frequency are the crossings of
       transistors against passives.
     - major
     - Reach checked at both crossings in the crossing runs; the fixed MIM turned into gate oxide, a 3.9 um
       unit, a 4.2 um LSB and short bottom-plate wiring.
     - Crossing runs below the trim rows: code 31 at 48.99 MHz with slow devices and low passives, code 0 at 52.61 MHz with fast devices and high passives, largest step 1.91%.
   * - 30
     - The reference's mismatch is a global corner error, and a small multiplier mirror would scatter it by
       about 3.5%.
     - major
     - Degenerated LF mirrors in the multiplier and the VBN and VBB sources, degeneration units at
       w = 4 um.
     - ``gm_reference_sigma`` 0.32% (30 samples, the cell's own mismatch included).
   * - 31
     - The ``section`` bench left Y1 without its next stage.
     - major
     - The section is trimmed and measured inside the whole filter, so the schematic second section loads Y1.
     - ``section_peaking`` as above.
   * - 32
     - Lumping the bank's bottom-plate estimates on the nodes gets their code dependence wrong.
     - minor
     - Estimates on the bank ports of the second section, taken from the first section's extraction.
     - ``trim`` and ``response`` as above.
   * - 33
     - The weak-inversion constants were off by the slope factor.
     - minor
     - K chosen from a simulated sweep of Gm R.
     - ``gm`` bench.

Review of the third release
---------------------------

Figures in this part come from single-bench development runs on the fourth release's circuits
(``signoff sim signoff/espgmc.toml BENCH --corner ...``, schematic with the first section extracted)
unless another run is named. Findings 42 to 45 concern the layout of the fifth release.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and figure
   * - 34
     - Loads at about 0.45 V of overdrive leave saturation at 1.62 V: DC gain -1.43 dB at ff, 85 C,
       1.62 V.
     - blocker
     - Loads at about 0.25 V of overdrive and 0.15 V of source drop, tails at about 0.15 V on l = 2 um,
       lvt CMC follower, scaled input cell in the second section.
     - ``dc_gain`` and ``dc_gain_range``: -0.30 to +0.07 dB over the five corners at 1.62 and 1.98 V and
       0 and 85 C.
   * - 35
     - The corner frequency moves with the supply (-3.8% from 1.8 to 1.62 V at tt).
     - major
     - Finding 34's headroom.
     - ``corner_frequency_range`` 4.96% worst and ``supply_sensitivity`` 1.37% worst over the five corners
       (``range`` bench).
   * - 36
     - Wake 8.43% at ss_cold_rclow, the boost timed by an RC product.
     - blocker
     - Timer capacitor charged from a mirror of the reference, boost sources as line copies, lvt
       power-down switches in the boost drains.
     - ``wake`` 0.35% worst over the five corners.
   * - 37
     - VCM sigma of 20.8 mV over the ``gm`` bench's samples.
     - major
     - The VCM replica of the fourth release (finding 54).
     - ``vcm_sigma`` 3.73 mV over 30 samples at tt (CI run of the fourth release).
   * - 38
     - The ``gm`` bench drives the cell at 1.0 V instead of VCM.
     - major
     - The ``gm`` bench drives the cell from VCM (``input_cell`` = 0) and the input cell at 1.0 V on its
       own cascode line (``input_cell`` = 1).
     - ``gm_tracking`` 0.6078 to 0.6166 over both cases and five corners (CI run of the fourth release).
   * - 39
     - Trim reach margins of +0.8% and -0.16%.
     - major
     - Bank units 3.96 um square.
     - ``trim_reach_high_margin`` 50.82 MHz at ss_cold, ``trim_reach_low_margin`` 49.13 MHz at ff_hot,
       ``trim_step`` 1.88%.
   * - 40
     - The ``cmfb`` bench stops at slow devices with low passives.
     - major
     - A closed-loop common-mode step showed stable loops with an open-loop right-half-plane pole in the
       cut Y loops; the bench measures such loops.
     - ``cmfb_stability`` 76.3 deg worst at ss_cold_rclow, 72.9 deg worst over the five corners.
   * - 41
     - ``make`` stops at the first missed row.
     - major
     - The typical target runs every bench at tt and lists missed rows.
     - ``make`` from a clean clone.
   * - 46
     - Correction of finding 19.
     - none
     - none
     - ``noise`` 340 uV worst (ff_hot).
   * - 47
     - The replica's fraction of VBN gives the least tail Vds where the tail overdrive is highest.
     - blocker
     - The fourth release's VCM replica holds the tail at its saturation voltage plus an I R margin (see
       finding 54).
     - ``make headroom``: the filter's tails keep 84 mV or more at the five corners.
   * - 48
     - Reach margins and the 2% step compete for the same span.
     - blocker
     - Units 3.96 um square; the off-state capacitance was not re-extracted.
     - As finding 39.
   * - 49
     - Code-0 reach with fast transistors and high passives is in no corner of the lock.
     - major
     - ``ff_rc_high_low`` added to the crossing set.
     - ``make crossings`` on the final circuits of the fourth release: code 0 reaches 51.65 MHz with fast
       devices and high passives at 1.62 V.
   * - 50
     - The HD3 widening moves Gm R.
     - major
     - The widening was tried four times in the fourth release and not kept.
     - ``hd3_stretch`` -43.9 dBc worst (CI run of the fourth release).
   * - 51
     - Lower load overdrive raises VBP's gate charge and the load noise.
     - major
     - Loads at l = 2 um with about the third release's gate area; noise rebudgeted.
     - ``wake`` as finding 36; ``noise`` 335 to 340 uV.

Review of the fourth release, first part
----------------------------------------

Figures in this part come from the CI run of the fourth release's final tree (``.ci/run`` on a clean
clone, schematic with the first section extracted) unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and figure
   * - 52
     - The input common mode was fixed at 1.0 V, and at 1.1 V the first section's input pair kept 37 mV
       above Vdsat at ff_hot_lowvdd with its cascode gate on VBC.
     - blocker
     - A separate cascode line VBCI, 0.1 V above VBC (``espgmc_vbci``), for the first section's input cell;
       decks and trimmed benches take ``vicm``.
     - ``dc_gain_input_cm`` -0.26 to +0.25 dB, ``hd3_input_cm`` -44.0 dBc worst, ``wake_input_cm`` 0.62%
       worst, ``corner_frequency_input_cm`` 4.09% worst; the input pair keeps 248 mV above Vdsat at rest at
       ff_hot_lowvdd and 1.0 V (``make headroom``).
   * - 53
     - The node common mode missed VCM by -83 to +104 mV, because each CMFB amplifier's level did not
       follow what the CMC loads need.
     - major
     - A master loop in ``espgmc_cmref`` (quarter-size replica, copy of the CMFB amplifier, comparator on
       CML) sets the level of every amplifier.
     - ``cm_offset`` -5.7 to +7.5 mV; ``cm_master_stability`` 55.9 deg worst (ff_hot);
       ``cmfb_stability`` 68.6 deg worst.
   * - 54
     - VCM's sigma was 20.8 mV and its target a fraction of VBN.
     - major
     - An lvt PMOS pair directly on the replica tail and a target of the tail's saturation voltage plus
       an I R margin.
     - ``vcm_sigma`` 3.73 mV; ``make headroom`` (development run): every tail 84 mV or more, above the
       61.2 mV of 50 mV plus three sigma, and the CMFB tails, on lvt sense and reference legs, 154 mV or
       more.
   * - 55
     - A cut Y loop held an open-loop right-half-plane pole.
     - major
     - Headroom restored (53, 54) removed it at ss_cold_rclow. The Y1 loop keeps one at ff_hot, where the
       forward and feedback tails' output conductance closes positive feedback through X1; four attempts
       are in the failure notes, and the loop bench now sweeps from 1 Hz to count such a pole.
     - ``cm_loops_open_loop_stable`` 1 at ff_hot (Y1), 0 elsewhere, in ``signoff/pending``; the closed
       Y1 loop keeps 83.4 deg.

Review of the operating range after the fourth release
------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and figure
   * - 56
     - Slow transistors, high passives, 1.98 V, 0 C: wake 5.64%, the master loop's replica node reaching
       VCM about 100 ns late.
     - blocker
     - Its compensation capacitor returned to VCM.
     - ``wake_range`` 0.65% worst (CI run).
   * - 57
     - The datasheet claimed every characteristic at independent transistor and passive corners; fs and
       hot fast high-passive corners miss three.
     - minor
     - Operating conditions name those cases.
     - ``make crossings``.
