espgmc model
============

The model in ``espgmc/model.py`` is the small-signal response of the two sections and the buffer, with
every parameter taken from a block bench run at the same corner. It is built at 27 C, where the trim is
chosen, and at the corner temperature, where the trimmed corner frequency is judged. Temperature enters
only through parameters measured at that temperature.

Equations
---------

All quantities are differential. A transconductance is the current into one output per volt of
differential input, and a node admittance is the differential test current per volt of differential node
voltage, which is half the admittance of one side. Each section obeys

    Yx Vx = Gm1 Vin - Gm3 Vy,    Yy Vy = Gm2 Vx,

so H = Gm1 Gm2 / (Yx Yy + Gm2 Gm3), omega0 = Gm / sqrt(Cx Cy) and, to first order,
Q = omega0 / (Gx/Cx + Gy/Cy). The filter is the first section, the second section and the buffer in
cascade. The corner frequency is the -3 dB point against the gain at 1 MHz, on a sweep of 100 points per
decade from 100 kHz to 1 GHz, as in the transistor benches.

A current Ix into X and Iy into Y give the section output

    Vy = (Gm2 Ix + Yx Iy) / (Yx Yy + Gm2 Gm3),

which the later sections and the buffer carry to the output. Noise and offset both enter the model this
way. The input, feedback and damping cells of a section feed X and the forward cell feeds Y.

+--------------------+----------------------------------------------------------------------------+
| Part               | Form                                                                       |
+====================+============================================================================+
| transconductance   | Gm(jw) = Gm0 (1 + k w^2) exp(-j w tau), with tau the excess delay and k    |
|                    | the small rise of the magnitude that the source capacitance of the pair    |
|                    | gives                                                                      |
+--------------------+----------------------------------------------------------------------------+
| node               | Y(jw, code) = G(code) + j w C(code), C(code) = C0 + sum of bit_k C_k,      |
|                    | G(code) likewise                                                           |
+--------------------+----------------------------------------------------------------------------+
| buffer             | A(jw) = A0 / (1 + j w / wb)                                                |
+--------------------+----------------------------------------------------------------------------+
| cell noise         | S(f) = S0 (1 + fn / f), the power density of the differential output       |
|                    | current with the outputs held, S0 white and fn the flicker corner          |
+--------------------+----------------------------------------------------------------------------+
| buffer noise       | the same form in V^2/Hz at the differential output                         |
+--------------------+----------------------------------------------------------------------------+
| cell offset        | an input offset Vos drives Gm0 Vos into the cell's output node             |
+--------------------+----------------------------------------------------------------------------+

The noise sources of different cells are independent, so their output powers add. The output noise is
integrated from 1 to 100 MHz at the given code, as the transistor noise bench does. ``offset_gains`` gives
the DC gain from each cell's input offset to the differential output (about 0.97 for the input and
feedback cells, 1/Q for the forward and damping cells of a section, and A0 for the buffer), and
``output_offset_sigma`` combines them with a sigma for each cell type (``gm``, ``gmq1``, ``gmq2``,
``buffer``). Trim moves only capacitance, so the offset gains do not depend on the code.

The damping cell sits on its own X node, so the node bench counts it in G and its excess phase in C (a
delay tau on Gq appears as a capacitance of -Gq tau). That lumping is exact to first order in w tau. The
response therefore never uses the damping cell's own parameters, which the model holds only for its noise
and offset.

Block benches
-------------

``espgmc/blocks.py`` holds three benches. Each loads its circuit once through the sign-off header and
netlist, with the schematic levels that the netlist lacks, and runs at 27 C and at the corner temperature.
Every analysis checks the temperature that ngspice reports, and every operating point checks that VBN is
running. The node bench runs first, because its operating point gives the levels at which the other two
hold their cells.

