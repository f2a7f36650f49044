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

Block benches
-------------

``espgmc/blocks.py`` holds three benches. Each loads its circuit once through the sign-off header and
netlist, with the schematic levels that the netlist lacks, and runs at 27 C and at the corner temperature.
Every analysis checks the temperature that ngspice reports, and every operating point checks that VBN is
running.

+------------------+------------------------------------------------------------------------------+
| Bench            | Circuit and measurement                                                      |
+==================+==============================================================================+
| transconductor   | ``espgmc_bias`` with the line loads of the filter, two unit cells, one with  |
|                  | its input at 1.0 V through 200 ohm (the first section's input cell) and one  |
|                  | at VCM, and both damping cells at VCM. Outputs are held at VCM through 0 V   |
|                  | sources. An AC sweep from 1 to 200 MHz gives Gm0 at 1 MHz, and tau and k by  |
|                  | least squares over 20 to 100 MHz. Gm R uses a copy of the degeneration       |
|                  | resistor (sixteen units) at 50 uA in the same run                            |
+------------------+------------------------------------------------------------------------------+
| node             | the whole filter at its operating point. Each section carries a differential |
|                  | test current source and a shorting capacitor on each of its node pairs. With |
|                  | the other node of the section shorted by 1 uF, no transconductance feeds     |
|                  | back, and Y = I / V at 50 MHz gives C = Im(Y)/w and G = Re(Y). X1 and X2 are |
|                  | measured in one sweep and Y1 and Y2 in another, at code 0 and with each bit  |
|                  | alone                                                                        |
+------------------+------------------------------------------------------------------------------+
| buffer           | ``espgmc_buffer`` with the bias, driven at VCM, 150 fF per side, swept from  |
|                  | 1 MHz to 1 GHz. A0 at 1 MHz, wb from the phase over 20 to 200 MHz            |
+------------------+------------------------------------------------------------------------------+

The bench elements of the node bench are added to the section's own subcircuit text, so the drawn first
section keeps its extracted wiring, and each node sees every real load: the next section's input cell on
Y1, the buffer on Y2, the trim bank, the gate-oxide capacitor and the CMFB sense devices. The first
operating point of the node bench is solved once from scratch and then given back to ngspice as nodesets,
because an operating point of the whole filter otherwise steps gmin from zero and takes about 7 s. The
nodesets only seed Newton's method, so every later operating point is still solved to convergence.

The damping cell sits on its own X node, so the node bench counts it in G and its excess phase in C (a
delay tau on Gq appears as a capacitance of -Gq tau). That lumping is exact to first order in w tau. The
damping cells are measured in the transconductor bench as well, for the record, but the model does not
use those figures.

What the model leaves out
-------------------------

- The 200 ohm source with the input cell's gate capacitance, whose pole lies in the GHz range.
- Any frequency dependence of a node admittance other than G + jwC around 50 MHz.
- Feedback from X2 to Y1 through the input cell of the second section, which only the gate-drain
  capacitance behind the cascodes could carry.
- Noise and offset. These parts are not built yet.

``model`` bench
---------------

``python3 -m espgmc.blocks model`` is a command bench of ``signoff/espgmc.toml``. At one corner it runs
the three block benches, builds the model at both temperatures, writes its parameters to ``model.json`` in
the run folder, runs the transistor trim search at 27 C, and measures the transistor filter's -3 dB
frequency at the chosen code and the corner temperature. The model is evaluated at the same code and
temperature.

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

The bench also prints the block figures at the corner temperature (``gm_us``, ``gm_r``,
``gm_delay_ps``, the damping ratios, the buffer pole, the code-0 capacitance per side of each node and
each section's omega0 and first-order Q at the trimmed code). Any failed analysis, missing vector, bias
that did not start or temperature that did not take effect stops the bench with a non-zero exit.

Results
-------

First runs of ``signoff sim signoff/espgmc.toml model --corner CORNER``, with the first section extracted
(capacitance only) and the rest from the schematic. The transistor figures are from the same runs.

+---------+------+--------------+-------------------+--------------+-----------------+------------------+
| Corner  | Code | Model fc     | Transistor fc     | Error        | Code difference | Model step,      |
|         |      | (MHz)        | (MHz)             | (%)          |                 | code 0, code 31  |
+=========+======+==============+===================+==============+=================+==================+
| tt      | 12   | 49.95        | 50.015            | 0.13         | 0               | 1.75%, 58.88,    |
|         |      |              |                   |              |                 | 40.14            |
+---------+------+--------------+-------------------+--------------+-----------------+------------------+
| ss_cold | 0    | 51.684       | 51.161            | 1.02         | 1               | 1.90%, 50.46,    |
|         |      |              |                   |              |                 | 32.60            |
+---------+------+--------------+-------------------+--------------+-----------------+------------------+
| ff_hot  | 31   | 49.496       | 47.986            | 3.15         | 0               | 1.62%, 69.80,    |
|         |      |              |                   |              |                 | 50.05            |
+---------+------+--------------+-------------------+--------------+-----------------+------------------+

At 27 C the model agrees with the transistors within 0.25% at every corner. The error grows with the
distance from 27 C because the transconductor bench holds its cells at VCM, while the common-mode loops
leave the integrating nodes 50 to 65 mV below VCM at ss_cold and 75 to 85 mV above it at ff_hot. At
ss_cold the bench's pair then sits nearer triode, and its excess delay reads 117 ps where a cell at the
filter's node level gives 57 ps. At ff_hot the bench's Gm is too high, and the first section's DC gain
reads 0.978 in the model against 1.008 in the filter. The transconductor bench must bias its cells at the
common mode that a node of the filter settles to before ``model_agreement`` can be met at ff_hot.
