log_lowpass datasheet
=====================

``log_lowpass`` is a first-order low-pass filter for currents, with a
differential current input and a single-ended current output. It is a
log-domain filter of subthreshold nfets on the SKY130 3.3 V devices, and
its cut-off frequency is proportional to the bias current I0. The design
is described in doc/log_lowpass.rst.

Ports
-----

The ports are those of ``cells/log_lowpass/log_lowpass.spice``, in the
order of the subcircuit.

======  ==================  ===================================================
port    kind                use
======  ==================  ===================================================
vdd     supply              the block's supply
vss     ground, substrate   0 V
ibias   bias input          I0, drawn by an external sink to vss from the
                            block's pfet diode
inp     current input       I_CM + i/2, sunk by the block
inn     current input       I_CM - i/2, sunk by the block
out     current output      I0 + i_out, sunk by the block from a source at vdd/2
======  ==================  ===================================================

The output current i_out follows the differential input i through the
low-pass, with a gain of one in the passband.

Operating conditions
--------------------

=====================  ===============================================
condition              range
=====================  ===============================================
supply vdd             3.0 to 3.6 V, and 2.0 V for the stretch rows
temperature            -40 to 125 C
process                tt, ss, ff, sf and fs, passives nominal
bias current I0        0.5 to 5 uA
input bias I_CM        0.5 I0 into each input, from a source at vdd
input voltage          diode voltage of the input compressors, 0.48 V
                       (sf, 125 C) to 0.89 V (fs, -40 C) at I0 = 5 uA
output bias            I0, from a source held at vdd/2
input sources          current sources; the rows are measured with no
                       capacitance on inp and inn, and capacitance there
                       lowers f_c
=====================  ===============================================

The benches run at I0 = 5 uA, except the tune bench of fc_tracking and
the supply rows, which sweeps I0 over 0.5, 1, 2 and 5 uA. The supply
current counts the vdd pin and the I0 reference. The input bias is added
only in supply_with_inputs. The output's rest current of I0 is drawn from
the load and is counted in no row. The passive corners are used only by
the rows fc_passives_high_hot and fc_passives_low_cold.

Specification
-------------

The table is generated from ``spec/values.csv`` and ``spec/table.md`` of
a whole ``signoff run signoff/log_lowpass.toml`` on the extracted netlist.
Min and max are the least and greatest value over the points of the row.
Typical is the value at tt and 27 C. The binding rows are not run at
3.3 V, so their typical is taken at 3.0 V, the lower of the two supplies.
The note under each row names the point of its typical. Rows marked
missed stand in signoff/pending with their reasons. Row
gain_monte_carlo_low is met on the sign-off draw alone. On seeds 7301 to
7340 it is missed at -1.208 dB (extracted) and stands in signoff/pending.
The table in this revision comes from the sign-off run of the CI run on a
fresh clone of commit d6bc2df, which holds the sizing of release step
R1.7. The input voltages above are those of the operating points of its
tune bench.

.. include:: datasheet/spec_table.rst

Typical performance
-------------------

The plots come from one run of the response, tune, thd and dr benches of
``signoff/datasheet.toml`` on the extracted netlist at tt, 27 C, 3.3 V
and I0 = 5 uA, made by ``scripts/datasheet.py``. The title of each plot
names the command, its time and its run folder. The datasheet
configuration includes ``signoff/log_lowpass.toml`` and adds the response
bench, ``benches/datasheet/response.sp``, an ac sweep from 100 Hz to
100 MHz written with wrdata.

.. figure:: datasheet/response.png

   Current gain i_out / (i_inp - i_inn) and its phase. The plot shows
   release step R1.1b.

.. figure:: datasheet/tuning.png

   Cut-off frequency and supply current over I0, from the sweep of the
   tune bench. The dashed line is proportional to I0 through the point at
   5 uA. The plot shows release step R1.1b.

.. figure:: datasheet/thd_spectrum.png

   Harmonics of the output at a differential input of 0.5 I0 peak and
   f_c/10, read from the thd bench's transient by the coherent FFT of
   ``benches/thd.py``. Harmonics 2 to 9 make the THD. The plot shows
   release step R1.1b.

.. figure:: datasheet/noise.png

   Output noise density of the dr bench. The dynamic_range row integrates
   it from 10 Hz to 1.5 f_c. The plot shows release step R1.1b.

Building the datasheet
----------------------

``make datasheet`` runs ``scripts/datasheet.py`` on the spec folder of
the last whole sign-off run, build/signoff/log_lowpass/spec, with
``SIGNOFF_RUN=`` naming another. It writes ``doc/datasheet/spec_table.rst`` and
the four plots. It fails if a row of the configuration is missing from
the run or the run has a row that the configuration lacks, if a value
cannot be read, or if a simulation fails. The rows are read from
``signoff/log_lowpass.toml`` unless ``--config`` names the configuration
that the run was made with. With ``--table-only`` the script leaves the
plots as they are. CI does not run it.
