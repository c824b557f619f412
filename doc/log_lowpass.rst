log_lowpass
===========

``log_lowpass`` is a differential-input, single-output first-order
log-domain low-pass filter built of subthreshold nfets on the SKY130 3.3 V
devices. It follows the topology of Figure 2 of *Analysis of the Low Power
Efficiency for Low Voltage Log-domain Filters* with the bipolar devices
replaced by weak-inversion MOS, as the project architecture describes. This
note gives the sizing of release step R1.7, which matches the gain over
device mismatch, and the hand calculation behind it. Release step R1.1b
differed in the matched devices (section "Mismatch account"), and the
first cut of release step R1.1 in the devices that set the delay of the
feedback currents. Figures of those sizings are kept where they are
compared, and a table that was not measured again names its sizing.

The netlist is rendered from ``cells/log_lowpass/log_lowpass.spice.j2`` and
``cells/log_lowpass/sizing.toml`` by ``lanexp netlist log_lowpass``.

Ports
-----

========  ==================  =============================================
port      kind                bias in the benches
========  ==================  =============================================
vdd       supply              3.0 to 3.6 V, and 2.0 V for the stretch rows
vss       ground, substrate   0 V
ibias     bias input          I0 drawn by an external sink from the pfet diode
inp, inn  current inputs      0.5 I0 each, from a second supply at vdd
out       current output      sunk from a source held at vdd/2
========  ==================  =============================================

Devices
-------

Every nfet is 10 um wide per finger at L = 1 um, except the sink, bias
sink, cascode-bias and decoupling groups. Widths below are totals.

=======  =====================================  ========  ======  ========
device   role                                   W um      L um    fingers
=======  =====================================  ========  ======  ========
M1, M2   compressors for inp and inn            80        1       8
M8       compressor for the output bias I_B     80        1       8
M3, M4   integrating devices on S               200       1       20
M9       integrating device for I_B             200       1       20
M5       level shifter                          750       1       75
M6       expander                               120       1       12
M3C      cascode of the M3 and M9 drains        30        1       3
M5C      cascode of M5                          20        1       2
M6C      output cascode                         80        1       8
M7       level-shifter feedback on S            100       1       10
M8D      upper diode of the cascode bias        5         1       2
M8R      lower diode of the cascode bias        5         1       2
CE       gate capacitor on E_HIGH               40        10      4
MD, ND   damping sink on X and its diode        10        20      2
NB, NC   cascode-bias mirror                    2         8       2
PR, PRC  reference diode and its cascode        64, 64    16, 4   16, 8
PB, PBC  source of I_B and its cascode          64, 64    16, 4   16, 8
P5, P5C  source of M5 and its cascode           40, 32    16, 4   10, 4
PD, PDC  source of the sink diode and cascode   16, 16    16, 4   4, 2
PE, PEC  source of the cascode bias, cascode    4, 4      16, 4   1
PM, PMC  mirror diode of M3 and M9, cascode     400, 20   1, 1    40, 2
PO, POC  mirror output into X, cascode          400, 20   1, 1    40, 2
PN       start of the pfet cascode bias         4         16      1
PC       pfet cascode-bias diode                1         16      1
PK       compensation capacitor on D5           80        8       8
C        MIM capacitor on X, 4 units            1976      um2
=======  =====================================  ========  ======  ========

Every pfet source, PN included, is built of the unit 4/16, so that the
source ratios do not depend on the inversion level. Release step R1.1b
had M1 and M2 of 4 fingers, M3 and M4 of 10, M5 of 50, M6 of 10, MD and
ND at 4/8, the sources at the unit 4/8 (PR and PB 8, P5 4, PD 2), PN at
4/8, PC at 1/8, PM and PO at 8/1, PMC and POC at 8/1 and a MIM array of
4 x 20 x 21.4 um2.

The first cut had M1 and M2 of 10 fingers, M8 of 20, M3 and M4 of 25, M9
of 50, M6 of 20, P5 and P5C of 2, PM and PO at 32/4, PMC and POC at 16/2,
PK of 6 fingers and a MIM array of 2256 um2. Its cascode bias was M8D,
80/1, stacked on M8 and fed by I_B.

Operating point
---------------

The scale factors follow from the widths and the pfet ratios.

* a = W3/W1 = W4/W2 = W9/W8 = 2.5.
* M5 is fed by P5 with I_5 = 0.625 I0, so R = (W5/W6)(I0/I_5) = 6.25 x 1.6 = 10.
* k = a/R = 1/4. The sink MD carries I_MD = I0/4 = k I0 from PD and ND.
* I_B = I0 from PB into M8, so the output rests at I0.

The sky130 weak-inversion model gives a gate slope of 1/(n U_T) and a
source slope of 1/(1.5 U_T), not 1/U_T. The review run of
``benches/review/slopes.sp`` at tt, 27 C and 3.3 V gave 54.9 mV, 55.1 mV
and 53.3 mV of I_D/g_m for M3, M5 and M6 at 5 uA (n of 2.06 to 2.13) and
38.9 mV = 1.50 U_T of I_D/g_s for M3 and M5. The loop algebra is unchanged,
because the source slope cancels between M5 and the integrating devices,
but node S sits at

    V_S = 1.5 U_T ln(R i_out / I0)

which is 89 mV at rest and 49 mV at i_out = 0.35 I0 at 27 C, and 33 mV at
-40 C and 0.3 I0, above U_T.

Supply current
--------------

=============================================  ==========
branch                                         current
=============================================  ==========
reference PR                                   I0
source PB of I_B                               I0
source P5 of M5                                5 I0/8
source PD of the sink diode                    I0/4
mirror PM and PO, 2 a (I_CM + I_B) / R         0.75 I0
cascode bias PN and PC                         I0/8
nfet cascode bias PE                           I0/16
total from the VDD supply                      3.8125 I0
with the input bias 2 I_CM                     4.8125 I0
=============================================  ==========

