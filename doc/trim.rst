Production trim
===============

The corner frequency follows one RC product, which the 5-bit code on TRIM0 to TRIM4 corrects once in
production at 27 C. A higher code adds capacitance to every integrating node and lowers the corner. The
tester applies two tones, 10 MHz and 50 MHz, and compares the gain ratio ``|H(50 MHz)| / |H(10 MHz)|`` with
-3.01 dB, the ratio of a fourth-order Butterworth response at its own corner (the 10 MHz gain of a 50 MHz
Butterworth lies within 0.0001 dB of its DC gain).

Procedure
---------

The code is found by a five-step successive approximation, most significant bit first:

1. Start from code 0.
2. Set the next bit, apply the code and measure the gain at both tones.
3. Keep the bit if the ratio is at or above -3.01 dB, because the corner then still lies at or above
   50 MHz. Otherwise clear it.
4. Repeat from step 2 for the remaining bits, down to bit 0.

The procedure lands on the last code whose corner is at or above 50 MHz, or on code 0 when even code 0 lies
below. The code nearest 50 MHz is either that code or the next one, so the procedure is within one code of
it whenever the corner falls with code. It is ``successive_approximation`` in ``espgmc/trim.py``, which takes
any function that returns the two gains at a code, so the same code drives a synthetic response in the tests
and the transistor filter in the ``trim`` bench.

Measurement in simulation
-------------------------

In the ``trim`` bench the gains come from an AC analysis at exactly the two tones (``ac lin 3 10e6 50e6``,
ends only, because ngspice 45 returns a single point for ``ac lin 2``), at 27 C, on the whole filter at the
corner's process and supply with the first section extracted. The tester measures the same thing with
small tones. The filter is linear at that level, so the AC gain is the tone gain, and the ratio of two gains
of the same path cancels both the source amplitude and the DC gain of the filter. The procedure's steps are
saved in ``procedure.txt`` of the run folder (code tried, ratio in dB, kept or not) and the bench prints
``procedure_code`` and ``procedure_error_codes``, the distance from the code that the 32-code AC sweep picks.

The AC gain was checked once against a two-tone transient (``make twotone``, which runs
``signoff sim twotone/espgmc_twotone.toml twotone --corner tt``, outside CI). Both tones are applied at
10 mV per side, and after 200 ns of settling a coherent window of 500 ns (5 periods of 10 MHz, 25 of
50 MHz) gives each tone's gain as the FFT bin of the output over the bin of the source. Note that the fifth
harmonic of the low tone falls on the high tone, which at this level is far below the 0.01 dB that matters.

+------------------------------------------+------------+
| tt, 27 C, code 12 (schematic, first      | Ratio (dB) |
| section extracted)                       |            |
+==========================================+============+
| AC at the two tones                      | -3.0089    |
+------------------------------------------+------------+
| Two-tone transient, FFT                  | -3.0143    |
+------------------------------------------+------------+
| Difference                               | 0.0054     |
+------------------------------------------+------------+

The figures are from the last ``make twotone`` run, with the seeded operating points described below; the
first run read -3.0092 and -3.0143 dB. Code 12 at tt sits 0.001 dB above the threshold, so a difference of this size between tester and AC would
move the procedure to code 11, still one code from the sweep.

Results
-------

Runs of ``signoff sim signoff/espgmc.toml trim --corner CORNER``, schematic with the first section
extracted. The locked row ``trim_procedure`` holds the error to at most one code at ss_cold and ff_hot.

+---------+--------------------+------------------+------------------+-------------------+
| Corner  | Sweep code (fc)    | Procedure code   | Error (codes)    | Steps (code, dB)  |
+=========+====================+==================+==================+===================+
| tt      | 12 (50.02 MHz)     | 12               | 0                | 16 -4.01 no, 8    |
|         |                    |                  |                  | -2.22 kept, 12    |
|         |                    |                  |                  | -3.009 kept, 14   |
|         |                    |                  |                  | -3.43 no, 13      |
|         |                    |                  |                  | -3.24 no          |
+---------+--------------------+------------------+------------------+-------------------+
| ss_cold | 0 (50.39 MHz)      | 0                | 0                | 16, 8, 4, 2, 1    |
|         |                    |                  |                  | all below, code 1 |
|         |                    |                  |                  | at -3.17          |
+---------+--------------------+------------------+------------------+-------------------+
| ff_hot  | 31 (49.92 MHz)     | 30               | 1                | 16, 24, 28, 30    |
|         |                    |                  |                  | kept, 31 at -3.04 |
|         |                    |                  |                  | not kept          |
+---------+--------------------+------------------+------------------+-------------------+

At ff_hot code 31 lies 0.08 MHz below 50 MHz and is nearer than code 30, which the procedure keeps because
its corner lies above. The error of one code is the procedure's own quantisation and not a measurement
error.

Trim search of the trimmed benches
----------------------------------

The ``response``, ``noise``, ``distortion`` and ``section`` benches need only the code nearest 50 MHz at
27 C, and each AC costs an operating point of about 7 to 10 s, whatever the number of frequency points. Their
search (``trim_search``) visits code 0 and code 31 first, then interpolates 1/fc, which is close to linear in
code, and narrows the bracket around 50 MHz until two adjacent codes remain, with a bisection step after any
interpolation that did not halve the bracket. The nearer of the two is taken. Where the visited corners do
not fall with code, every code is visited and the nearest of all is taken, so the answer is always that of a
full sweep when the corner falls with code. Its AC runs from 1 to 100 MHz on the sweep's own grid, so every
corner reads exactly as in the sweep. The visited codes and corners are saved in ``search.txt``. The
``trim`` bench keeps the sweep of all 32 codes.

The search was compared with the sweep of the ``trim`` bench by
``signoff sim signoff/espgmc.toml response --corner CORNER -j 1`` (schematic, first section extracted). The
code and every visited corner are those of the sweep at the same corner and supply.

+---------+-------------+-------------+------------------------------------------+
| Corner  | Sweep code  | Search code | Codes visited (fc in MHz)                |
+=========+=============+=============+==========================================+
| tt      | 12          | 12          | 0 (59.12), 12 (50.02), 13 (49.33),       |
|         |             |             | 21 (44.65), 31 (40.05)                   |
+---------+-------------+-------------+------------------------------------------+
| ss_cold | 0           | 0           | 0 (50.39), 1 (49.48), 31 (32.73)         |
+---------+-------------+-------------+------------------------------------------+
| ff_hot  | 31          | 31          | 0 (70.39), 30 (50.41), 31 (49.92)        |
+---------+-------------+-------------+------------------------------------------+

The ``response`` run at tt took 23 min 28 s with the sweep of all 32 codes and 5 min 17 s with the search,
for its five runs (27, 0 and 85 C, and 0 and 85 C at 1.62 V) one after another, with every figure unchanged.
The ``trim`` run at tt took 5 min 27 s before and 5 min 22 s after the procedure was added.

Since then every trimmed bench gives its first operating point back to ngspice as nodesets, which takes
each later operating point from 7 to 10 s to a fraction of a second. The ``trim`` bench at tt, with its
sweep of 32 codes and the procedure, took 1 min 7 s (``signoff sim signoff/espgmc.toml trim --corner tt
-j 1``, schematic, first section extracted), with the same codes and procedure as before.

