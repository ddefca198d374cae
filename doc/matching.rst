Matching
========

Image rejection under mismatch is set by the four IF paths ahead of the IF filters. An
error δ in one path puts about δ/4 of the image into the wanted sequence, and nothing
downstream removes it. This page records how the error was split between the blocks, what
was changed, and the 16-sample runs that judge the result. Every figure here is from the
chain bench at the corner named, on the schematic, with the kit's mismatch models.

Split by block group
--------------------

``make split`` runs ``scripts/mismatch_split.py`` once for each group. The script copies
the project into ``build/mismatch_split/``, sets ``mm_ok=0`` on every kit device outside
the group, and runs the chain at typical with 16 samples of seed 11 (samples 110001 to
110016, which CI does not use). The same seed draws the same values for each device in
every group, so the groups can be compared sample by sample.

The split was run on the first cut (1 pF IF hold capacitor in each mixer, 704/0.2 um IF
input pair) on 2026-12-22. The figure is the worst IF point of each sample.

.. list-table::
   :header-rows: 1

   * - Mismatch in
     - Worst of 16
     - Median
   * - Switches (mixer)
     - 42.5 dB
     - 49.1 dB
   * - IF amplifiers and if_bias
     - 51.5 dB
     - 61.3 dB
   * - RF and LO filters and lo_bias
     - 73.0 dB
     - 76.5 dB
   * - IF filters (schematic)
     - 65.0 dB
     - 73.6 dB

The nominal chain reads 76.2 dB, so the RF and LO filters add nothing that the chain can
see. The switches alone reproduce the whole held-out result of the first cut (worst
40.9 dB, median 49.6 dB with every block mismatched), and are the group to redesign.

Sensitivity of one device
-------------------------

To choose the change, one device at a time was made 2 nm longer (one sigma of the kit's
length mismatch) in a single two-tone run at typical, wanted at 36.125 MHz and image at
40.125 MHz. The leak is the change of the image-to-wanted phasor at the output.

.. list-table::
   :header-rows: 1

   * - Design
     - Device
     - Leak, one sigma
   * - First cut
     - One switch
     - -67.9 dB
   * - Hold capacitor removed
     - One switch
     - -73.4 dB
   * - Hold capacitor removed, IF pair at half width
     - One switch
     - -82.6 dB
   * - Hold capacitor removed, IF pair at half width
     - One IF input device
     - -71.2 dB
   * - Hold capacitor removed, IF pair at half width
     - One IF tail device
     - -80.4 dB

The switch leak follows the pole of the IF node. That node is charged through the RF
filter and a switch for half of each LO period and carries the hold capacitor and the IF
pair's gate and Miller capacitance, about 3.9 pF a side in the first cut, which puts the
pole near 40 MHz. A change of R_on then moves the path's gain and phase at the IF almost
one for one. Without the hold capacitor and with the pair at half width the node carries
about 1 pF and the pole moves well above the band. The IF input device is then the
largest single term. Its current is fixed by its own tail, so its threshold does not
reach the gain, but its length does, through gm.

These single runs are a design aid and are not repeated in CI.

The model's rms rejection
-------------------------

The model bench gives the rms rejection over mismatch at the kit's sigma, from each path's
sensitivities to the threshold, mobility and length of its devices. For a leak summed from
many small errors, the median sample reads about 1.6 dB above the rms figure. On the
1220 MHz release the model gave 53.7 dB at typical, while 16 held-out chain samples gave a
median of 61.4 dB, so the model stood about 6 dB low.

The overstated term was the IF input device's length. The model took its gm as the root of
beta, so that 2 nm of length moved the path by 0.2 %, while a one-device run moves it by
0.032 %. The amplifier terms are now taken from .ac runs
of the amplifier at the corner with one device one sigma off (an input device and a tail
2 nm longer, a load and the degeneration one sigma of resistance higher). The model then gives a leak of
-71.4 dB for one input device at one sigma against the chain's -71.2 dB above.

The switch terms were checked the same way, in single runs at typical with one device
changed (wanted at 36.125 MHz, image at 40.125 MHz):

.. list-table::
   :header-rows: 1

   * - Change of one switch
     - Chain
     - Model
   * - 20 nm longer
     - -62.2 dB
     - -60.7 dB
   * - Threshold 17.8 mV higher
     - -52.3 dB
     - -52.8 dB
   * - 2 nm longer (one sigma)
     - -79.7 dB, at the run's floor
     - not read

A longer switch conducts slightly more at low Vgs and slightly less at high Vgs (reverse
short-channel effect): the kit's table for a 2 nm longer switch reads +3.3 % of
conductance at Vgs 0.30 V, +2.3 % at 0.40 V, +0.9 % at 0.50 V and -0.3 % at 0.80 V. The
model takes a second conductance table of the longer switch for this term. Splitting the IF
node's capacitance into its Miller part at each frequency and solving the whole RF network
in place of its Norton equivalent each moved the leaks by 1 dB or less, and the gate
waveform's harmonics sit 45 dB below the fundamental, so neither was kept.