+------------------+------------------------------------------------------------------------------+
| Bench            | Circuit and measurement                                                      |
+==================+==============================================================================+
| node             | the whole filter at its operating point. Each section carries a differential |
|                  | test current source and a shorting capacitor on each of its node pairs. With |
|                  | the other node of the section shorted by 1 uF, no transconductance feeds     |
|                  | back, and Y = I / V at 50 MHz gives C = Im(Y)/w and G = Re(Y). X1 and X2 are |
|                  | measured in one sweep and Y1 and Y2 in another, at code 0 and with each bit  |
|                  | alone. The code-0 operating point gives the common-mode level of X1, Y1, X2  |
|                  | and Y2 and the level of each node's CMC line                                 |
+------------------+------------------------------------------------------------------------------+
| transconductor   | ``espgmc_bias`` with the line loads of the filter and the eight cells of the |
|                  | two sections, each held at its own levels in the filter by a source per      |
|                  | level: inputs at the level of the node they read (the first section's input  |
|                  | cell at 1.0 V through 200 ohm), outputs through 0 V sources at the level of  |
|                  | the node they drive, and CMC at that node's CMC level. An AC sweep from 1 to |
|                  | 200 MHz gives Gm0 at 1 MHz, and tau and k by least squares over 20 to        |
|                  | 100 MHz. ``.noise`` from 1 to 100 MHz on half the difference of the two held |
|                  | output currents gives S0 and fn. Gm R uses a copy of the degeneration        |
|                  | resistor (sixteen units) at 50 uA in the same run                            |
+------------------+------------------------------------------------------------------------------+
| buffer           | ``espgmc_buffer`` with the bias, driven at the level of Y2, 150 fF per side, |
|                  | swept from 1 MHz to 1 GHz. A0 at 1 MHz, wb from the phase over 20 to         |
|                  | 200 MHz, and the output noise from 1 to 100 MHz                              |
+------------------+------------------------------------------------------------------------------+

The bench elements of the node bench are added to the section's own subcircuit text, so the drawn first
section keeps its extracted wiring, and each node sees every real load: the next section's input cell on
Y1, the buffer on Y2, the trim bank, the gate-oxide capacitor and the CMFB sense devices. The first
operating point of the node bench is solved once from scratch and then given back to ngspice as nodesets,
because an operating point of the whole filter otherwise steps gmin from zero and takes about 7 s. The
nodesets only seed Newton's method, so every later operating point is still solved to convergence.

A cell must be held at its own levels because the common-mode loops do not leave the nodes at VCM. Held
at VCM, the cells gave the excess delay and Gm of the wrong bias point, and the model missed the
transistors by 3.15% at ff_hot. The levels at each corner are in the table below (27 C at tt, the corner
temperature otherwise).

+---------+-------+-------+-------+-------+-------+-------+-------+-------+-------+
| Corner  | VCM   | X1    | Y1    | X2    | Y2    | CMCX1 | CMCY1 | CMCX2 | CMCY2 |
|         | (V)   | (V)   | (V)   | (V)   | (V)   | (V)   | (V)   | (V)   | (V)   |
+=========+=======+=======+=======+=======+=======+=======+=======+=======+=======+
| tt      | 0.983 | 0.998 | 1.008 | 0.995 | 0.999 | 0.813 | 0.825 | 0.810 | 0.815 |
+---------+-------+-------+-------+-------+-------+-------+-------+-------+-------+
| ss_cold | 1.001 | 0.940 | 0.953 | 0.936 | 0.941 | 0.568 | 0.586 | 0.564 | 0.570 |
+---------+-------+-------+-------+-------+-------+-------+-------+-------+-------+
| ff_hot  | 0.960 | 1.042 | 1.048 | 1.040 | 1.045 | 1.028 | 1.034 | 1.026 | 1.031 |
+---------+-------+-------+-------+-------+-------+-------+-------+-------+-------+