The output current is drawn from the out source and is not counted. The
sign-off run below gives a little more than the hand figure, partly
because the plain source PN runs 4 to 7 % high
(``benches/review/mirrors.sp``).

Cut-off frequency
-----------------

A small change of V_X moves V_S by g_m5/g_s5 times as much, because the
level-shifter loop holds the M5 current. The currents of M3 and M9 into X
and of M4 out of X then change by the net conductance

    G = k I0 / (n U_T)

with n that of M5, so G = 1.25 uA / 55.1 mV = 22.7 uS. The admittance of X
in ``benches/review/paths.sp`` at tt, 27 C and 3.3 V gave 22.56 uS at
1 kHz. The pole is

    f_c = G / (2 pi C_eff)

where C_eff = Im(Y_X)/w at 1 kHz is the capacitance C_X on X less the
negative capacitance NC that the late feedback currents add. C_X is the
MIM array (4 x 20 x 21.4 um2, 3.47 pF in the same run) with the gates of
M5 and M6 and the drains on X, 4.63 pF at 20 MHz and 4.39 pF at 300 MHz.
The MIM array is 75 % of it. The same run gave C_eff = 3.35 pF, which puts
the pole at 1.07 MHz.

A current I that reaches X with a delay tau acts as a capacitance of
-I tau / (n U_T). The feedback currents pass the level-shifter loop, and
the M3 and M9 currents also the PM-PO mirror, so

    NC = G tau_loop + G_PO (tau_PO - tau_loop) + C_boot

where G_PO = 1.5 G is the conductance of the mirror output and C_boot is
the part of the M5 gate capacitance that the source of M5 follows at low
frequency. The loop delay is C_D5 / g_D5 at the loop's unity gain, so
G tau_loop = C_D5 k I0 / I_5. The mirror delay is the sum of C/g at p3 and
p3_low. The admittance bench prints C_eff/C_X as ``c_eff_ratio`` and f_c over
G/(2 pi C_eff) as ``fc_model_ratio``, and the goals of
``signoff/log_lowpass.toml`` hold both.

Delay account
-------------

``benches/review/paths.sp``, run through ``benches/review/run.py
--split-x`` at tt, 27 C and 3.3 V, gives every device terminal on X a net
of its own and senses the current of each path. G and NC of a path are
the real part of its admittance at 1 kHz and the change of its
capacitance from 1 kHz to 20 MHz, and tau is NC/G. The first cut is the
netlist of commit db9a37a.

==================================  ========================  ========================
path                                first cut                 present sizing
==================================  ========================  ========================
PO, mirror output into X            33.48 uS, 3.630 pF,       33.70 uS, 1.485 pF,
                                    108.4 ns                  44.1 ns
M4, out of X                        -11.13 uS, -0.954 pF,     -11.17 uS, -0.455 pF,
                                    85.7 ns                   40.8 ns
M5 gate                             0.225 pF                  0.248 pF
M6, MD, MIM                         below 2 fF                below 2 fF
G of X                              22.37 uS                  22.56 uS
C_eff at 1 kHz                      3.208 pF                  3.354 pF
C_X at 20 MHz                       6.104 pF                  4.631 pF
C_eff / C_X at 20 MHz               0.526                     0.724
==================================  ========================  ========================

The share of each path in NC, measured as above and by hand.

==================================  =========  =========  =========  =========
part of NC                          first cut  by hand    present    by hand
==================================  =========  =========  =========  =========
loop, G tau_M4                      1.92 pF    1.67 pF    0.920 pF   1.075 pF
mirror, G_PO (tau_PO - tau_M4)      0.76 pF    0.73 pF    0.111 pF   0.124 pF
M5 gate, C_boot                     0.225 pF   0.436 pF   0.248 pF   0.436 pF
==================================  =========  =========  =========  =========

The hand figure for the loop is C_D5 k I0 / I_5 with C_D5 from the node
injection below. The one for the mirror is G_PO (C_p3/g_p3 +
C_p3_low/g_p3_low). The one for M5 is C_gs5 g_m5/g_s5 with the 0.617 pF
of C_gs5 that the model gives, which overstates the measured share.

Node poles come from a current injected into each node in turn. A node's
pole is g/(2 pi C) with g and C the real part and Im/w of its admittance
at 200 MHz, where the loop no longer acts.

========  ==============================  ==============================
node      first cut                       present sizing
========  ==============================  ==============================
D5        3.0 MHz, 1.67 pF                4.8 MHz, 2.15 pF, 64.7 uS
S         10.2 MHz, 1.79 pF, 115 uS       17.5 MHz, 1.21 pF, 132 uS
p3        9.5 MHz, g of -23 uS            115 MHz, 0.030 pF, 21.4 uS
p3_low    31 MHz                          69 MHz, 0.125 pF, 54.1 uS
d5_low    37 MHz                          77 MHz, 0.192 pF, 93.2 uS
========  ==============================  ==============================

Below 30 f_c (35 MHz) the present sizing has the filter pole, the
level-shifter loop, whose unity gain at rest is 2.58 MHz with its
dominant pole at D5, and the node pole of S. The zeros of the response
were not measured. The pole-zero analysis of ngspice returned unphysical
roots on this netlist and is not used.

C_eff/C_X at 300 MHz, where C_X has settled further, is 0.764 at tt,
27 C and 3.3 V, 0.746 at ss, -40 C and 3.0 V and 0.789 at ff, 125 C and
3.6 V (``paths.sp`` at each point). The 0.85 of the goal is not reached.
doc/design_review.rst gives the attempts and the reason under R12.

Gain
----

The DC gain is

    i_out / (i_inp - i_inn) = a (W6/W5)(I_5/I_MD) = 2.5 x 0.16 x 2.5 = 1

