Optimiser
=========

``lanexp size log_lowpass`` sizes ``log_lowpass`` with NSGA-II from pymoo.
It renders each candidate's netlist from the Jinja2 template into a run
folder of its own, runs the benches on that schematic with batch ngspice,
one thread per run, and keeps every evaluation with its figures in
``build/runs/size-*/evaluations.csv``. The committed sizing is one member
of the first generation. This is the first part of release step R1.4.
What is not built yet is listed at the end and in signoff/pending.

Use
---

=====================  ==================================================
option                 meaning
=====================  ==================================================
``--population P``     candidates in each generation, 12 by default
``--generations G``    generations, 5 by default; the budget is P x G
``--seed S``           seed of the search, 1 by default
``--workers W``        evaluations run at once, 6 by default
``--write``            write the chosen point to cells/log_lowpass/sizing.toml
=====================  ==================================================

A progress line after each generation gives the generation, the
evaluations so far, the feasible count and the best feasible point.

Design variables
----------------

================  =============================  =============================================
variable          values                         devices it sets
================  =============================  =============================================
k                 1/8, 1/4, 3/8, 1/2             PD and PDC, 8 k fingers against PR
R                 10, 12, 14, 16, 20             M5, 5 R fingers against M6 at I_5 = I0/2
C side            10 to 30 um                    the four MIM units, square
PK                2 to 12 fingers                the compensation capacitor on D5
mirror length     0.5, 1, 2 um                   PM, PO, PMC and POC
================  =============================  =============================================

The DC gain a (W6/W5)(I_5/I_MD) = a/(R k) stays 1 because a is set to
R k. M3 and M4 then have 4a fingers against the 4 of M1 and M2, and M9
8a against the 8 of M8. A combination that gives a fractional finger
count is refused as infeasible with its reason. I_B and the unit finger
widths are not varied yet.

Objectives and constraints
--------------------------

Each candidate runs ``benches/ac.sp`` and ``benches/tune.sp`` at tt,
27 C, 3.3 V, ss, -40 C, 3.0 V and ff, 125 C, 3.6 V, and
``benches/review/noise.sp`` at tt with its band set to 1.5 times the
candidate's f_c.

=====================  ================================================================
objective              definition
=====================  ================================================================
f_c per microampere    f_c at tt over the largest supply figure of the tune bench, with
                       the input bias, at I0 = 5 uA
DR margin              DR of a sine of 0.5 I0 peak over the noise, less 46 dB
=====================  ================================================================

The DR margin stands in for the dr bench until the optimiser runs it.

=====================  ===========================  ======================================
constraint             limit                        row
=====================  ===========================  ======================================
f_c at every corner    0.816 to 1.568 MHz           fc_at_5u, with 2 % margin
gain                   within 0.5 dB                gain
supply                 4.75 I0                      supply, with 5 % margin
supply with inputs     5 I0                         the stretch row's goal
f_c tracking           12 %                         fc_tracking
DR margin              0 dB or more                 dynamic_range
=====================  ===========================  ======================================

The f_c window keeps 2 % and not 5 %, because the spread of 1.86 over the
corners leaves no centring with 5 % at both ends (R15 of
doc/design_review.rst). A candidate whose simulation fails or misses a
figure is infeasible with the reason, and the run goes on.

Smoke run
---------

``lanexp size log_lowpass --population 4 --generations 1 --seed 1
--workers 4`` found the committed point feasible, at 47.4 kHz per
microampere and 1.70 dB of DR margin, and the three other candidates
infeasible. With six workers the search ran about 8.7 evaluations a
minute. ``tests/test_optimiser.py`` runs a smoke search at tt only.

Not built yet
-------------

These parts of release step R1.4 remain open.

* The constraints on V_S at 0.3 I0, on the Monte Carlo spread of the
  gain, and at I0 = 0.5 uA.
* An extraction allowance.
* The thd and dr benches in the evaluation.
* A full run, with the chosen point written, laid out and signed off.
* ``lanexp verify``, the benchmark script, the Pareto plot and ``make run``
  with ``SIZE``.
