log_lowpass
===========

``log_lowpass`` is a differential-input, single-output first-order
log-domain low-pass filter built of subthreshold nfets on the SKY130 3.3 V
devices. It follows the topology of Figure 2 of *Analysis of the Low Power
Efficiency for Low Voltage Log-domain Filters* with the bipolar devices
replaced by weak-inversion MOS, as the project architecture describes. This
note gives the first-cut sizing and the hand calculation behind it. The
optimiser of release step R1.4 sizes the block again.

The netlist is rendered from ``cells/log_lowpass/log_lowpass.spice.j2`` and
``cells/log_lowpass/sizing.toml`` by ``lanexp netlist log_lowpass``.

Ports
-----

========  ==================  =============================================
port      kind                bias in the benches
========  ==================  =============================================
vdd       supply              3.0 to 3.6 V, and 2.0 V for the stretch rows
vss       ground, substrate   0 V
ibias     reference output    I0 from the pfet diode into an external sink
inp, inn  current inputs      0.5 I0 each, from a second supply at vdd
out       current output      sunk from a source held at vdd/2
========  ==================  =============================================

Devices
-------

Every nfet is 10 um wide per finger at L = 1 um, except the sink and bias
sink groups. Widths below are totals.

=======  =====================================  ======  =====  ========
device   role                                   W um    L um   fingers
=======  =====================================  ======  =====  ========
M1, M2   compressors for inp and inn            100     1      10
M8       compressor for the output bias I_B     200     1      20
M8D      diode on M8, gives the cascode bias    80      1      8
M3, M4   integrating devices on S               250     1      25
M9       integrating device for I_B             500     1      50
M5       level shifter                          500     1      50
M6       expander                               200     1      20
M3C      cascode of the M3 and M9 drains        30      1      3
M5C      cascode of M5                          20      1      2
M6C      output cascode                         80      1      8
M7       level-shifter feedback on S            100     1      10
MD, ND   damping sink on X and its diode        4       8      2
NB, NC   cascode-bias mirror                    2       8      2
PR, PRC  reference diode and its cascode        32, 64  8, 4   8
PB, PBC  source of I_B and its cascode          32, 64  8, 4   8
P5, P5C  source of M5 and its cascode           8, 16   8, 4   2
PD, PDC  source of the sink diode and cascode   8, 16   8, 4   2
PM, PMC  mirror diode of M3 and M9, cascode     32, 16  4, 2   2
PO, POC  mirror output into X, cascode          32, 16  4, 2   2
PN       start of the cascode bias              4       8      1
PC       pfet cascode-bias diode                1       8      1
PK       compensation capacitor on D5           60      8      6
C        MIM capacitor on X, 4 units            2256    um2
=======  =====================================  ======  =====  ========

Operating point
---------------

The scale factors follow from the widths and the pfet ratios.

* a = W3/W1 = W4/W2 = W9/W8 = 2.5.
* M5 is fed by P5 with I_5 = I0/4, so R = (W5/W6)(I0/I_5) = 2.5 x 4 = 10.
* k = a/R = 1/4. The sink MD carries I_MD = I0/4 = k I0 from PD and ND.
* I_B = I0 from PB through M8D and M8, so the output rests at I0.

The sky130 weak-inversion model gives a gate slope of 1/(n U_T) and a
source slope of 1/(1.5 U_T), not 1/U_T. The review run of
``benches/review/slopes.sp`` on the schematic at tt, 27 C and 3.3 V gave
I_D/g_m = 55.4 mV for M3 and M5 (n = 2.14) and 54.2 mV for M6 at 5 uA
(n = 2.10), and I_D/g_s = 38.9 mV = 1.50 U_T for M3 and M5. The loop algebra is unchanged, because the source
slope cancels between M5 and the integrating devices, but node S sits at

    V_S = 1.5 U_T ln(R i_out / I0)

which is 89 mV at rest and 49 mV at i_out = 0.35 I0 at 27 C. The review
run ``benches/review/headroom.sp`` at tt, 27 C and 3.3 V printed 89.2 mV
and 50.1 mV. At -40 C and 0.3 I0 the formula gives 33 mV, above U_T.

Supply current
--------------

=============================================  ==========
branch                                         current
=============================================  ==========
reference PR                                   I0
source PB of I_B                               I0
source P5 of M5                                I0/4
source PD of the sink diode                    I0/4
mirror PM and PO, 2 a (I_CM + I_B) / R         0.75 I0
cascode bias PN and PC                         I0/4
total from the VDD supply                      3.5 I0
with the input bias 2 I_CM                     4.5 I0
=============================================  ==========

The output current is drawn from the out source and is not counted. The
sign-off run below gives 3.46 to 3.57 I0, a little above the hand figure,
partly because the plain source PN runs 4 to 7 % high
(``benches/review/mirrors.sp``).

Cut-off frequency
-----------------

A small change of V_X moves V_S by g_m5/g_s5 times as much, because the
level-shifter loop holds the M5 current. The currents of M3 and M9 into X
and of M4 out of X then change by the net conductance

    G = k I0 / (n U_T)

with n that of M5, so G = 1.25 uA / 55.4 mV = 22.6 uS. An AC current
driven into X in the same run gave 22.4 uS at 1 kHz. The capacitance on X
is the MIM array (4 x 24 x 23.5 um2 at 2.0 fF/um2, 4.51 pF) with the gates
of M5 and M6 and the drains on X, 6.15 pF in all from the same run at
10 MHz. Alone, this would put the pole at G/(2 pi C) = 0.58 MHz.

