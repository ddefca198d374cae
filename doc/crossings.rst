Crossings
=========

The sign-off corners pair slow transistors with high RC and fast transistors with low RC.
``make crossings`` runs each block's shortest bench once at the crossings that the
specification's ranges also allow, the chain and lo_stress at channels 21 and 69 and the
1220 MHz mode there, and the chain at typical with the LO at +6 and +10 dBm. The crossing
corners are in benches/crossings.toml, which includes the sign-off configuration and adds
only corners, so every row is judged as in CI. The run is outside CI. The results below are
from 2026-12-24, on the redesigned gate bias with the extracted IF filter, with the chain at
16 steps a LO period and two transients a run. The commands of ``make crossings`` were run
with ``-j 2`` and ``-j 4``.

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
     - 74.4 dB
     - 77.4 dB
     - 78.2 dB
     - 75.6 dB
   * - Rejection, worst IF point, no mismatch, channel 69
     - 71.8 dB
     - 77.0 dB
     - 77.9 dB
     - 71.4 dB
   * - Rejection, worst IF point, no mismatch, 1220 MHz
     - 73.5 dB
     - 77.0 dB
     - 77.9 dB
     - 72.3 dB
   * - Conversion gain, worst IF point, channel 21
     - -10.5 dB
     - -13.6 dB
     - -13.6 dB
     - -10.6 dB
   * - Conversion gain, worst IF point, channel 69
     - -10.6 dB
     - -13.5 dB
     - -13.6 dB
     - -10.6 dB
   * - Conversion gain, worst IF point, 1220 MHz
     - -11.0 dB
     - -13.9 dB
     - -14.0 dB
     - -11.0 dB
   * - Switch conduction, +8 dBm, channel 21
     - 24.6 %
     - 24.1 %
     - **21.7 %**
     - 27.3 %
   * - Switch conduction, +8 dBm, channel 69
     - 25.4 %
     - 24.0 %
     - **21.9 %**
     - 27.9 %
   * - Switch conduction, +8 dBm, 1220 MHz
     - 25.9 %
     - 24.0 %
     - **21.5 %**
     - **28.3 %**
   * - Switch conduction, +10 dBm, 1220 MHz
     - 25.2 %
     - 25.1 %
     - 22.7 %
     - 27.6 %
   * - Gate-to-channel voltage, +10 dBm, channel 21
     - 0.588 V
     - 0.411 V
     - 0.491 V
     - 0.513 V
   * - Gate-to-channel voltage, +10 dBm, channel 69
     - 0.583 V
     - 0.404 V
     - 0.485 V
     - 0.507 V
   * - Gate-to-channel voltage, +10 dBm, 1220 MHz
     - 0.575 V
     - 0.395 V
     - 0.476 V
     - 0.500 V
   * - Supply power
     - 9.27 mW
     - 7.55 mW
     - 7.35 mW
     - 9.45 mW
   * - IF pair V_SD, smallest
     - 0.402 V
     - 0.300 V
     - 0.374 V
     - 0.342 V
   * - IF tail margin above V_dsat
     - 0.278 V
     - 0.172 V
     - 0.103 V
     - 0.332 V
   * - IF output common mode
     - 0.498 V
     - 0.411 V
     - 0.404 V
     - 0.503 V
   * - Bias loop phase margin
     - 74.5 deg
     - 80.4 deg
     - 81.1 deg
     - 73.6 deg
   * - LO gate phase error, worst channel (tuning)
     - 0.61 deg
     - 0.66 deg
     - 0.70 deg
     - 0.64 deg

The conduction rows miss at two crossings with the redesigned gate bias: slow_rc_low reads
21.5 to 21.9 % at +8 dBm, under the 22 % bound, and fast_rc_high 28.3 % at the 1220 MHz mode,
over 28 %. Both are on signoff/pending as crossings_conduction. The gate bias tracks the switch
threshold and the LO level, but not the resistor and capacitor corner at a fixed process and
temperature. lo_conduction at the 1220 MHz mode with +8 dBm (``signoff sim
benches/crossings.toml lo_conduction --corner slow_rc_low,slow_hot --samples 0 --at
fch_mhz=1220 --at plo_dbm=8 -j 2``, 2026-12-24) puts vblo 14.8 mV lower at slow_rc_low than at
slow_hot, which differs from it only in the RC corner, while the gate crest is only 5 mV
lower (0.2857 against 0.2906 V). About 11 mV of the shift therefore comes from lo_bias itself,
whose reference current, level shift and detector bias are all set by rppd and rhigh, and not
from the LO filter. Every other row holds at every crossing, except the tuning bench's
lo_phase_error_typical bound of 0.6 deg, which the specification sets at typical, and which
reads 0.61 to 0.70 deg here, under the 1 deg that lo_phase_error holds at every corner. The
supply power and common mode are the chain's and if_op's at the 1220 MHz mode.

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
     - 76.7 dB
     - 76.4 dB
     - 75.8 dB
   * - Rejection, worst IF point, channels 21, 45 and 69
     - 76.2, 76.0, 76.8 dB
     - not run
     - 74.2, 74.3, 75.4 dB
   * - Conversion gain, worst IF point, 1220 MHz
     - -12.59 dB
     - -12.28 dB
     - -12.03 dB
   * - Switch conduction, 1220 MHz
     - 24.7 %
     - 25.1 %
     - 25.7 %

The +6 and +10 dBm columns are ``signoff sim signoff/downconverter.toml chain --corner
typical --samples 0 --at plo_dbm=6,10 -j 2`` (the LO level part of ``make crossings``,
2026-12-24, two transients a chain run), and the +8 dBm column is the nominal run of ``make
mismatch16`` at typical on the same day. With the gate bias settled before the window opens,
rejection without mismatch moves by under 2.5 dB from +6 to +10 dBm at every channel, and
every run's reading over the second half of its window agrees with its whole within 0.08 dB.
The 11 dB fall that the earlier gate bias showed at +10 dBm was its settling in the window
(Design notes, "Rejection at +10 dBm read while the gate bias settles"). At slow_hot the
chain at its 16 steps a LO period reads 66.5 dB at +10 dBm at the 1220 MHz mode (nominal run
of ``make mismatch16-10dbm``). That reading depends on the time step and is not a property of
the circuit.