and depends on ratios of matched devices only. Its spread over mismatch
is the subject of the next section.

Mismatch account
----------------

The passband gain must stay within 1 dB including 3 sigma of mismatch at
-40 C, and the architecture budgets 0.28 dB of gain sigma at tt, -40 C and
3.3 V on the schematic. ``benches/review/mismatch.py`` predicts that sigma
device by device. For every nfet and pfet of the netlist it places a DC
source of +2 mV in series with that device's gate alone, runs
``benches/ac.sp`` at tt, -40 C and 3.3 V and takes the change of the gain
at 1 kHz and of f_c. The offset raises the current of an nfet and lowers
that of a pfet. The sensitivity times sigma(V_th) = A_VT / sqrt(W L), with
W the total width, is the device's sigma, and the root sum of squares is
the prediction. ``--monte-carlo`` adds the 40-sample Monte Carlo of
``benches/review/gain_mc.sp`` (seeds 7301 to 7340, tt_mm) with an
operating point before each ac run, which gives the rest current of each
sample.

A_VT is measured by ``benches/review/avt.py`` on pairs of the sizes in
use, 300 samples of the kit's mismatch model (seeds 20001 to 20300) at
tt_mm, -40 C and 3.3 V, as the gate-voltage difference at equal drain
current over sqrt(2). It writes ``benches/review/avt.toml``, which the
account reads.

=====  =========  ==  ===============
model  W/L um     nf  A_VT mV um
=====  =========  ==  ===============
nfet   40/1       4   8.12 +- 0.33
nfet   100/1      10  8.01 +- 0.33
nfet   40/1       1   7.70 +- 0.31
nfet   2/8        2   8.49 +- 0.35
nfet   4/8        2   7.62 +- 0.31
nfet   pooled         7.99 +- 0.15
pfet   8/1        2   12.59 +- 0.51
pfet   8/8        2   12.20 +- 0.50
pfet   40/8       4   12.14 +- 0.50
pfet   40/8       1   13.26 +- 0.54
pfet   pooled         12.56 +- 0.26
=====  =========  ==  ===============

The kit draws one V_th shift per instance with a sigma of 8.2 mV um
(nfet) or 12 mV um (pfet) over sqrt(W L) with W the total width, so the
finger count does not enter. Pairs of equal area with one and four
fingers agree within 1.5 standard errors. The kit has no current-factor
mismatch in weak inversion. The pair figures measure the model only and
cannot tell the kit's 8.2 mV um from the 9.3 mV um that the process
table implies.

The largest shares at I0 = 5 uA, before on the netlist of commit fe4a1b2
(run ``build/runs/mismatch-ro7cqrjw``) and after on the present netlist
(run ``build/runs/mismatch-7w1b3vg4``). The sensitivity is in dB/mV, the
sigma of the gain in dB.

======  =================================  =================================
device  R1.1b: W/L, dB/mV, sigma, share    R1.7: W/L, dB/mV, sigma, share
======  =================================  =================================
PO      8/1, -0.128, 0.569, 41.8 %         400/1, -0.136, 0.085, 9.7 %
PM      8/1, +0.127, 0.565, 41.3 %         400/1, +0.138, 0.086, 9.9 %
M6      100/1, +0.212, 0.169, 3.7 %        120/1, +0.212, 0.155, 31.8 %
M1      40/1, -0.105, 0.132, 2.3 %         80/1, -0.106, 0.095, 11.9 %
M2      40/1, -0.098, 0.123, 2.0 %         80/1, -0.094, 0.084, 9.4 %
ND, MD  4/8, +-0.088, 0.125 each, 4.0 %    10/20, +-0.093, 0.053 each, 7.3 %
PD      8/8, +0.070, 0.110, 1.6 %          16/16, +0.071, 0.056, 4.1 %
M3, M4  100/1, 0.104, 0.083 each, 1.8 %    200/1, 0.103, 0.058 each, 9.0 %
M5      500/1, -0.212, 0.076, 0.7 %        750/1, -0.212, 0.062, 5.1 %
P5      16/8, -0.070, 0.078, 0.8 %         40/16, -0.070, 0.035, 1.6 %
======  =================================  =================================

=============================  ==============  ==============  ==============  ==============
group                          R1.1b, 5 uA     R1.1b, 0.5 uA   R1.7, 5 uA      R1.7, 0.5 uA
=============================  ==============  ==============  ==============  ==============
mirror PM, PO                  0.802 dB        0.764 dB        0.121 dB        0.110 dB
translinear M1 to M6, M8, M9   0.284 dB        0.274 dB        0.225 dB        0.217 dB
bias ratios MD, ND, PD, P5     0.222 dB        0.449 dB        0.099 dB        0.194 dB
others                         0.007 dB        0.034 dB        0.008 dB        0.047 dB
predicted sigma                0.880 dB        0.928 dB        0.274 dB        0.314 dB
Monte Carlo sigma              0.838 dB        0.924 dB        0.286 dB        0.352 dB
Monte Carlo mean               -0.101 dB       -0.031 dB       +0.041 dB       -0.162 dB
mean - 3 sigma                 -2.62 dB        -2.80 dB        -0.817 dB       -1.217 dB
mean + 3 sigma                 +2.41 dB        +2.74 dB        +0.900 dB       +0.894 dB
predicted sigma of f_c         8.9 %           8.2 %           1.46 %          2.92 %
=============================  ==============  ==============  ==============  ==============

The prediction lies within 11 % of the Monte Carlo in every column, the
standard error of a 40-sample sigma. ``tests/test_mismatch.py`` holds it
within 15 % at 5 uA, and holds the weights of M6, M5, MD and M1 to the
translinear algebra (+1, -1, -1 and -1/2) within 10 %.