The level-shifter loop, however, crosses unity at 1.0 to 2.1 MHz over the
corners (``benches/review/loop_gain.sp``), which is close to f_c. Above its
bandwidth the loop no longer holds the M5 current and the conductance G
fades, so the block is a second-order low-pass with Q of about 0.6 and a
zero at the loop's unity-gain frequency. A model with a one-pole loop,

    H(s) = (1 + s/w_u) / (1 + (s/w_p)(1 + s/w_u))

with w_p = G/C and w_u the loop's unity-gain frequency, puts -3 dB at
0.95 to 1.08 MHz for C of 6.15 and 5.6 pF and w_u/2 pi of 1.67 MHz,
against 1.20 MHz from ``lanexp characterise`` on the schematic. The
roll-off above f_c is steeper than first order. The MIM array was
therefore centred by simulation and not by the first-order formula. Both
poles scale with I0, so the tracking over I0 holds. Over temperature they
do not move together, and the slow loop narrows the spread of f_c. This is
finding R12 of doc/design_review.rst.

The target is the architecture's 1.061 to 1.243 MHz at tt, 27 C and 3.3 V
on the extracted netlist, which leaves room for the 1.708 ratio of U_T
from -40 to 125 C inside the 0.8 to 1.6 MHz window.

Gain
----

The DC gain is

    i_out / (i_inp - i_inn) = a (W6/W5)(I_5/I_MD) = 2.5 x 0.4 x 1 = 1

and depends on ratios of matched devices only. Its mismatch spread comes
from every device of the translinear loops. The Monte Carlo run of R6
gave a sigma of 0.42 dB (4.9 %) at -40 C, about what a dozen loop devices
of 1.5 % current-ratio sigma each give in root sum of squares. The Monte
Carlo row therefore needs larger loop devices, which is left to the
optimiser.

Level-shifter loop
------------------

The loop runs from D5 through M7 to S and back through M5. Its dominant
pole is at D5 and its second pole at S, where the sources of M3, M4, M5
and M9 (1500 um of width) load about 96 uS of source conductance.
PK, a pfet of 480 um2 with its gate on D5 and the rest on vdd, is the
compensation capacitor. With PK the phase margin is at least 60 degrees
at every corner (see R1 in doc/design_review.rst). Without it, the loop
gain of a copy of the schematic with PK removed, run through
``benches/review/run.py --netlist --open-loop`` at tt, 27 C, 3.3 V and
i_out = 0.35 I0, stayed above unity up to 1 GHz, so the loop is not shown
stable. PK also sets the
loop's bandwidth, and with it the second pole of the filter described
above.

Headroom at 3.0 V
-----------------

Every pfet source and mirror is a wide-swing cascode. The cascode gates
share node PC, a pfet diode of W/L = 1/8 fed with I0/8 from PN through the
NB-NC mirror. At ss, -40 C and 3.0 V the review run of
``benches/review/headroom.sp`` printed 0.26 V of V_SD across every pfet
source at rest, with the cascodes taking the rest. The nfet cascodes M3C,
M5C and M6C are biased from E_HIGH, the diode M8D stacked on M8, which
follows I0. They hold the drains of M3, M5 and M6 at 0.73 to 0.87 V in the
same run, close to the 0.76 to 0.78 V of M4, so that drain-induced barrier
lowering does not set the ratios of M5 to M6 or of M3 to M4.

Differences from the architecture
---------------------------------

================================  ============================================
difference                        reason
================================  ============================================
I_5 = I0/4 with W5 = 2.5 W6       R = 10 with a quarter of I0 less supply
nfet cascodes M3C, M5C, M6C       equal drain voltages on the loop devices
diode M8D on M8                   cascode bias that follows I0
wide-swing pfet cascodes, PN, PC  headroom at 3.0 V and ss, -40 C
PK on D5                          phase margin of the level-shifter loop
================================  ============================================

Layout
------

``lanexp layout log_lowpass`` writes ``layout/log_lowpass.tcl`` from the
sizing and the rendered netlist, and ``make gds`` runs Magic on it. The
nfets are one array of common-centroid groups, with a dummy finger at
each end of every row, inside a closed p-tap guard ring on vss. The pfets
are a second array in their own n-well, inside an n-tap ring on vdd. Each
matched group is placed on a grid in which every device's centroid is the
grid centre. PN, PC and PK are single groups of their own. The MIM
capacitor is four equal units with their top plates on X. The ports are
labelled on metal 3 at the block edge. The guard ring is checked by
``rules/guard_ring.py``.

Results
-------

Worst figures of ``signoff run signoff/log_lowpass.toml`` on the extracted
netlist over the five transistor corners, -40, 27 and 125 C, and 3.0 and
3.6 V. The run, held to two cores with taskset, took 963 s.

==================  ==========  ============================  ========
row                 worst       where                         status
==================  ==========  ============================  ========
fc_at_5u            0.832 MHz   sf, 125 C, 3.0 V              met
fc_at_5u, highest   1.549 MHz   over the same points          met
fc_tracking         13.8 %      sf, 125 C, 3.0 V              met
gain                0.352 dB    ss, 125 C, 3.6 V              met
gain_monte_carlo    -1.196 dB   tt, -40 C, mean - 3 sigma     missed
supply              3.572 I0    sf, -40 C, 3.6 V              met
==================  ==========  ============================  ========

At tt, 27 C and 3.3 V the extracted f_c is 1.165 MHz (``signoff sim
signoff/log_lowpass.toml ac --corner tt --at temp=27 --at vdd=3.3``),
inside the 1.061 to 1.243 MHz centring window. The layout is
28 973 um2. The rows still open, with their reasons, are in
signoff/pending.
