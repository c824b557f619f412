Equations of the power analysis
===============================

``lanexp.equations`` codes the power analysis of sections 1.1 and 1.2 of
*Analysis of the Low Power Efficiency for Low Voltage Log-domain Filters*
for weak-inversion MOS. The bipolar thermal voltage V_T becomes n U_T, so
that the integrator's time constant is tau = n U_T C / I0. Every function
takes SI units, temperatures in degrees Celsius, and n and U_T(T) as
inputs, and raises ``EquationError`` outside the range where its equation
holds. The module also carries the noise count of ``log_lowpass``, which
the paper's excess factor of 2 does not describe (finding R3 of
doc/design_review.rst).

Equations
---------

The linear Gm-C integrator of section 1.1 is a source-degenerated
differential pair. U_R = R I0 is the voltage across each degeneration
resistor, V_p the peak differential input, gamma_lin its noise excess
(6 by default) and V_min the least supply of the transconductor.

========  ==============================================================  ==============================
equation  MOS form                                                        function
========  ==============================================================  ==============================
(1)       DR = V_p^2 C / (2 gamma_lin k T)                                ``gm_c_dynamic_range``
G_m       G_m = I0 / (n U_T + U_R), 2 pi f_c = G_m / C                    ``gm_c_transconductance``
(2)       I0 = 4 pi f_c DR (n U_T + U_R) gamma_lin k T / V_p^2             ``gm_c_bias_current``
(3)       V_p = (V_DD - V_min - 2 U_R) / 2                                ``gm_c_peak_voltage``
(3)       U_R = V_p / (2 sqrt(12 THD)) - n U_T                            ``gm_c_degeneration_voltage``
(5)       P = (2 pi f_c DR k T / 3) V_DD / (V_DD - V_min + 2 n U_T)       ``gm_c_power``
          x gamma_lin (1 + 2 sqrt(12 THD)) / THD
========  ==============================================================  ==============================

The log-domain integrator of section 1.2 has a peak output current equal
to its bias I0 and a noise excess gamma_log of 2 by default.

========  ==============================================================  ==============================
equation  MOS form                                                        function
========  ==============================================================  ==============================
(10)      DR = (n U_T)^2 C / (2 gamma_log k T)                            ``log_dynamic_range``
(11)      I0 = 2 pi C f_c n U_T                                           ``log_bias_current``
(12)      P = B I0 V_DD = B 4 pi f_c gamma_log k T DR V_DD / (n U_T)      ``log_power``
========  ==============================================================  ==============================

B is the number of branches that carry I0, 3 in the paper. In the MOS
form (12) gains a factor 1/n against the paper's 12 pi f_c DR q gamma_log
V_DD, because k T / (n U_T) = q / n.

The limits are these. (3) raises where V_DD - V_min - 2 U_R is zero or
less, and where the THD is met without degeneration. THD must lie above
0 and at most 0.1, where the series behind (3) holds. DR must exceed 1.
A missing or non-finite input raises.

Device table
------------

``lanexp devices log_lowpass --corner CORNER --temp TEMP`` biases each
transistor of the sizing alone at its rest current in the block, with
|V_DS| = 1.0 V and its bulk on its source, and measures:

======================  =====================================================
field                   meaning
======================  =====================================================
current                 rest drain current for I0 = 5 uA
n_low, n_high           I_D / (g_m U_T) at the rest current for I0 = 0.5 and
                        5 uA
specific_current        I_spec from g_m n U_T / I_D = 1 / (0.5 + sqrt(0.25 +
                        IC)), or the IC = 1 point of the gate sweep where
                        that relation has no solution
white_excess            white drain-noise density over 2 q I_D
flicker_coefficient,    S_flicker = K / f^a fitted to the drain-noise density
flicker_exponent
flicker_integral        flicker part from 10 Hz to 1.725 MHz
======================  =====================================================

The tables ``cells/log_lowpass/devices_tt_27.toml`` and
``devices_tt_-40.toml`` are generated and compared again by ``make
test``. In weak inversion the kit's thermal-noise model gives a white
excess of about 0.65 for the nfets and 0.36 for the pfets, not the 1 of
2 q I_D, and n of the nfets falls from about 2.19 to 2.06 as they enter
moderate inversion at 5 uA. The specific current is therefore rough for
the weak-inversion nfets, which is marked in the table. The table's own
checks are in ``tests/test_devices.py``.

Noise count of log_lowpass
--------------------------

Each drain noise current S_d = white_excess 2 q I_d + K_d / f^a_d reaches
the output with a low-frequency gain A_d that follows from the topology at
rest. The output noise is the sum of A_d^2 S_d over the band, with the
first-order response of f_c for the sources behind the integrator and a
flat response for the expander.

==============================  ===============================  ================
devices                         gain to the output               at this sizing
==============================  ===============================  ================
M1, M2, M8, PB, PR              a (W6/W5)(I_5/I_MD)              1
M3, M4, M9, MD, ND, PD, PM, PO  (I_out/I_MD)(n_M5/n_M6)          4.19
M5, P5                          (I_out/I_5)(n_M5/n_M6)           2.10
M6                              1, not filtered                  1
cascodes, M7, bias branches     0 at low frequency               0
==============================  ===============================  ================

