Corner crossings
================

The crossings combine corners that the specification's ranges allow but
the sign-off points do not cover. They run once, outside CI, with
``make crossings``, which calls ``signoff sim signoff/crossings.toml``
with the ac, admittance, tune, thd and dr benches on the extracted
netlist and writes one log per line of the tables below to
``build/crossings``. ``signoff/crossings.toml`` includes the sign-off
configuration and adds the four corners of ss and ff transistors with
high or low resistors and MIM capacitors. The whole run took 438 s with
six jobs, on the sources of the commit that added this note.

Transistor corners
------------------

Both points are sign-off points too, and the sign-off run gives the same
figures.

================  ==========  ========  ===========  ========  ========  ========  =========
point             f_c MHz     gain dB   tracking %   supply    THD %     DR dB     C_eff/C_X
================  ==========  ========  ===========  ========  ========  ========  =========
ss, -40 C, 3.0 V  1.530       -0.009    4.09         3.876     0.576     49.44     0.656
ff, 125 C, 3.0 V  0.829       0.023     7.58         3.842     0.484     52.39     0.706
================  ==========  ========  ===========  ========  ========  ========  =========

The supply with the input bias is the supply plus 1.000 I0 at every
point of this note. Only the stretch goals of C_eff/C_X and
fc_model_ratio miss, as at every sign-off point (review finding R12).

Passives against transistors
----------------------------

``high`` and ``low`` set both the resistor and the MIM corner of the kit.
Each point was run at 3.0 and 3.6 V. The table gives 3.0 V, and 3.6 V
moves f_c by 0.3 % at most and leaves every other figure within 0.05 dB,
0.5 percentage points of tracking, 0.012 I0 and 0.006 % of THD.

===========================  ==========  ========  ===========  ========  ========  ========
point                        f_c MHz     gain dB   tracking %   supply    THD %     DR dB
===========================  ==========  ========  ===========  ========  ========  ========
ss, passives high, -40 C     1.340       -0.009    3.82         3.876     0.514     49.90
ss, passives high, 125 C     **0.741**   0.015     6.27         3.844     0.445     52.82
ss, passives low, -40 C      **1.753**   -0.009    4.22         3.876     0.658     48.13
ss, passives low, 125 C      0.964       0.015     7.25         3.844     0.510     51.14
ff, passives high, -40 C     1.326       -0.015    3.71         3.872     0.514     49.88
ff, passives high, 125 C     **0.730**   0.023     7.06         3.842     0.465     52.83
ff, passives low, -40 C      **1.731**   -0.015    4.09         3.872     0.646     48.11
ff, passives low, 125 C      0.947       0.023     8.06         3.842     0.516     51.16
===========================  ==========  ========  ===========  ========  ========  ========

Figures in bold miss the 0.8 to 1.6 MHz window of row fc_at_5u. In weak
inversion f_c follows I0 / (n U_T C), so the transistor corner moves it
by less than 2 % and the MIM corner and the temperature set it. The
misses are those of the tt passive corners, 0.736 and 1.745 MHz in the
sign-off run, and need the core bias that rises with absolute
temperature of review finding R5. Every other row holds. The four misses
are listed in signoff/pending.

Monte Carlo
-----------

``signoff sim signoff/crossings.toml ac --samples 40`` at -40 C and
3.6 V, with the kit's mismatch at the named corner.

======  ==============================  ================  ===================
corner  gain, mean +/- 3 sigma          gain sigma        f_c over samples
======  ==============================  ================  ===================
ss      -2.488 to +2.445 dB             0.822 dB          1.339 to 1.835 MHz
ff      -2.523 to +2.469 dB             0.832 dB          1.327 to 1.815 MHz
======  ==============================  ================  ===================

The gain spread misses 1 dB as at tt (review finding R21). The f_c row
is not a Monte Carlo row, but mismatch alone takes f_c past 1.6 MHz in
some samples at both corners, through the same PM-PO mirror and
level-shifter delay that lower C_eff. Both are listed in
signoff/pending.