Every kit resistor of the transconductor and buffer benches is counted once in ``.noise`` by the same
check that the transistor noise bench makes (``espgmc.resnoise``). The combined models that sign-off loads
give ``res_high_po`` its thermal noise, and at every corner the check finds 79 kit resistors in the
transconductor bench and injects none. The first section's input cell carries the thermal noise of the
two 200 ohm source resistors as well. The bias lines are shared by every cell, but their noise reaches a
cell's outputs only in common mode, so the differential noise of the cells is independent.

Cell offset bench
-----------------

``benches/celloffset.sp`` is a deck of ``signoff/espgmc.toml`` without a row, so CI does not run it.
It holds a unit cell, both damping cells and the buffer with the real bias block, inputs at VCM through
200 ohm per side, and the transconductor outputs at VCM through 0 V sources with CMC on VBP. A transient
averages the differential output with zero input and again with a 5 mV differential step, and prints each
cell's input-referred offset as ``gm_offset_mv``, ``gmq1_offset_mv``, ``gmq2_offset_mv`` and
``buffer_offset_mv``. ``signoff sim signoff/espgmc.toml celloffset --corner tt --samples 30`` prints their
sigmas.

What the model leaves out
-------------------------

- The 200 ohm source with the input cell's gate capacitance, whose pole lies in the GHz range.
- Any frequency dependence of a node admittance other than G + jwC around 50 MHz.
- Feedback from X2 to Y1 through the input cell of the second section, which only the gate-drain
  capacitance behind the cascodes could carry.
- Noise of the CMFB amplifiers, the bias block, the trim switches and the gate-oxide capacitors. The
  first two reach the output only in common mode.
- Offset of the CMFB amplifiers and the bias block, which move only the common mode, and the mismatch of
  the reference, which moves every Gm together.

``model`` bench
---------------

``python3 -m espgmc.blocks model`` is a command bench of ``signoff/espgmc.toml``. At one corner it runs
the three block benches, builds the model at both temperatures, writes its parameters to ``model.json`` in
the run folder, runs the transistor trim search at 27 C, and measures the transistor filter's -3 dB
frequency at the chosen code and the corner temperature. The model is evaluated at the same code and
temperature.

When ``ESPGMC_MODEL_TEMPS`` holds a comma-separated list of temperatures (for example ``0,27,85``), the
block benches also run at each of them and ``model.json`` holds a model for each. The comparison with the
transistors stays at 27 C and the corner temperature. A list that does not parse stops the bench.

+-------------------------+---------------------------------------------------------------------+
| Figure                  | Meaning                                                             |
+=========================+=====================================================================+
| ``fc_error_pct``        | 100 abs(model fc / transistor fc - 1), held to 2% by the            |
|                         | specification                                                       |
+-------------------------+---------------------------------------------------------------------+
| ``code_difference``     | code that the model picks at 27 C minus the transistor code         |
+-------------------------+---------------------------------------------------------------------+
| ``trim_code``,          | the transistor code and the two temperatures                        |
| ``trim_temp_c``,        |                                                                     |
| ``measure_temp_c``      |                                                                     |
+-------------------------+---------------------------------------------------------------------+
| ``model_fc_mhz``,       | the two corner frequencies compared                                 |
| ``transistor_fc_mhz``   |                                                                     |
+-------------------------+---------------------------------------------------------------------+
| ``step_max_pct``,       | the model's largest step and reach over the 32 codes at 27 C        |
| ``fc_code0_mhz``,       |                                                                     |
| ``fc_code31_mhz``       |                                                                     |
+-------------------------+---------------------------------------------------------------------+
| ``noise_uv``            | the model's output noise from 1 to 100 MHz at the transistor code   |
|                         | and the corner temperature                                          |
+-------------------------+---------------------------------------------------------------------+