The mirror does not follow the weight of 1/2 that the signal path alone
gives. At 5 uA its weight is 0.85, because a mirror error also moves the
rest current, which moves V(X) and reaches the gain a second time through
the drain of M4. PO of release step R1.1b ran in moderate inversion
(g_m/I_D of 17.4 /V at -40 C). The present mirror is 40 fingers of 10/1,
a short and wide device in weak inversion. A long mirror of the same area
is slower, and 40/8 left 33 degrees of loop margin at 0.35 I0 in a probe.

The present sizing meets the budget of 0.28 dB in the prediction
(0.274 dB) and misses it in the Monte Carlo (0.286 dB) by 2 %. The
bias ratios weigh twice as much at 0.5 uA, because MD, ND and PD move
from moderate into weak inversion there, and the 40 samples at 0.5 uA
give 3 sigma down to -1.22 dB. doc/design_review.rst gives the attempts
under R25, and signoff/pending lists the row ``gain_monte_carlo_low``.

Rest current over mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~

A mirror or bias error also moves the output current at rest, and a sample
that rests low clips earlier in the THD test. ``benches/review/rest_thd.py``
prints the rest current of each sample of the same Monte Carlo and runs
``benches/thd.sp`` through ``benches/thd.py`` on the sample with the
lowest rest and on the deck without mismatch (run
``build/runs/rest_thd-axwq52st``). It draws the sample again before the
``reset`` that follows ``alterparam``, which would otherwise draw the next
sample, and holds the rest current of the THD run to the Monte Carlo's
within 0.1 %.

=================================  =========  =========  =========
figure                             rest / I0  f_c        THD
=================================  =========  =========  =========
mean of 40 samples                 0.983
sigma                              0.047
mean - 3 sigma                     0.841
lowest sample, seed 7321           0.892      1.542 MHz  1.008 %
tt without mismatch                0.994      1.520 MHz  0.899 %
=================================  =========  =========  =========

The lowest sample misses the 1 % of the THD row by 0.8 % of its value, at
-40 C on the schematic. The row itself is run without mismatch and holds
at the 30 points (doc/design_review.rst, R25). The miss is listed in
signoff/pending.

Headroom at 2.0 V
~~~~~~~~~~~~~~~~~

``benches/review/headroom_2v0.sp`` checks the two conditions of the
architecture at rest and at static outputs of 0.35 and 1.65 I0. The mirror
diode must fit above X, V_SG(PM) <= vdd - V(X) - V_DS,sat(M3C), and the
sink diode under its cascoded source, V(ND) + V_SD,sat(PD) +
V_SD,sat(PDC) <= vdd, with the saturation voltages from the model's vdsat.
The sum of the actual voltages around the ND branch equals vdd by
construction, so the saturation voltages stand in for them.

==========  ==================  ==================
point       PM margin, mV       ND margin, mV
            rest, 0.35, 1.65    each bias
==========  ==================  ==================
ss, -40 C   15.2, 19.3, 8.1     606
tt, 27 C    341, 349, 331       620
ff, 125 C   786, 799, 773       644
==========  ==================  ==================

The runs are ``build/runs/headroom_2v0-tf8gandl``, ``-ryss8wr9`` and
``-c7lhw0ya``. The vdsat of M3C is about 2.2 U_T at ss, -40 C, so the PM
margin is thin against a rule of 4 U_T. ``tests/test_headroom_2v0.py``
holds both margins at zero or more at the three points, and two planted
faults on a copy of the netlist, PM at four times its length and the gate
of ND on vss, fail it.

Level-shifter loop
------------------

The loop runs from D5 through M7 to S and back through M5. Its dominant
pole is at D5 and its second at S, where the sources of M3, M4, M5 and M9
load 132 uS of source conductance (release step R1.1b). PK, a pfet of 640 um2 with its gate on
D5 and the rest on vdd, is the compensation capacitor. The loop gain from
``benches/review/loop_gain.sp``, run with ``--open-loop``, injects at the
gate of M7 by the double-injection method. At tt, 27 C and 3.3 V (run
``build/runs/loop_gain-zakbrq82``) it crossed unity at 2.83 MHz with
67.0 degrees of margin at rest, 1.78 MHz and 64.3 degrees at 0.35 I0 and
3.11 MHz and 62.7 degrees at 1.65 I0. Over the 30 points the least margins
are 65.6, 62.2 and 61.0 degrees, all at -40 C. The larger mirror delays
the currents into X, which deepens a phase dip near f_c at 0.35 I0, and
the width on S lowers the S pole. I_5 = 0.625 I0 buys back part of both.
``tests/test_level_shifter.py`` runs it at all 30 points at the three
biases and holds the margin at 60 degrees or more.

Nfet cascode bias
-----------------

The nfet cascodes M3C, M5C and M6C take their gates from E_HIGH, two
stacked diodes M8D and M8R fed with I0/16 from PE, a pfet of the
reference's finger width at twice its length. PEC cascodes PE from PC as
the other sources are cascoded. The diodes run at the current density of
M8, so E_HIGH sits at about twice V_GS of M8 and follows I0. CE, a
1.1 pF nfet gate capacitor, holds E_HIGH against the coupling of the
cascode gates. The first cut and the sizing of commit b0d1a3c stacked
M8D on M8 in the path of I_B, which left PB and PBC too little headroom at
2.0 V. In the latter I_B fell to 0.19 I0 at ss, -40 C (R14 of
doc/design_review.rst).

Headroom at 3.0 V
-----------------

Every pfet source and mirror is a wide-swing cascode. The cascode gates
share node PC, a pfet diode of W/L = 1/16 fed with I0/16 from PN through
the NB-NC mirror. At ss, -40 C and 3.0 V ``benches/review/headroom.sp``
(run ``build/runs/headroom-6t4fu3lz``) printed 0.25 to 0.26 V of V_SD
across every pfet source at rest and 0.32 V across PO, with the cascodes
taking the rest. The nfet cascodes hold the drains of M3, M4, M5 and M6 at
0.77 to 0.89 V in the same run, so that drain-induced barrier lowering
does not set the ratios of M5 to M6 or of M3 to M4. Release step R1.1b
fed PC with I0/8. Halving it pays for the larger I_5 within the same
supply.

