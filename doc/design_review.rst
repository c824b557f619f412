Design review of log_lowpass
============================

This table carries the findings R1 to R11 of the design review of the
project plan into the first cut of ``log_lowpass``, with the run that
covers each one and what it gave. R12 was found while sizing the first cut.
Figures of the schematic come from ``benches/review/run.py BENCH CORNER
TEMP VDD``, which runs a review bench with plain ngspice. Figures of the
extracted netlist come from ``signoff run signoff/log_lowpass.toml``
(report in ``build/signoff/log_lowpass/report.json``) or from ``signoff
sim`` as named.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - finding and failing case
     - severity
     - fix or reason for none
     - test or run
   * - R1
     - Node S has no headroom when M5 and M6 are equal. M7 cannot sink,
       D5 rails and M5 starves at the THD trough.
     - high
     - R = 10 with I_5 = I0/4 and W5 = 2.5 W6. PK compensates the
       level-shifter loop.
     - ``benches/review/headroom.sp`` at ss -40 C 3.0 V and ff 125 C
       3.6 V, ``benches/review/loop_gain.sp --open-loop`` at all 30
       corners.
   * - R2
     - Plain pfet mirrors run 7 to 21 % high at 3.6 V and take the
       supply and gain rows out.
     - high
     - Every pfet source and mirror is a wide-swing cascode. Only PN,
       which starts the cascode bias, is plain.
     - ``benches/review/mirrors.sp`` at ff 125 C 3.6 V and tt -40 C
       3.6 V, held by ``tests/test_mirrors.py``. The tune and ac benches
       at ff 125 C 3.6 V in the sign-off run.
   * - R3
     - This topology's noise is several times the paper's excess of 2,
       so DR at 0.5 I0 may miss 46 dB at -40 C.
     - high
     - Not fixed in the first cut.
     - The dr bench of release step R1.3.
   * - R4
     - The supply row could leave out the input bias current.
     - medium
     - The tune bench prints both figures.
     - ``supply_ratio_max`` and ``supply_with_inputs_ratio_max`` in the
       sign-off run.
   * - R5
     - The passive-corner stretch rows were paired the wrong way.
     - medium
     - The locked rows are cap high at 125 C and cap low at -40 C. Both
       stay missed until a temperature-tracking core bias exists.
     - Rows ``fc_passives_high_hot`` and ``fc_passives_low_cold`` in the
       sign-off run.
   * - R6
     - The Monte Carlo row ran at 27 C only, and 20 um2 devices give a
       3 sigma gain spread above 1 dB.
     - medium
     - The locked row runs at -40, 27 and 125 C. Loop devices are not yet
       sized for mismatch, which is left to the optimiser.
     - ``signoff sim signoff/log_lowpass.toml ac --schematic --samples 40
       --at temp=-40``.
   * - R7
     - C sized with n at 0.5 uA puts f_c below the window.
     - medium
     - C was centred by simulation at 5 uA on the extracted netlist.
     - ac at tt 125 C 3.0 V and tt -40 C 3.6 V in the sign-off run.
   * - R8
     - The dr bench searched down from its largest amplitude, and the run
       budget was too small.
     - medium
     - Applies to the dr and trnoise benches.
     - Release step R1.3, and a timed whole run on two cores.
   * - R9
     - The halved MIM fault also breaks LVS.
     - low
     - Applies to the fault.
     - The fault entry of release step R1.5.
   * - R10
     - A scaled replica for the damping gives a DC gain of 1/s.
     - low
     - The damping is a constant sink MD of k I0.
     - ac gain at tt in the sign-off run.
   * - R11
     - I_B added to M1 gives HD2 near the THD limit.
     - high
     - I_B has its own compressor M8 and integrating device M9.
     - ``benches/review/linearity.sp`` at tt 27 C 3.3 V and ss -40 C
       3.0 V.
   * - R12
     - The level-shifter loop crosses unity at 1.0 to 2.1 MHz, close to
       f_c. The response is second order, and the large-signal THD rises
       where the loop slows at low instantaneous current.
     - medium
     - None in the first cut, because a faster loop widens the f_c spread
       over temperature beyond the window (see below). The optimiser of
       release step R1.4 carries the loop's unity-gain frequency.
     - ``benches/review/loop_gain.sp``, ``benches/review/linearity.sp``.

Results
-------

R1, headroom
~~~~~~~~~~~~

``headroom.sp`` prints the operating point at rest and at static inputs
that give i_out of 0.35 I0 and 1.65 I0. The review asks for I_5 within
1 % of its source P5 (I0/4) and V(D5) below 2.2 V. Both hold.

=========================  =========  ==========  ==========  ========
corner                     i_out/I0   V(S) mV     V(D5) V     I_5/I0
=========================  =========  ==========  ==========  ========
ss, -40 C, 3.0 V, rest     1.056      71.3        0.866       0.2505
ss, -40 C, 3.0 V, 0.35 I0  0.403      42.3        0.905       0.2505
ss, -40 C, 3.0 V, 1.65 I0  1.728      85.9        0.853       0.2505
ff, 125 C, 3.6 V, rest     1.019      116.8       0.538       0.2497
ff, 125 C, 3.6 V, 0.35 I0  0.375      66.4        0.605       0.2497
ff, 125 C, 3.6 V, 1.65 I0  1.681      141.7       0.515       0.2497
=========================  =========  ==========  ==========  ========

V(S) stays above U_T (20.1 mV at -40 C) at the low static point. I_5
changes by less than 0.002 % between the three points. At ss and -40 C
the output rests 5.6 % above I0, which is not a row but eats into the
class-A limit of the dr bench.

