Datasheet
=========

The downconverter takes the 1220 MHz DVB-T channel from a 100 ohm differential source and
brings it to a 36.125 MHz IF with a 1183.875 MHz LO, while it rejects the image at
1147.75 MHz across 32.125 to 40.125 MHz. It is a double-quadrature passive mixer of
sg13_lv devices on IHP SG13G2 at 1.2 V. RC polyphase filters make the RF and LO
quadrature, four PMOS IF amplifiers drive two four-stage IF polyphase filters with
staggered poles, and the two filters add into one differential output.

Every figure on this page names its run. "CI" means ``.ci/run`` on a clean clone of
commit b8dbe79 (2026-12-23), read from build/signoff/downconverter/spec/table.md and
values.csv and from the model bench's logs in build/signoff/downconverter/spec/model/.
The chain rows simulate every block from its schematic except the IF filters, which are
extracted from their drawn array (capacitance only).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - vdd, vss
     - Supply, 1.2 V (1.08 to 1.32 V), and ground
   * - rfp, rfn
     - RF input from a 100 ohm differential source, AC coupled on chip
   * - lop, lon
     - LO input from a 100 ohm differential source, +8 dBm nominal, at most +10 dBm
   * - outp, outn
     - Differential IF output, for a load of 2 pF in parallel with 10 kohm

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - Resistors and capacitors
   * - typical
     - tt
     - 1.2 V
     - 25 C
     - typical
   * - slow_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - slow_hot
     - ss
     - 1.08 V
     - 105 C
     - wcs
   * - fast_cold
     - ff
     - 1.32 V
     - -40 C
     - bcs

The LO is a sine at 1183.875 MHz. The gate bias follows the LO amplitude, so the switches
conduct for about a quarter of the LO period from +6 to +10 dBm (see the conduction curve
below).

Performance
-----------