Differences from the architecture
---------------------------------

================================  ============================================
difference                        reason
================================  ============================================
nfet cascodes M3C, M5C, M6C       equal drain voltages on the loop devices
cascode bias from PE, M8D, M8R    bias that follows I0 and leaves I_B its
                                  headroom at 2.0 V
CE on E_HIGH                      phase margin at 0.35 I0 and low temperature
wide-swing pfet cascodes, PN, PC  headroom at 3.0 V and ss, -40 C
PK on D5                          phase margin of the level-shifter loop
================================  ============================================

I_5 = I0/2 and W5 = 5 W6 now follow the architecture. The first cut had
I_5 = I0/4 and W5 = 2.5 W6.

Layout
------

``lanexp layout log_lowpass`` writes ``layout/log_lowpass.tcl`` from the
sizing and the rendered netlist, and ``make gds`` runs Magic on it. The
nfets are one array of common-centroid groups, with a dummy finger at
each end of every row, inside a closed p-tap guard ring on vss. The pfets
are a second array in their own n-well, inside an n-tap ring on vdd. Each
matched group is placed on a grid in which every device's centroid is the
grid centre. PN, PC, PE, PEC, PK and CE are groups of one device. The
MIM capacitor is four equal units with their top plates on X. The ports
are labelled on metal 3 at the block edge. Net X carries a label there
as well, so that the admittance bench finds it in the extracted netlist.
The guard ring is checked by ``rules/guard_ring.py`` and the common
centroid of each matched group by ``rules/centroid.py``.

Sign-off benches
----------------

``signoff run signoff/log_lowpass.toml`` runs these benches on the
extracted netlist at every point of the rows that name them, with
I0 = 5 uA and the inputs at 0.5 I0 each.

==========  ===================================================  ==============================
bench       what it runs                                         figures of the rows
==========  ===================================================  ==============================
ac          ac sweep of i_out / (i_inp - i_inn)                  fc_hz, gain_db
admittance  the ac sweep of the ac bench, then the admittance    c_eff_ratio, fc_model_ratio,
            of X with ``benches/admittance.py``                  c_x_spread_pct
tune        ``benches/tune.py``, operating point and ac sweep    prop_err_pct, supply_ratio_max,
            of ``benches/tune.sp`` at I0 = 0.5, 1, 2 and 5 uA    supply_with_inputs_ratio_max
thd         ac sweep for f_c, then a transient at 0.5 I0 peak    thd_pct
            and f_c/10, with ``benches/thd.py``
dr          ``benches/dr.py``, a command bench of one ngspice    dr_db, with noise_rms and
            run per analysis                                     amplitude_1pct
trnoise     ``benches/trnoise.py``, ``.noise`` and a transient   noise_match_pct, with noise_rms,
            with a held gaussian source at inp sized from it     transient_rms and realised_rms
model       ``benches/model.py``, the Verilog-A model against    model_gain_error_pct,
            the extracted netlist, one ngspice run per view      model_fc_error_pct,
                                                                 model_step_error_pct,
                                                                 model_supply_error_pct
==========  ===================================================  ==============================

The admittance sweep is a bench of its own because every ac analysis
solves the operating point again. The 120 mismatch samples of the gain
need only the ac bench.

From zero the extracted netlist reaches its operating point only by gmin
stepping, about 1200 Newton iterations, each a factorisation of the whole
matrix. The ac run at tt, 27 C and 3.0 V of the two-core CI run of commit
ff7fba1 took 14.0 s when run again alone on one core, and 3.5 s from a
seed. Every bench therefore
starts the extracted netlist from the operating point of the schematic at
the same corner, temperature, supply and sample. ``lanexp/bench.py``
solves the schematic under the sign-off header, which takes a tenth of a
second, and writes a nodeset for each net that the extracted netlist
names. From there the extracted netlist converges in about ten
iterations. The ac, ac_low, thd and admittance decks run this way through
``benches/seeded.py``, a command bench that then runs the deck unchanged
and its post script on the deck's run folder, and the tune, dr and
trnoise benches seed their first operating point the same way. The model
bench seeds its extracted view, whose operating point, ac sweep and
transient each solve the operating point again. That took over half of
its run from zero. Its transient keeps the default reltol, at which the
step figures were recorded. Run by hand on the netlists of the CI run of
a7c8742 at four of its points, the seeded bench gave the figures of that
run within 4e-4.

A seeded run solves to a reltol of 1e-6. At the default 1e-3, Newton
stopped early from a seed of another point and left f_c 0.8 % low on the
schematic. At 1e-6 the seeded run of that point gave 0.13827 dB and
1.17309 MHz, as the plain deck did, and ``tests/test_seeded.py`` holds the
two within 1e-3 dB and 5e-4 of f_c on the schematic, for a seed of the
same point and for one of ss, -40 C and 3.6 V. A poor seed costs time only,
as ngspice releases the nodeset and falls back to gmin stepping.

Every run sets ``skywaterpdk`` in its ``.spiceinit``, which skips checks
that ngspice makes while it reads the kit's models. The ac deck of the
CI run of a7c8742 at ss, 27 C and 3.0 V, run again by hand on one idle
core, read the sign-off header and the extracted netlist in 0.78 s with
it against 1.5 s without, and gave the same figures to seven digits. A six-core ``signoff run`` on commit b475d9f,
which also seeds the model bench, gave every figure of the two-core CI run
of a7c8742 within 1.1e-4 of its value, except trnoise_match at 0.480 %
against 0.474 %, as a different transient of the random source gives.