``loop_gain.sp`` opens the level-shifter loop at the gate of M7 with a
series AC source and prints the loop gain at the same three points. Over
the five transistor corners, -40, 27 and 125 C and 3.0 and 3.6 V, the
unity-gain frequency lies between 0.98 and 2.15 MHz and the smallest
phase margin is 60.4 degrees, at ss, -40 C, 3.6 V and 1.65 I0. The low
frequency loop gain is about 98 dB.

R2, pfet mirrors
~~~~~~~~~~~~~~~~

Each pfet output over its reference at rest.

=====================  ================  ================
output                 ff, 125 C, 3.6 V  tt, -40 C, 3.6 V
=====================  ================  ================
PB, output bias        1.0003            1.0001
P5, level shifter      0.9989            1.0005
PD, sink diode         0.9988            1.0004
PO over PM, mirror     1.0005            1.0005
PN, plain, cascode     1.043             1.065
=====================  ================  ================

R2, R4, R5, R7 and R10 in the sign-off run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Figures of the extracted netlist from ``signoff run
signoff/log_lowpass.toml`` on this sizing.

=====================================  ==========================  ============
figure                                 where                       value
=====================================  ==========================  ============
ac f_c (R2)                            ff, 125 C, 3.6 V            0.837 MHz
ac gain (R2)                           ff, 125 C, 3.6 V            0.049 dB
tune supply ratio (R2)                 ff, 125 C, 3.6 V            3.535
tune supply ratio (R2)                 tt, -40 C, 3.6 V            3.568
tune prop_err (R2)                     ff, 125 C, 3.6 V            11.2 %
tune prop_err (R2)                     tt, -40 C, 3.6 V            2.8 %
largest supply ratio (R4)              sf, -40 C, 3.6 V            3.572
largest supply ratio with inputs (R4)  sf, -40 C, 3.6 V            4.572
f_c, cap and resistors high (R5)       125 C, 3.0 V                0.750 MHz
f_c, cap and resistors low (R5)        -40 C, 3.0 V                1.667 MHz
ac f_c (R7)                            tt, 125 C, 3.0 V            0.846 MHz
ac f_c (R7)                            tt, -40 C, 3.6 V            1.523 MHz
ac gain (R10)                          tt, all six points          0.023 to 0.042 dB
=====================================  ==========================  ============

Both passive-corner rows are missed, as R5 expected. R7 is met with
46 kHz to spare at the low end.

R6, Monte Carlo at -40 C
~~~~~~~~~~~~~~~~~~~~~~~~

The schematic run with 40 samples at tt and -40 C gave a mean gain of
0.09 dB and a 3 sigma interval from -1.17 to +1.35 dB, so the row is
missed. The sign-off run on the extracted netlist gave -1.20 to +1.14 dB
at -40 C, -0.98 to +0.94 dB at 27 C and -0.76 to +0.78 dB at 125 C. The sigma of 0.42 dB is the root sum of squares of about a dozen
loop devices, each near 1.5 % of current-ratio sigma at its present area.

R11, linearity
~~~~~~~~~~~~~~

``linearity.sp`` sweeps i_out against a static differential input of
up to 0.9 I0 and fits a cubic, then runs transients at f_c/10 (115 kHz)
and reads THD from the last of eight periods with ngspice's ``fourier``.

=====================  =======  ===========  ===========  ==========
corner                 peak     static HD2   static HD3   THD
=====================  =======  ===========  ===========  ==========
tt, 27 C, 3.3 V        0.5 I0   0.49 %       0.03 %       0.90 %
tt, 27 C, 3.3 V        0.7 I0   0.68 %       0.06 %       1.59 %
tt, 27 C, 3.3 V        0.9 I0   0.88 %       0.11 %       10.3 %
ss, -40 C, 3.0 V       0.5 I0   0.48 %       0.05 %       0.81 %
ss, -40 C, 3.0 V       0.7 I0   0.67 %       0.10 %       1.34 %
ss, -40 C, 3.0 V       0.9 I0   0.86 %       0.16 %       4.14 %
=====================  =======  ===========  ===========  ==========

The transient THD is twice the static figure at 0.5 I0 and far above it
at 0.9 I0. At 0.5 I0 both corners are under the THD row's 1 % with
little margin, and at both the 1 % amplitude lies below the 0.6 I0 that
the DR row needs (R3).

R12, level-shifter bandwidth
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop bandwidth sets a second pole of the filter, as doc/log_lowpass.rst
explains. A trial on a copy of the netlist with PK cut from six fingers to
two (W = 20 um), run through ``benches/review/run.py --netlist``, raised
the loop's unity-gain frequency to 3.4 to 4.5 MHz with at least 62
degrees of phase margin at tt 27 C 3.3 V and ss -40 C 3.6 V, and lowered
the THD at 0.5 I0 and tt from 0.90 % to 0.72 %. But f_c from
``benches/ac.sp`` then spread from 0.724 MHz (ff, 125 C, 3.0 V) to
1.452 MHz (ss, -40 C, 3.6 V), a ratio of 2.00, against 0.857 to
1.625 MHz, a ratio of 1.90, with six fingers. The 0.8 to 1.6 MHz window
is a ratio of 2.0, so the first cut keeps six fingers.

R3, R8 and R9
~~~~~~~~~~~~~

R3 is covered by the dr bench and R8 by the dr and trnoise benches and
the timed whole run, all in release step R1.3. R9 is covered by the
halved MIM fault of release step R1.5.