Margin is the distance from the worst figure to the limit, in the limit's unit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Margin
     - Source
   * - Image rejection at 32.125 MHz IF, every corner, mismatch
     - at least 40 dB
     - 51.7 dB
     - slow_hot sample 2
     - 11.7 dB
     - schematic, IF filters extracted
   * - Image rejection at 36.125 MHz IF, every corner, mismatch
     - at least 40 dB
     - 50.7 dB
     - slow_hot sample 2
     - 10.7 dB
     - schematic, IF filters extracted
   * - Image rejection at 40.125 MHz IF, every corner, mismatch
     - at least 40 dB
     - 49.1 dB
     - slow_hot sample 2
     - 9.14 dB
     - schematic, IF filters extracted
   * - Image rejection at 32.125 MHz IF, typical, no mismatch
     - at least 48 dB
     - 79.1 dB
     - typical
     - 31.1 dB
     - schematic, IF filters extracted
   * - Image rejection at 36.125 MHz IF, typical, no mismatch
     - at least 48 dB
     - 76.4 dB
     - typical
     - 28.4 dB
     - schematic, IF filters extracted
   * - Image rejection at 40.125 MHz IF, typical, no mismatch
     - at least 48 dB
     - 81.6 dB
     - typical
     - 33.6 dB
     - schematic, IF filters extracted
   * - Image rejection, worst IF point, typical (stretch)
     - at least 55 dB
     - 76.4 dB
     - typical
     - 21.4 dB
     - schematic, IF filters extracted
   * - Conversion gain, IF voltage over available source voltage, worst IF point
     - at least -16 dB
     - -12.0 dB
     - slow_hot
     - 3.99 dB
     - schematic, IF filters extracted
   * - Supply power
     - at most 10 mW
     - 7.96 mW
     - typical
     - 2.04 mW
     - schematic, IF filters extracted
   * - Input 1 dB compression point
     - at least -20 dBm
     - -6.53 dBm
     - slow_cold
     - 13.5 dB
     - schematic, IF filters extracted
   * - Largest gate-to-channel voltage of any switch, LO at +10 dBm
     - at most 1.32 V
     - 0.754 V
     - slow_cold
     - 0.566 V
     - schematic, IF filters extracted
   * - Phase margin of the IF bias reference loop
     - at least 60 deg
     - 76.5 deg
     - fast_cold
     - 16.5 deg
     - schematic, IF filters extracted
   * - Model conversion gain against the transistors (model)
     - at most 1 dB
     - 0.464 dB
     - slow_cold
     - 0.536 dB
     - model
   * - Change of model image rejection over absolute R error of -20 to +20 percent (model)
     - at most 3 dB
     - 22.6 dB
     - fast_cold
     - missed by 19.6 dB
     - model
   * - Noise figure, estimate from .noise (stretch)
     - at most 22 dB
     - 19.8 dB
     - typical
     - 2.23 dB
     - schematic, IF filters extracted
   * - Gate-to-channel voltage read with the LO raised to +20 dBm
     - at least 1.32 V
     - 1.61 V
     - typical plo_dbm=20
     - 0.293 V
     - schematic, IF filters extracted
   * - Share of the LO period in which a switch's Vgs exceeds its model threshold
     - 22 to 28 %
     - 26.9 %
     - fast_cold
     - 1.1 %
     - schematic, IF filters extracted
   * - Smallest source-drain voltage of the IF amplifier input pairs
     - at least 0.25 V
     - 0.376 V
     - fast_cold
     - 0.126 V
     - schematic
   * - IF amplifier tail source-drain voltage above its saturation voltage
     - at least 0.05 V
     - 0.0906 V
     - slow_cold
     - 0.0406 V
     - schematic
   * - IF filter rejection, band minimum at the corner's own RC
     - at least 70 dB
     - 73.0 dB
     - slow_hot
     - 2.96 dB
     - extracted IF filters
   * - IF filter rejection, band minimum with the typical sheet resistance times 0.80
     - at least 70 dB
     - 82.0 dB
     - typical
     - 12.0 dB
     - extracted IF filters
   * - IF filter rejection, band minimum with the typical sheet resistance times 1.23
     - at least 70 dB
     - 72.7 dB
     - typical
     - 2.71 dB
     - extracted IF filters
   * - Filters A and B together over filter A alone, wanted sequence
     - 5.9 to 6.1 dB
     - 6.02 dB
     - typical
     - 0.0794 dB
     - extracted IF filters
   * - Share of the LO period in which an i-phase switch's Vgs exceeds its model threshold, LO alone at +6 dBm
     - 22 to 28 %
     - 27.2 %
     - fast_cold plo_dbm=6
     - 0.76 %
     - schematic, IF filters extracted
   * - Share of the LO period in which a q-phase switch's Vgs exceeds its model threshold, LO alone at +6 dBm
     - 22 to 28 %
     - 27.3 %
     - fast_cold plo_dbm=6
     - 0.73 %
     - schematic, IF filters extracted
   * - Share of the LO period in which an i-phase switch's Vgs exceeds its model threshold, LO alone at +10 dBm
     - 22 to 28 %
     - 26.5 %
     - fast_cold plo_dbm=10
     - 1.52 %
     - schematic, IF filters extracted
   * - Share of the LO period in which a q-phase switch's Vgs exceeds its model threshold, LO alone at +10 dBm
     - 22 to 28 %
     - 26.5 %
     - fast_cold plo_dbm=10
     - 1.46 %
     - schematic, IF filters extracted

Curves
------

Rejection and gain against IF, transistors, without mismatch (CI):

.. image:: datasheet_rejection.png

.. image:: datasheet_gain.png

Gain against input level at slow_cold, from the compression bench (CI):

.. image:: datasheet_compression.png

Band-minimum rejection from the model against a common scale of every rppd, with the
capacitors at each corner and no mismatch (CI, model bench):

.. image:: datasheet_spread.png

Switch conduction against LO level at typical. The +8 dBm point is CI's chain run, and the
+6 and +10 dBm points are the lower of the i and q switch in CI's lo_conduction runs:

.. image:: datasheet_conduction.png

Worst rejection without mismatch, model against transistors, one point a corner (CI):

.. image:: datasheet_model_vs_chain.png

The IF filter array as drawn (``make layout``):

.. image:: if_ppf_layout.png

The model
---------

filigree/model.py holds the chain's equations. The RF and LO filters are nodal solves of
their element values, which the model bench reads from each unit of the kit simulated at
the corner. The four RF phases (as their Norton form about the LO) and the eight IF nodes
are solved together over one LO period, switched by a conductance table of the switch and
driven by the LO filter's gate phasors, which gives each path's gain, phase and pole. The
IF amplifier is its open-circuit gain behind its output impedance, and the IF filters are
the nodal solve of filigree/ppf.py with the extracted array's wire capacitance. The bench
compares the model's gain at 36.125 MHz with one single-tone chain run at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model gain
     - Chain gain
     - Gain error
     - Model rejection, worst IF point
     - Spread over R x 0.80 to 1.20
     - rms rejection, kit sigma
     - Noise figure
   * - typical
     - -9.78 dB
     - -10.22 dB
     - 0.44 dB
     - 76.8 dB
     - 8.5 dB
     - 53.7 dB
     - 19.9 dB
   * - slow_cold
     - -9.17 dB
     - -9.63 dB
     - 0.46 dB
     - 78.3 dB
     - 20.6 dB
     - 53.3 dB
     - 18.5 dB
   * - slow_hot
     - -11.19 dB
     - -11.60 dB
     - 0.41 dB
     - 77.5 dB
     - 20.9 dB
     - 53.0 dB
     - 22.0 dB
   * - fast_cold
     - -8.66 dB
     - -9.10 dB
     - 0.43 dB
     - 79.8 dB
     - 22.6 dB
     - 54.5 dB
     - 17.9 dB

Mismatch in the model draws each switch's threshold and beta, each IF amplifier's gain and
each IF node's capacitance from the kit's mismatch models for the drawn sizes (the values
are in the model's Sigma class). It leaves out the mismatch of the RF, LO and IF filter
elements, which the split in doc/matching.rst puts at a median of 73.6 dB for the IF
filters and 76.5 dB for the RF and LO filters with lo_bias. At typical the model's rms
rejection is 53.7 dB, against a median of 58.2 dB and a worst of 51.4 dB in 16 chain
samples with the extracted IF filters (``make mismatch16``, 2026-12-22, with the RF and LO
filters' earlier poles and the earlier gate bias). The model reads about 0.4 dB of gain
above the transistors at every corner; the rest of that difference was not traced.

Longer runs
-----------

These make targets run outside CI, and their results are written in doc/:

.. list-table::
   :header-rows: 1

   * - Target
     - Result
   * - ``make mismatch16``
     - 16 samples of seed 11 at typical, extracted IF filter: 51.4 dB worst, 58.2 dB
       median (2026-12-22, doc/design_notes.rst)
   * - ``make split``
     - mismatch one block group at a time (doc/matching.rst)
   * - ``make crossings``
     - every block's shortest bench at the crossings and the LO at +6 and +10 dBm
       (doc/crossings.rst, 2026-12-22, before the gate bias followed the LO)
   * - ``make datasheet``
     - the curves on this page, from the build folder of a sign-off run

Open items
----------

signoff/pending lists what is not met. The model's rejection spread over R x 0.80 to 1.20
misses its 3 dB limit at every corner (8.5 dB at typical to 22.6 dB at fast_cold). At typical the RF filter's unequal
output admittance carries the LO's phase error into the image, and at the other corners the
sweep takes the IF filters outside the RC range they were placed for (doc/design_notes.rst,
Rejection spread over R, analysis). The 16-sample run was made before the RF and LO poles
moved and the gate bias changed; CI's four-sample mismatch rows are on the present design.