The tune bench solves the operating point of ``benches/tune.sp`` once at
5 uA and hands it to the sweep as a nodeset. The sweep alters the sources from
point to point and solves with reltol 1e-5, because from a nodeset the
default tolerance moved f_c at 0.5 uA by 1.5 %. At ss with high passives,
-40 C and 3.0 V a run took 10.9 s on one core, and the deck that ``make
crossings`` had run there took 42 s when run again alone. The supply ratios were the same and
prop_err_pct was 3.810 % against 3.820 %. ``tests/test_tune.py`` holds
the command to the plain deck on the schematic at tt, 27 C and 3.3 V.

THD is read by a coherent FFT of one whole period, resampled to 1024
points, after a quarter period of settling. The filter's time constant is
a sixtieth of the period at f_c/10, and the transient takes 128 steps a
period. Harmonics 2 to 9 are counted.

The dr bench first finds f_c and the operating point with KLU and writes
the latter as a nodeset. The noise analysis, which ngspice cannot run with
KLU, starts from that nodeset and runs from 10 Hz past 1.5 f_c, and the
spectrum is integrated from 10 Hz to 1.5 f_c. Each transient starts from
the same nodeset. At ss, -40 C and 3.0 V this took the noise run from
36 s to 5 s and a transient from 7 s to 3 s. The bench then runs the
transient at 0.5 I0, which must stay under 1 % THD or the bench fails,
the transient at the class-A limit of 1.0 I0, and three bisection steps
between the last amplitude under 1 % and the first above it. A run that
aborts counts as above 1 % and is named in the output. DR is the rms of
the output at the last amplitude under 1 % over the integrated noise, so
it is low by at most the last step, 0.0625 I0 or about 0.8 dB.

The trnoise bench runs at tt, 27 C and 3.3 V only. After the operating
point of the dr bench it runs ``.noise`` with inp as the input source and
sizes a white current at inp whose output power through the gain of
``.noise`` equals that of ``.noise`` from 50 kHz to 1.5 f_c. The current
is a gaussian ``trrandom`` held for an eighth of a period of the upper
edge under a fixed seed, because ``trnoise`` does not repeat from run to
run. The transient records 0.4 ms after 2 us with both inputs at their
bias, and the band rms of its output comes from the FFT of the record.
noise_match_pct is the magnitude of the transient rms over the ``.noise``
rms less one, in percent. One draw of the source scatters by 2.1 %, and a
run takes about seven minutes of one core. doc/design_review.rst gives the
choice of band and record and the check against a hand figure.

The model bench compares the Verilog-A view with the extracted netlist at
tt and the nine points of -40, 27 and 125 C and 3.0, 3.3 and 3.6 V, as
described under Views.

Results
-------

Worst figures of ``signoff run signoff/log_lowpass.toml`` on the extracted
netlist over the five transistor corners, -40, 27 and 125 C, and 3.0 and
3.6 V, from a six-core run on the sources of release step R1.7 beside
other work. doc/design_review.rst gives the time of each bench under R8
for release step R1.1b.

