Crossings
=========

The sign-off corners pair slow transistors with high RC and fast transistors with low RC.
``make crossings`` runs each block's shortest bench once at the crossings that the
specification's ranges also allow, and the chain at typical with the LO at +6 and
+10 dBm. The crossing corners are in benches/crossings.toml, which includes the sign-off
configuration and adds only corners, so every row is judged as in CI. The run is outside
CI and its results below are from 2026-12-22, on the present design with the extracted IF
filter.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - slow_cold_high
     - ss
     - 1.32 V
     - -40 C
     - wcs
   * - fast_hot_low
     - ff
     - 1.08 V
     - 105 C
     - bcs
   * - slow_rc_low
     - ss
     - 1.08 V
     - 105 C
     - bcs
   * - fast_rc_high
     - ff
     - 1.32 V
     - -40 C
     - wcs

Slow and cold at 1.08 V is the sign-off corner slow_cold, which CI runs.

Results at the crossings
------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold_high
     - fast_hot_low
     - slow_rc_low
     - fast_rc_high
   * - Rejection, worst IF point, no mismatch
     - 71.7 dB
     - 72.6 dB
     - 73.2 dB
     - 71.4 dB
   * - Conversion gain, worst IF point
     - -8.9 dB
     - -11.5 dB
     - -11.4 dB
     - -9.0 dB
   * - Switch conduction
     - 23.5 %
     - 27.4 %
     - 25.3 %
     - 25.6 %
   * - Supply power
     - 8.80 mW
     - 7.06 mW
     - 6.96 mW
     - 8.90 mW
   * - IF pair V_SD, smallest
     - 0.457 V
     - 0.307 V
     - 0.404 V
     - 0.366 V
   * - IF tail margin above V_dsat
     - 0.228 V
     - 0.165 V
     - 0.075 V
     - 0.310 V
   * - Bias loop phase margin
     - 75.9 deg
     - 82.0 deg
     - 82.5 deg
     - 75.1 deg
   * - Gate-to-channel voltage, LO at +10 dBm
     - 0.664 V
     - 0.532 V
     - 0.608 V
     - 0.586 V

Every row holds at every crossing. Conduction at fast_hot_low is 0.6 % inside its
28 % bound, because the drop below the replica is a fixed fraction of the replica's
voltage and does not follow the LO.

The IF filter's block bench is not part of the target. Its corners are the two RC ends,
which its own configuration (signoff/if_ppf.toml) already runs, and its rows at R x 0.80
and 1.23 scale an absolute sheet resistance, so they mean what they say only at typical. A
first run of the target included it, and gave 78.4 to 81.4 dB for the band rejection at
the corner's own RC.

LO level
--------

.. list-table::
   :header-rows: 1

   * - Figure, typical
     - +6 dBm
     - +8 dBm
     - +10 dBm
   * - Rejection, worst IF point
     - 83.0 dB
     - 80.5 dB
     - 84.3 dB
   * - Conversion gain, worst IF point
     - -11.7 dB
     - -10.2 dB
     - -10.3 dB
   * - Switch conduction
     - 14.0 %
     - 24.7 %
     - 30.7 %

The +8 dBm column is CI's typical chain run (2026-12-23), made at reltol 1e-3 and 40 ps
steps, and the others come from ``make crossings`` at reltol 1e-4 and 20 ps (2026-12-22),
which read gain about 0.1 dB higher (doc/design_notes.rst). The chain keeps its rejection
and gain from +6 to +10 dBm, but conduction misses the 22 to 28 % row at both ends. The gate bias sits a fixed drop below the replica threshold
instead of A_LO sin 45 degrees below it, so the conduction angle follows the LO level.
The gate bias now takes its drop from the LO itself (doc/design_notes.rst, LO gate bias
from a valley detector), and the rows conduction_i/q_lo_6dbm and _10dbm hold 22 to 28 % at
typical, slow_cold and fast_cold in every CI run. The crossings were not rerun with the new
gate bias or with the RF and LO filters' new poles.
