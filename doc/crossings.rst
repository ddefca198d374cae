Crossings
=========

The sign-off corners pair slow transistors with high RC and fast transistors with low RC.
``make crossings`` runs each block's shortest bench once at the crossings that the
specification's ranges also allow, the chain and lo_stress at channels 21 and 69 and the
1220 MHz mode there, and the chain at typical with the LO at +6 and +10 dBm. The crossing
corners are in benches/crossings.toml, which includes the sign-off configuration and adds
only corners, so every row is judged as in CI. The run is outside CI. The results below are
from 2026-12-23, on the tuned design with the extracted IF filter, with the chain at
16 steps a LO period.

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
   * - Rejection, worst IF point, no mismatch, channel 21
     - 74.3 dB
     - 77.2 dB
     - 77.5 dB
     - 74.0 dB
   * - Rejection, worst IF point, no mismatch, channel 69
     - 71.5 dB
     - 77.0 dB
     - 77.6 dB
     - 71.0 dB
   * - Rejection, worst IF point, no mismatch, 1220 MHz
     - 73.2 dB
     - 74.4 dB
     - 77.6 dB
     - 72.3 dB
   * - Conversion gain, worst IF point, channel 21
     - -10.4 dB
     - -13.5 dB
     - -13.5 dB
     - -10.6 dB
   * - Conversion gain, worst IF point, channel 69
     - -10.5 dB
     - -13.4 dB
     - -13.4 dB
     - -10.6 dB
   * - Conversion gain, worst IF point, 1220 MHz
     - -10.9 dB
     - -13.7 dB
     - -13.8 dB
     - -10.9 dB
   * - Switch conduction, +8 dBm, channel 21
     - 25.3 %
     - 24.1 %
     - 23.8 %
     - 25.2 %
   * - Switch conduction, +8 dBm, channel 69
     - 25.8 %
     - 23.9 %
     - 23.4 %
     - 25.2 %
   * - Switch conduction, +8 dBm, 1220 MHz
     - 25.9 %
     - 24.1 %
     - 23.2 %
     - 25.2 %
   * - Gate-to-channel voltage, +10 dBm, channel 21
     - 0.597 V
     - 0.425 V
     - 0.505 V
     - 0.501 V
   * - Gate-to-channel voltage, +10 dBm, channel 69
     - 0.591 V
     - 0.406 V
     - 0.499 V
     - 0.496 V
   * - Gate-to-channel voltage, +10 dBm, 1220 MHz
     - 0.582 V
     - 0.399 V
     - 0.491 V
     - 0.488 V
   * - Supply power
     - 8.93 mW
     - 7.20 mW
     - 7.07 mW
     - 9.06 mW
   * - IF pair V_SD, smallest
     - 0.404 V
     - 0.316 V
     - 0.378 V
     - 0.349 V
   * - IF tail margin above V_dsat
     - 0.275 V
     - 0.157 V
     - 0.098 V
     - 0.325 V
   * - IF output common mode
     - 0.497 V
     - 0.410 V
     - 0.403 V
     - 0.503 V
   * - Bias loop phase margin
     - 75.9 deg
     - 81.9 deg
     - 82.4 deg
     - 75.0 deg
   * - LO gate phase error, worst channel (tuning)
     - 0.61 deg
     - 0.66 deg
     - 0.70 deg
     - 0.64 deg

Every row holds at every crossing, with one exception that the specification does not
apply there: the tuning bench's lo_phase_error_typical bound of 0.6 deg, set at typical,
reads 0.61 to 0.70 deg at the crossings, under the 1 deg that lo_phase_error holds at
every corner. The supply power and common mode are the chain's and if_op's at the
1220 MHz mode.

The IF filter's block bench is not part of the target. Its corners are the two RC ends,
which its own configuration (signoff/if_ppf.toml) already runs, and its rows at R x 0.80
and 1.23 scale an absolute sheet resistance, so they mean what they say only at typical.

LO level
--------

.. list-table::
   :header-rows: 1

   * - Figure, typical
     - +6 dBm
     - +8 dBm
     - +10 dBm
   * - Rejection, worst IF point, 1220 MHz
     - 77.2 dB
     - 76.9 dB
     - 65.5 dB
   * - Rejection, worst IF point, channels 21, 45 and 69
     - 76.4, 76.4, 77.2 dB
     - CI at channel 45: 75.6 dB
     - 67.7, 66.9, 64.0 dB
   * - Conversion gain, worst IF point, 1220 MHz
     - -12.58 dB
     - -12.24 dB
     - -11.97 dB
   * - Switch conduction, 1220 MHz
     - 23.4 %
     - 24.1 %
     - 24.3 %

The +8 dBm column is CI's typical chain run and the others come from ``make crossings``
(2026-12-23). The gate bias follows the LO, so conduction stays within 23 to 25 % from +6 to
+10 dBm at typical. Rejection without mismatch falls by about 10 dB at +10 dBm, at every
channel, and stays above the 48 dB row by 16 dB or more. At the 1220 MHz mode the fall is the
gate bias still settling in the FFT window, and a run to 4.25 us reads 76.5 dB at +10 dBm
(Design notes, "Rejection at +10 dBm read while the gate bias settles"). At slow_hot the
same run still reads 64.5 dB, because off LO bank units conduct at the LO's crest there. The
UHF channels were not rerun.