A current injected into X is balanced by G = I_MD/(n U_T) and appears at
the output through g_m of M6, hence the gain of 1/k = 4. An M5 noise
current moves S, which changes the M3, M9 and M4 currents into X by
I_MD/I_5 of it. PR's noise moves P5 and PD in the ratio that leaves the
output unchanged and reaches the output through PB alone. The
``.noise`` run of ``benches/review/noise.sp`` prints each device's share,
and the count matches them to within 7 %, device by device.

Checks against simulation
-------------------------

``lanexp equations log_lowpass`` runs ``benches/ac.sp`` and
``benches/review/noise.sp`` on the schematic at tt, 27 C and 3.3 V, takes
n of M5 and the noise figures from the device table, and prints each
prediction beside the simulated figure. The run gave:

====================================  ============  ============  =======
equation                              predicted     simulated     ratio
====================================  ============  ============  =======
(11) f_c with C_X                     0.812 MHz     1.158 MHz     0.701
(11) f_c with C_eff                   1.059 MHz     1.158 MHz     0.915
noise count, 10 Hz to 1.725 MHz       7.40 nA       7.22 nA       1.024
(10) DR at I0 peak, topology count    53.6 dB       53.8 dB       0.954
(10) DR at I0 peak, paper             60.1 dB       53.8 dB       4.25
(12) supply, 3.8125 branches          20.8 uA       19.1 uA       1.091
(12) power, paper's 3 branches        3.18 uW       63.0 uW       0.050
====================================  ============  ============  =======

The checks of the block are tests in ``tests/test_equations_block.py``.

* (11) against f_c of the admittance bench, with C_eff from the admittance of X,
  within 15 %. The 9 % left is the second-order response of R12. U_T in
  place of n U_T, C_X in place of C_eff or a lost k would move the ratio
  by 2.1, 1.4 or 4.
* (10) with the noise count against ``.noise`` from 10 Hz to 1.725 MHz,
  within 1 dB. The gain of 1/k at X read as 1 would be 12 dB off.
* (12) with the block's 3.8125 branches against the supply current at
  5 uA, which the noise bench reads at the operating point of the tune
  bench's 5 uA step (3.8206 I0 in both). The branch count is held within
  2 %, so that a missing branch of I0/8 fails. With I0 taken from (11)
  and the simulated f_c the chain is held within 15 %.

The checks of the linear equations run a degenerated nfet pair,
``tests/cases/degenerated_transconductor.sp``, with the bulk of each nfet
on its source so that G_m = I0/(n U_T + U_R) holds. It is designed by (3)
for 1 % THD at 3.3 V with V_min = 1.0 V, I0 = 2 uA and C = 10 pF, which
gives V_p = 0.493 V and U_R = 0.657 V. ``tests/test_equations_transconductor.py``
gave these figures.

====================================  ============  ============  =======
figure                                predicted     simulated     ratio
====================================  ============  ============  =======
G_m                                   2.810 uS      2.803 uS      0.998
THD at the V_p of (3)                 1 %           0.086 %       0.086
THD, first-order figure               0.077 %       0.086 %       1.12
gamma without flicker, hand count     2.009         1.983         0.987
I0 from (2)                           1.992 uA      2.000 uA      0.996
P from (5), 4 I0 V_DD                 26.29 uW      26.40 uW      0.996
====================================  ============  ============  =======

(1) is checked with the measured gamma on both sides and holds to
rounding. G_m, gamma, (2) and (5) are held within 3 %, where doubling
U_R moves G_m by 48 % and counting one resistor moves gamma by 46 %.

(3) is a bound and not an estimate. It treats the whole slope n U_T + U_R
as nonlinear, while only the devices bend, so a degenerated pair has less
third harmonic by about n U_T / (n U_T + U_R). The test holds the THD
below the target and within 25 % of the target times that factor. At the
design above (3) overstates the THD by a factor of 12, and a Gm-C
integrator sized by it carries more degeneration, and more supply, than
1 % THD needs.

Departures of log_lowpass from the paper
----------------------------------------

===========================  ==============================  ==============================
quantity                     paper                           log_lowpass
===========================  ==============================  ==============================
capacitance of (10), (11)    C                               C_eff, 0.77 C_X at tt, 27 C
noise excess                 2                               8.5 over the full band, from
                                                             the count
gain from X to the output    1                               1/k = 4
branches of (12)             3                               3.8125 at rest
===========================  ==============================  ==============================

The block's noise excess is gamma_log of (10) that reproduces the
simulated DR with C_eff, 2 x 4.25. Most of it is the factor 1/k^2 = 16
on the currents that reach X, M3, M4, M9, MD, ND, PD, PM and PO, which
carry 2 I0 between them. For the block's f_c and DR the paper's (12)
with three branches and an excess of 2 gives 3.2 uW, a twentieth of the
63 uW the block draws at 3.3 V.