The bench also prints the block figures at the corner temperature (``gm_us``, ``gm_r`` and
``gm_delay_ps`` of the first forward cell, the damping ratios, the buffer pole, Gm, delay and white noise
current of each cell, the buffer's white noise, VCM and the levels, the code-0 capacitance per side of
each node and each section's omega0 and first-order Q at the trimmed code). Any failed analysis, missing vector, bias
that did not start or temperature that did not take effect stops the bench with a non-zero exit.

Results
-------

Runs of ``signoff sim signoff/espgmc.toml model --corner CORNER``, with the first section extracted
(capacitance only) and the rest from the schematic, every cell held at its own levels. The transistor
figures are from the same runs.

+---------+------+--------------+-------------------+--------------+-----------------+------------------+
| Corner  | Code | Model fc     | Transistor fc     | Error        | Code difference | Model step,      |
|         |      | (MHz)        | (MHz)             | (%)          |                 | code 0, code 31  |
+=========+======+==============+===================+==============+=================+==================+
| tt      | 12   | 50.111       | 50.015            | 0.19         | 0               | 1.76%, 59.12,    |
|         |      |              |                   |              |                 | 40.21            |
+---------+------+--------------+-------------------+--------------+-----------------+------------------+
| ss_cold | 0    | 51.138       | 51.161            | 0.05         | 0               | 1.85%, 50.38,    |
|         |      |              |                   |              |                 | 32.83            |
+---------+------+--------------+-------------------+--------------+-----------------+------------------+
| ff_hot  | 31   | 48.169       | 47.986            | 0.38         | 0               | 1.66%, 70.38,    |
|         |      |              |                   |              |                 | 50.11            |
+---------+------+--------------+-------------------+--------------+-----------------+------------------+

With the cells held at VCM the same benches read 1.02% at ss_cold and 3.15% at ff_hot. The bias point
moves the excess delay most. At ss_cold the first forward cell reads 56.5 ps at its own levels, where the
pair is further from triode than at VCM, and the input cell, whose input sits at 1.0 V, reads 117 ps. At
ff_hot the forward cell reads 448 uS and 118 ps. The model bench takes 62 s for its block benches at tt
(one temperature) and 87 s at ss_cold and ff_hot (two), and about 4.5 minutes more for the transistor
trim search and response. With ``ESPGMC_MODEL_TEMPS=0,27,85`` at tt the block benches take 95 s, and the
model's corner frequency at code 12 reads 50.82, 50.11 and 48.00 MHz at 0, 27 and 85 C.

Noise
~~~~~

The model's ``noise_uv`` from the same runs, against ``signoff sim signoff/espgmc.toml noise --corner
CORNER`` on the transistors, both at the transistor code and the corner temperature.

+---------+------+------------------+-----------------------+------------+
| Corner  | Code | Model (uV)       | Transistor (uV)       | Difference |
+=========+======+==================+=======================+============+
| tt      | 12   | 298.5            | 297.3                 | +0.4%      |
+---------+------+------------------+-----------------------+------------+
| ss_cold | 0    | 302.0            | 300.0                 | +0.7%      |
+---------+------+------------------+-----------------------+------------+
| ff_hot  | 31   | 297.1            | 296.4                 | +0.2%      |
+---------+------+------------------+-----------------------+------------+

The white noise current of a unit cell reads 5.2 pA/sqrt(Hz) at tt and its flicker corner about
0.55 MHz, so the 1 to 100 MHz band is nearly white. At tt the largest shares are the second section's
forward cell (165 uV) and damping cell (114 uV), and the buffer gives 46 uV. The model leaves out the
CMFB, bias, trim switches and gate-oxide capacitors, and still reads slightly above the transistors,
so those parts add little.

Offset
~~~~~~

``signoff sim signoff/espgmc.toml celloffset --corner tt --samples 30`` gives input-referred sigmas of
0.835 mV (``gm``), 1.03 mV (``gmq1``), 0.583 mV (``gmq2``) and 1.66 mV (``buffer``). With 100 samples
they read 0.933, 1.03, 0.612 and 1.66 mV. The offset gains of the tt model at 27 C give an output sigma
of 3.13 mV from the 30-sample sigmas and 3.36 mV from the 100-sample ones, the same at code 0 and code 31
within 0.01 mV. The unit cells give 2.59 mV of it, the buffer 1.63 mV, and the damping cells 0.82 and
1.10 mV (100-sample sigmas).

The offset bench on the whole filter read 2.56 mV from 30 samples in the whole sign-off run. The model
is 22 to 31% higher. A 30-sample sigma carries about 13% standard error, and the model's figure carries
that of four such estimates, so much of the difference can be sampling, but a true sigma of 3.36 mV would
give a 30-sample figure as low as 2.56 mV only about once in 30 draws. The cell offset bench holds CMC on
VBP (0.685 V at tt), where the filter's CMFB sets it to 0.81 to 0.83 V. A trial copy of the deck with CMC
at 0.82 V read 0.826, 1.04 and 0.578 mV on the same 30 samples, so the CMC level is not the cause. The
difference is not resolved. A longer offset run of the whole filter would separate sampling from a
systematic error.

Code sweep and trim yield
-------------------------

``make model-runs`` runs the model bench with ``ESPGMC_MODEL_TEMPS=0,27,85`` at tt, ss_cold, ff_hot and
the two transistor-against-passive crossings (slow devices with low passives, fast devices with high
passives, both at 27 C and 1.8 V), and the ``gm`` and ``celloffset`` benches over 30 mismatch samples at
tt. On the circuits of this tree it took 3 min 8 s on eight jobs. At the crossings the model
agrees with the transistors within 0.33% (code 28) and 0.05% (code 2).

``make code-sweep`` (``espgmc/sweep.py``) writes the model's corner at every code, corner and temperature
into ``doc/code_sweep.csv``. The largest step is 1.95% (fast devices with high passives, 27 C) and every
step is below 2%. At 27 C code 0 reaches 50 MHz at every corner (51.00 MHz at ss_cold) and so does
code 31 (49.18 MHz at ff_hot).

``make trim-yield`` (``espgmc/yieldmc.py``) draws 10,000 dies for each corner and for the process square.
A die takes the reference's global error (sigma/mean of Gm R over the gm samples, 0.25%) on every
transconductor, its own Gm error on each cell (0.27%, the sigma of the unit cell's Gm, which holds the
reference's share as well) and its own offset on each cell (the celloffset sigmas). The process population
draws the transistor and passive corners as independent normal variables with the outer corners at three
sigma, and blends every parameter between the four outer corner runs as centre + a t + b r + c t r, with
tt at the centre. The trim code of a die is the model's code nearest 50 MHz at 27 C, found by bisection.
Capacitor mismatch is not drawn, and the supply of each corner run goes with it.

+-------------+-------------------+--------------------------+-----------------+
| Population  | Code within reach | Corner within 10%,       | Offset within   |
|             |                   | 0 to 85 C                | 15 mV           |
+=============+===================+==========================+=================+
| tt          | 100%              | 100%                     | 99.98%          |
+-------------+-------------------+--------------------------+-----------------+
| ss_cold     | 100%              | 100%                     | 100%            |
+-------------+-------------------+--------------------------+-----------------+
| ff_hot      | 100%              | 100%                     | 100%            |
+-------------+-------------------+--------------------------+-----------------+
| ss_rc_low   | 100%              | 100%                     | 99.99%          |
+-------------+-------------------+--------------------------+-----------------+
| ff_rc_high  | 100%              | 100%                     | 99.98%          |
+-------------+-------------------+--------------------------+-----------------+
| process     | 99.92%            | 100%                     | 99.99%          |
+-------------+-------------------+--------------------------+-----------------+

Every die of the five corner populations has a code within reach, and 99.92% of the process population.
The worst corner error
from 0 to 85 C is 4.1% (ss_cold) and the largest output offset 17.3 mV (tt).