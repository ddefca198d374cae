Crossings
=========

The sign-off corners pair slow transistors with high RC and fast transistors with low RC.
``make crossings`` runs each block's shortest bench once at the crossings that the
specification's ranges also allow, the chain and lo_stress at channels 21 and 69 and the
1220 MHz mode there, and the chain at typical with the LO at +6 and +10 dBm. The crossing
corners are in benches/crossings.toml, which includes the sign-off configuration and adds
only corners, so every row is judged as in CI. The run is outside CI. The results below are
from ``make crossings`` on 2026-12-25, with the gate bias's cascode-matched fold sink (Design
notes, "Valley detectors starved at slow_cold under mismatch") and the extracted IF filter,
with the chain at 16 steps a LO period and two transients a run.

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
     - 74.1 dB
     - 77.3 dB
     - 77.2 dB
     - 73.4 dB
   * - Rejection, worst IF point, no mismatch, channel 69
     - 71.8 dB
     - 77.0 dB
     - 77.3 dB
     - 71.3 dB
   * - Rejection, worst IF point, no mismatch, 1220 MHz
     - 73.5 dB
     - 76.9 dB
     - 77.3 dB
     - 72.9 dB
   * - Conversion gain, worst IF point, channel 21
     - -10.5 dB
     - -13.6 dB
     - -13.5 dB
     - -10.7 dB
   * - Conversion gain, worst IF point, channel 69
     - -10.6 dB
     - -13.5 dB
     - -13.5 dB
     - -10.7 dB
   * - Conversion gain, worst IF point, 1220 MHz
     - -11.0 dB
     - -13.8 dB
     - -13.8 dB
     - -11.1 dB
   * - Switch conduction, +8 dBm, channel 21
     - 23.9 %
     - 24.4 %
     - 24.8 %
     - 23.1 %
   * - Switch conduction, +8 dBm, channel 69
     - 24.6 %
     - 24.3 %
     - 24.7 %
     - 23.6 %
   * - Switch conduction, +8 dBm, 1220 MHz
     - 25.4 %
     - 24.5 %
     - 24.8 %
     - 23.7 %
   * - Switch conduction, +10 dBm, 1220 MHz
     - 24.3 %
     - 24.6 %
     - 24.8 %
     - 23.6 %
   * - Gate-to-channel voltage, +10 dBm, channel 21
     - 0.580 V
     - 0.409 V
     - 0.505 V
     - 0.479 V
   * - Gate-to-channel voltage, +10 dBm, channel 69
     - 0.576 V
     - 0.403 V
     - 0.499 V
     - 0.475 V
   * - Gate-to-channel voltage, +10 dBm, 1220 MHz
     - 0.569 V
     - 0.395 V
     - 0.493 V
     - 0.469 V
   * - Supply power
     - 9.27 mW
     - 7.56 mW
     - 7.36 mW
     - 9.45 mW
   * - IF pair V_SD, smallest
     - 0.403 V
     - 0.300 V
     - 0.373 V
     - 0.344 V
   * - IF tail margin above V_dsat
     - 0.276 V
     - 0.172 V
     - 0.103 V
     - 0.330 V
   * - IF output common mode
     - 0.497 V
     - 0.411 V
     - 0.404 V
     - 0.503 V
   * - Bias loop phase margin
     - 74.4 deg
     - 80.4 deg
     - 81.1 deg
     - 73.5 deg
   * - LO gate phase error, worst channel (tuning)
     - 0.61 deg
     - 0.66 deg
     - 0.70 deg
     - 0.64 deg

Every row holds at every crossing, except the tuning bench's lo_phase_error_typical bound of
0.6 deg, which the specification sets at typical, and which reads 0.61 to 0.70 deg here,
under the 1 deg that lo_phase_error holds at every corner. Conduction reads 23.1 to 25.4 % in
the chain, and 23.5 to 25.9 % with the LO alone at channels 21 and 69 and the 1220 MHz mode
at +6 and +10 dBm (``signoff sim benches/crossings.toml lo_conduction --corner
slow_cold_high,fast_hot_low,slow_rc_low,fast_rc_high --samples 0 --at plo_dbm=6,10 --at
fch_mhz=474,858,1220``, 2026-12-25). The level shift of the gate bias is all rppd under its
PTAT current, so it does not move with the RC corner at a fixed process and temperature.
The supply power and common mode are the chain's and if_op's at the 1220 MHz mode.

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
     - 76.9 dB
     - 76.7 dB
     - 72.4 dB (75.5 dB at 50 steps a LO period)
   * - Rejection, worst IF point, channels 21, 45 and 69
     - 76.4, 76.2, 77.0 dB
     - not run
     - 74.5, 74.9, 75.9 dB
   * - Conversion gain, worst IF point, 1220 MHz
     - -12.61 dB
     - -12.30 dB
     - -11.99 dB
   * - Switch conduction, 1220 MHz
     - 23.9 %
     - 23.9 %
     - 23.9 %

The +6 and +10 dBm columns are the LO level part of ``make crossings`` (``signoff sim
signoff/downconverter.toml chain --corner typical --samples 0 --at plo_dbm=6,10``,
2026-12-25, two transients a chain run), and the +8 dBm column is the typical run of ``make
lo-level`` on the same day. Rejection without mismatch moves by under 2 dB from +6 to +10 dBm
at channels 21, 45 and 69, and every run's reading over the second half of its window agrees
with its whole within 0.05 dB, except the 1220 MHz mode at +10 dBm. That run reads 72.4 dB,
and 1.5 dB lower over the second half of its window, at the chain's 16 steps a LO period.
The same run at 50 steps reads 75.5 dB, with 0.01 dB between the halves (``signoff sim
signoff/downconverter.toml chain --corner typical --samples 0 --at plo_dbm=10 --at
fch_mhz=1220 --at lo_steps=50``, 2026-12-25), so the 16-step reading depends on the time step
and is not a property of the circuit. At slow_hot the 16-step chain reads 66.1 dB at +10 dBm
at the 1220 MHz mode (``make lo-level``, 2026-12-25), a reading that also depends on the time
step.