On the release's cells the model's rms rejection rose from 53.7 to 57.7 dB (median of 32
model samples 60.3 dB), against 59.8 dB from the held-out median. With the tuned RF and LO
filters at the 1220 MHz code the model bench reads 55.6 dB at typical (median of 32 model
samples 58.5 dB) and 53.5 dB at slow_hot (median 56.6 dB) in CI. ``make mismatch16`` on the
tuned design gives a median of 57.6 dB at typical (table below), which less 1.6 dB is
56.0 dB, so the model's rms figure stands 0.4 dB below it, within 2 dB. The release's own
16 samples of seed 11 read 51.4 dB worst and 58.2 dB median at typical (2026-12-22), so the
tuned filters cost about 0.6 dB of median there.

16-sample runs of the tuned design
----------------------------------

``make mismatch16`` and ``make mismatch-uhf`` run the chain with mismatch in every block,
16 samples of seed 11 (which CI does not use), at typical and at slow_hot. The figure is
the worst IF point of each sample.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Worst of 16
     - Median
   * - 1220 MHz release, held out
     - typical
     - 53.8 dB
     - 61.4 dB
   * - 1220 MHz release, held out
     - slow_hot
     - 52.3 dB
     - 59.1 dB
   * - 1220 MHz mode, tuned design, 16 steps a LO period (``make mismatch16``, 2026-12-23)
     - typical
     - 50.0 dB
     - 57.6 dB
   * - 1220 MHz mode, tuned design, 16 steps a LO period (``make mismatch16``, 2026-12-23)
     - slow_hot
     - 48.0 dB
     - 55.6 dB
   * - Channel 21, 21 steps a LO period (``make mismatch-uhf``, 2026-12-23)
     - typical
     - 53.3 dB
     - 59.9 dB
   * - Channel 21, 21 steps a LO period (``make mismatch-uhf``, 2026-12-23)
     - slow_hot
     - 51.2 dB
     - 58.4 dB

The release's figures come from the review's held-out seeds; the others from seed 11. Every
sample of every run holds the 40 dB row. At slow_hot the model's rms figure, 53.5 dB, stands
0.5 dB below the 16-sample median less 1.6 dB (54.0 dB).

The split with the banks and the settled gate bias
--------------------------------------------------

The runs below are on the redesigned gate bias (Design notes, Gate bias settling after the
LO starts), with the RF and LO banks in place, at the 1220 MHz mode with +8 dBm unless named,
16 samples of seed 11 each (2026-12-24). The groups are those of ``make split``, each run as
``scripts/mismatch_split.py GROUP --corner slow_hot`` with two cores. The group runs take the
IF filter from its schematic, and the runs with every block mismatched take the extracted
array. The chain reads 73.9 dB at slow_hot without mismatch. These runs predate the gate
bias's cascode-matched fold sink and recentred shift (Design notes, "Valley detectors starved
at slow_cold under mismatch") and were not repeated on it. With it, CI's four samples read
49.3 dB worst over every corner at +8 dBm and 48.8 dB at slow_cold with +6 dBm (the .ci/run
of commit 88eccd1, 2026-12-25).

.. list-table::
   :header-rows: 1

   * - Mismatch in
     - Corner
     - Worst of 16
     - Median
   * - Switches (mixer)
     - slow_hot
     - 51.7 dB
     - 60.8 dB
   * - RF filter with its bank (rf_ppf)
     - slow_hot
     - 72.1 dB
     - 72.7 dB
   * - LO filter with its bank and lo_bias
     - slow_hot
     - 71.4 dB
     - 72.6 dB
   * - IF section (if_amp, if_bias, if_ppf)
     - slow_hot
     - 50.0 dB
     - 58.2 dB
   * - Every block (``make mismatch16``)
     - typical
     - 53.1 dB
     - 58.7 dB
   * - Every block (``make mismatch16``)
     - slow_hot
     - 53.0 dB
     - 58.5 dB
   * - Every block, LO at +10 dBm (``make mismatch16-10dbm``)
     - slow_hot
     - 54.1 dB
     - 59.3 dB

The switches' run was made earlier the same day on the same cells, with the channel given as
``--fch-mhz 1220``. The RF and LO filters with their banks stay within 2 dB of the chain's
nominal figure in every sample, so the banks' own mismatch is not what the tuned design lost.
The IF section is now the largest contributor, ahead of the switches, and the two together
give the whole result. Their leaks add as phasors, so a sample can read lower with one group
than with every block (sample 110007 reads 50.0 dB with the IF section alone and 55.6 dB with
every block). The gate bias redesign brought the switches back from 47.0 dB worst (the same
split on the earlier gate bias) to 51.7 dB, and with it both 16-sample runs over the 50 dB
worst and 58 dB median that the design holds against the 40 dB rows. The IF amplifiers were
not changed. At +10 dBm the larger gate overdrive lowers the switches' share, and the run
reads 1.1 dB higher at worst than at +8 dBm. Its nominal run reads 66.5 dB at the chain's
16 steps a LO period. That reading depends on the time step and is not a property of the
circuit.

Every sample's reading over the second half of its window agrees with its whole within
0.1 dB in the three runs with every block mismatched. The worst samples read -0.003 dB
(slow_hot, sample 110014), -0.00 dB (typical, sample 110014) and +0.01 dB (+10 dBm, sample
110012), so the gate bias has settled before the window opens.