==================  ==========  ==============================  ========
row                 worst       where                           status
==================  ==========  ==============================  ========
fc_at_5u, lowest    0.843 MHz   sf, 125 C, 3.0 V                met
fc_at_5u, highest   1.540 MHz   ss, -40 C, 3.6 V                met
fc_tracking         12.63 %     sf, 125 C, 3.0 V                met
gain                0.201 dB    fs, 125 C, 3.6 V                met
gain_monte_carlo    +0.992 dB   tt, -40 C, mean + 3 sigma       met
gain_mc, 0.5 uA     -1.208 dB   tt, -40 C, mean - 3 sigma,      missed
                                extracted, seeds 7301 to 7340
                                (CI's draw -0.947 dB)
thd                 0.961 %     ff, -40 C, 3.6 V                met
dynamic_range       47.39 dB    fs, -40 C, 3.6 V                met
supply              3.846 I0    sf, -40 C, 3.6 V                met
supply with inputs  4.846 I0    sf, -40 C, 3.6 V                met
fc_at_2v0           0.835 MHz   sf, 125 C                       met
thd_at_2v0          0.913 %     ff, -40 C                       met
area                38 881 um2  bounding box                    met
c_eff_ratio         0.536       fs, -40 C, 3.6 V                missed
fc_model_ratio      1.110       sf, -40 C, 3.0 V                missed
c_x_flatness        2.075 %     ff, -40 C, 3.6 V                missed
model_step          27.5 %      tt, 125 C, 3.6 V                missed
==================  ==========  ==============================  ========

The gain Monte Carlo at -40 C has its mean at +0.211 dB and a sigma of
0.260 dB, so its upper 3 sigma point keeps 0.008 dB of the row. The mean
comes from the systematic gain of the extracted block, 0.12 to 0.20 dB
over the 30 points. In this run the trnoise bench did not finish within
the 10 minutes it then had, because its record of 0.8 ms takes 12.6
minutes of one core on the larger extracted netlist. With the record halved,
``signoff sim signoff/log_lowpass.toml trnoise --corner tt`` gave a
noise_match_pct of 0.47 % (doc/design_review.rst, trnoise).

At tt, 27 C and 3.3 V the extracted f_c is 1.174 MHz (model bench of the
same run) with 3.820 I0 of supply and 4.820 I0 with the input bias, or
48.7 kHz/uA of supply with the input bias, against 1.154 MHz at
4.865 I0 (47.4 kHz/uA) of release step R1.1b. The rows still open,
with their reasons, are in signoff/pending.

Views
-----

The block is handed over with these views besides its netlist and GDS.

==================================  ==============================================
file                                contents
==================================  ==============================================
cells/log_lowpass/log_lowpass.sym   xschem symbol with the pins of the subcircuit
                                    in its order, vdd, vss, ibias, inp, inn, out
benches/ac.sch                      the circuit of benches/ac.sp drawn with the
                                    symbol, the library's voltage and current
                                    sources, and the options, parameters and
                                    control block as code blocks
lef/log_lowpass.lef                 abstract written by Magic
cells/log_lowpass/log_lowpass.va    behavioural model in Verilog-A
==================================  ==============================================

Schematic views
~~~~~~~~~~~~~~~

The symbol is a subcircuit with ``spice_primitive=true``. Its netlist line
names ``log_lowpass`` and xschem writes no subcircuit for it, because the
bench includes the rendered netlist. Without the attribute xschem would
write an empty ``log_lowpass`` subcircuit that hides the real one. The
cells folder is the symbol library, so the schematic is netlisted from the
top of the repository with

    XSCHEM_USER_LIBRARY_PATH=$PWD/cells xschem -n -s -q -x --no_x -r \
        --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc \
        -o build/xschem -N ac.spice benches/ac.sch

``tests/test_xschem.py`` netlists the schematic in this way and compares
the netlist with benches/ac.sp. The comparison ignores the title line,
comments, case, spacing and the order of the circuit lines, and keeps the
order of the control block. A line that cannot be read fails the test, and
so does a missing symbol, for which xschem exits with status 0. The test
also holds the pins of the symbol, in netlist order, to the ports of the
``.subckt`` line of the rendered netlist.

LEF
~~~

The Magic run of ``make gds`` writes ``build/lef/log_lowpass.lef`` after
the GDS with ``lef write -hide``, so every shape but the pins lies under
obstructions. The generated layout script gives each port its class and
use, power for vdd, ground for vss, output for out and input for the
rest. The committed ``lef/log_lowpass.lef`` is named in the sign-off
configuration, whose lef check holds it to the layout, and a
``[[rebuilt]]`` entry holds it to the one just built.

Verilog-A model
~~~~~~~~~~~~~~~

``cells/log_lowpass/log_lowpass.va`` is a behavioural model with the ports
of the subcircuit. ``make model`` compiles it with OpenVAF into
``build/osdi/log_lowpass.osdi``, which ngspice loads with ``pre_osdi``. The
model is a current-mode low-pass with the cut-off of the first-order
formula, a second pole for the delay of the loop, and the class-A limit of
the output. Its equations are

    I0 = (beta_reference / 2) (2 n_reference U_T ln(1 + exp((V(vdd, ibias) - v_reference) / (2 n_reference U_T))))^2

    i_inp = i_input (exp((V(inp) - v_input) / (n_input U_T)) - exp(-v_input / (n_input U_T)))

    delay de/dt = gain (i_inp - i_inn) + bias_ratio I0 - i_out - e

    tau_loop di_out/dt = e,   i_out >= floor_ratio I0

    tau = n U_T c c_scale / (k I0),   f_c = 1 / (2 pi tau) = k I0 / (2 pi n U_T c c_scale)

    tau_loop = tau^2 (delay + sqrt(tau^2 + 2 delay^2)) / (tau^2 + delay^2)

with i_inn as i_inp and U_T = kT/q at the simulation temperature. The
transfer from the drive to i_out is 1 / (1 + s tau_loop (1 + s delay)),
and tau_loop is the integrator time constant that puts its -3 dB point at
f_c for any delay. A delay of zero gives the first-order lag with
tau_loop = tau. The output sinks i_out tanh(V(out) / v_knee), and the
supply draws supply_ratio I0 from vdd, the reference current included.
The state does not wind up below the class-A limit. The error node falls
to the drive less the limit there, so when the drive returns the output
comes back about 50 ns later than from rest.

==============  =========  ====================================================
parameter       default    source
==============  =========  ====================================================
k               0.25       ``sizing.toml``, k = a/R
n               2.13       I_D/g_m of M5, 55.2 mV in ``benches/review/slopes.sp``
c               4.01 pF    MIM array of 4 x 40 x 12.35 um2, 2 fF/um2
c_scale         0.769      calibrated to the extracted f_c of 1.132 MHz of
                           the 12.75 um units, held when the units were
                           shortened, so that c c_scale = 3.08 pF
gain            1          a (W6/W5)(I_5/I_MD)
bias_ratio      1          I_B = I0 from PB into M8
floor_ratio     0          class-A limit, the output cannot go below zero
delay           74.5 ns    puts the settling time of the model's step on the
                           extracted 749 ns at tt, 27 C and 3.3 V
supply_ratio    3.8125     hand figure of the supply table
v_input         0.7096 V   extracted V(inp) at i_input
i_input         2.5 uA     the input bias, 0.5 I0
n_input         2.07       extracted n U_T of 53.4 mV of M1 from 2.5 to 5 uA
v_reference     0.995 V    square law fitted to the extracted V_SG of PR,
beta_reference  126 uA/V2  1.1942 V at 2.5 uA and 1.2767 V at 5 uA
n_reference     1.5        assumed, sets V(ibias) only below about 1 uA
v_knee          0.1 V      loose fit to the extracted output current, which
                           is 84 % of its full value at V(out) = 0.1 V, where
                           the model gives 76 %
==============  =========  ====================================================

The extracted figures are operating points of the netlist that ``signoff
sim signoff/log_lowpass.toml model`` extracts, at tt, 27 C and 3.3 V with
I0 = 5 uA. The input and reference parameters only set the node voltages,
since the benches force the currents. The figures of ``slopes.sp`` and
``paths.sp`` come from ``benches/review/run.py`` on the schematic at the
same point, ``paths.sp`` with ``--split-x``. The kit's 2 fF/um2 over the
drawn units widened by 0.15 um gave the same 4.14 pF as ``paths.sp`` for
units of 12.75 um, and gives 4.01 pF for the present 12.35 um.

The delay stands for the level-shifter loop and the PM-PO mirror, through
which the currents into X arrive late. The fitted 74.5 ns lies between the
40.1 ns of the M4 path and the 76.5 ns of the PO path in the delay account
of the sizing with 12.75 um units. At 27 C it set tau_loop to 1.39 tau, an
integrating capacitance of 4.42 pF against the 5.86 pF of C_X at 20 MHz.
The delay is held fixed over temperature while tau follows U_T, so the
second-order response has a Q of 0.70 at -40 C, 0.62 at 27 C and 0.55 at
125 C.

Fitted to the 50 % crossing of the extracted step, as before the
re-sizing of R1.7, the delay would be 103.5 ns. The model deck of
``benches/model.py`` with ``delay=103.5e-9`` on its ``.model`` card, run
against the extracted records of the nine points below, then overshoots by
4.9 % and settles 190 ns late, a step error of 25.5 % at 27 C and up to
53 % at 125 C. The extracted step is that of a higher-order loop. It dips
by 0.8 % before it rises, reaches 10 % only after 86 ns and overshoots by
1.3 %, which no two-pole low-pass with the same f_c does. The settling
time moves far more with the delay than the crossings do, so the delay is
fitted to it instead.

``benches/model.py`` runs the extracted netlist and the model under the
sources of the ac bench, with an operating point, the ac sweep and a
transient in one ngspice run each. The transient steps the inputs by
+0.1 I0 and -0.1 I0 at 100 ns with a 1 ns edge. The settling time is the
time from the step until the output stays within 1 % of the step around
its final value, the mean of the last twentieth of the 3 us record. The
step error is the largest difference of the 10, 50 and 90 % crossings and
of the settling time between the two views, over the extracted settling
time. The gain is compared at 1 kHz, and the supply current at rest.

The figures below come from ``signoff sim signoff/log_lowpass.toml model
--corner tt --at temp=-40,27,125 --at vdd=3.0,3.3,3.6 -j 3``, whose runs
are in ``build/signoff/log_lowpass.sim.model/spec``. It took 3.8 minutes
with three runs at a time and 7.7 minutes of CPU, about 51 s a point for
the two views. Errors are in percent.

=========  ======  =========  =========  ========  =======  ========  =======  ======
temp, vdd  f_c     f_c        settling   settling  gain     f_c       step     supply
           extr.   model      extr.      model     error    error     error    error
=========  ======  =========  =========  ========  =======  ========  =======  ======
-40, 3.0   1.535   1.506 MHz  623 ns     695 ns    1.47     1.90      11.47    0.23
-40, 3.3   1.536   1.506 MHz  624 ns     695 ns    1.51     1.97      11.27    0.26
-40, 3.6   1.537   1.506 MHz  625 ns     695 ns    1.54     2.02      11.13    0.28
27, 3.0    1.173   1.169 MHz  772 ns     758 ns    1.58     0.35      3.17     0.18
27, 3.3    1.174   1.169 MHz  774 ns     758 ns    1.61     0.42      3.17     0.20
27, 3.6    1.175   1.169 MHz  775 ns     758 ns    1.64     0.47      3.16     0.23
125, 3.0   0.858   0.881 MHz  940 ns     691 ns    1.91     2.67      26.55    0.08
125, 3.3   0.859   0.881 MHz  947 ns     691 ns    1.95     2.59      27.09    0.10
125, 3.6   0.859   0.881 MHz  952 ns     691 ns    1.98     2.53      27.47    0.12
=========  ======  =========  =========  ========  =======  ========  =======  ======

The limits are 5 % for the gain, f_c and supply and 10 % for the step.
The model holds the gain, f_c and supply rows at the nine points, and the
step row at 27 C only. At -40 C the step error is 11.1 to 11.5 %, and at
125 C 26.5 to 27.5 %, where the extracted step settles at 940 to 952 ns
against the model's 691 ns. The extracted overshoot lies close to the 1 %
band at 125 C, so its settling time jumps by a ringing period with small
changes, and the fixed delay of the model cannot follow the temperature
dependence of the higher-order extracted response. The goal
``model_step`` is listed in signoff/pending. The gain error of 1.5 to
2.0 % is the extracted gain of 0.13 to 0.17 dB.

Planted faults
--------------

Each fault of ``signoff/log_lowpass.toml`` is a patch in ``tests/faults``
that signoff applies to a copy of the project before the build named
with it. The outcomes below come from the faults check of the six-core
sign-off run of release step R1.7, which took 613 s.

====================  ===============================  ===========================  ======================================
fault                 patch                            build                        outcome
====================  ===============================  ===========================  ======================================
guard_ring_deleted    no p-tap ring around the nfets   ``make gds``                 ``rules/guard_ring.py`` fails, 226 of
                                                                                    226 transistors outside a ring
centroid_swapped      two compressor fingers swapped   ``make gds``                 ``rules/centroid.py`` fails, a device
                                                                                    of 8 fingers 0.48 um off the centre
mim_halved            two of the four MIM units drawn  ``make gds``                 fc_at_5u fails at 20 of 30 points,
                                                                                    1.481 to 2.560 MHz
expander_missized     M6 with 14 fingers, not 12       ``make netlist gds SIZE=0``  gain fails, 1.457 to 1.534 dB
bias_mirror_doubled   PR with 8 fingers, not 16        ``make netlist gds SIZE=0``  supply fails, 6.358 to 6.379 I0
====================  ===============================  ===========================  ======================================

The halved MIM raises f_c by a factor of 1.6 to 1.7, less than two,
because the gates on X now make up a third of C_X, so at the 10 points
of 125 C f_c stays inside the window. The row fails at the other 20.
In the copy of ``bias_mirror_doubled`` the supply row runs the tune bench
at its 30 points one after another, 605 s of the check.
