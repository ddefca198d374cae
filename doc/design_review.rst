Design review
=============

The plan was reviewed twice before and during the first cut, and the first cut was then
reviewed on its netlists, benches and waveforms. Each finding below gives the failing
case, its severity, the fix that is in the design or the reason for none, and the row,
test or run that covers it. Rows are those of ``signoff run`` on the configurations in
signoff/; a make target is a run outside CI whose result is written here. The figures of
the first two tables are those of the first cut (schematic, 2026-12-22) unless a cell
names a later run. The third table gives the figures of the present design.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A resistor from vdd into the bias diode makes I = (vdd - V_SG)/R, 1.6 times
       higher at typical than at slow_cold. Sized for one corner, the other breaks
       10 mW or drives the input pair into triode.
     - high
     - I_ref = k vdd/R_ref with k = 2/3 and R_ref = 8 kohm, held by one feedback
       amplifier in if_bias, so that the output common mode I R_D follows vdd.
     - Rows if_pair_headroom (0.338 V worst, fast_cold), if_tail_headroom (0.119 V
       worst, slow_cold) and bias_loop_stability (77.8 deg worst, fast_cold).
       ``make r1`` prints pair and tail V_SD, output common mode (0.395 to 0.505 V)
       and IF section power (5.7 to 10.9 mW) at every corner.
   * - R2
     - Filter B fed in A's port order adds at 90 deg to A. The wanted falls 3 dB and
       the LO quadrature error adds, which leaves about 39 dB at the RC corners.
     - high
     - B takes qq as its i phase and -qi as its q phase (cells/downconverter.spice).
     - ``make r2``: chain at typical with the LO filter stage capacitors x 0.8 reads
       68.2, 68.8 and 66.9 dB (PASS, above 60 dB). Row if_ppf_in_phase reads
       6.021 dB for A and B over A alone.
   * - R3
     - Geometric pole spacing moves the band minimum by 5 to 7 dB over R x 0.80 to
       1.20, against the 3 dB of model_irr_spread.
     - medium
     - Poles placed for an equal band minimum by scripts/place_if_poles.py: 47.0,
       39.6, 26.3 and 31.2 MHz, 82.7 dB over R x 0.80 to 1.20 in the ideal loaded
       solve.
     - Rows if_ppf_rejection (75.6 dB worst, slow_hot), if_ppf_rejection_r080
       (82.7 dB) and if_ppf_rejection_r123 (75.5 dB), from the if_ppf_block bench
       with a four-phase drive. ``make r3`` runs it at typical. The model bench sweeps
       R x 0.80 to 1.20 in 41 steps for row model_irr_spread, which stays pending.
   * - R4
     - A 1 % error in one IF path leaves 52 dB, and sixteen small switches give about
       43 dB in the worst of four samples.
     - medium
     - Switches 24/0.2 um, R_D and R_deg 8 and 20 um wide, tails 450/0.5 um, and an
       LO of +8 dBm. The split below (R9) then moved the IF pole.
     - ``make split``: the switches alone gave 42.5 dB worst and 49.1 dB median of 16
       samples, the IF amplifiers 51.5 and 61.3 dB, the RF and LO filters 73.0 and
       76.5 dB, the IF filters 65.0 and 73.6 dB (doc/matching.rst).
   * - R5
     - A drop made from vdd or from the IF bias current moves conduction from 34 %
       to 16 % over the corners, while every other row still passes.
     - medium
     - lo_bias first took the drop as 0.41 of its threshold replica's voltage. It now
       sets vblo from a valley detector on the four LO phases, one PMOS Vsg above the
       deepest coupled gate, so the drop follows the LO level (R11).
     - Row conduction, 22 to 28 % at every corner, from the switch's own Vgs against
       its model threshold: 24.6 to 25.6 %. ``make r5`` runs chain at every corner.
   * - R6
     - lo_stress saved no switch nets, so its measure failed at every corner, and the
       negative swing can be the larger one.
     - medium
     - lo_stress saves all RF, LO and IF nets and takes the largest gate-to-net
       voltage of either sign over every switch.
     - Row gate_stress, 0.560 to 0.657 V. Row gate_stress_detects reads 1.661 V with
       the LO at +20 dBm, above 1.32 V. ``make r6`` runs both.
   * - R7
     - Faults aimed at mismatch rows rerun 16 chain runs each and take CI past 30
       minutes.
     - medium
     - The circuit faults aim at rows of one run or of the model: swapped_lo_pair at
       uhf_ch21_rejection (the shortest chain run), unrotated_filter_b at
       model_gain_agreement, lo_bank_bit_swapped at lo_phase_error_typical (the tuning
       bench), and the layout fault at LVS of if_ppf.
     - The whole ``.ci/run`` with its four planted faults took 2341 s on 8 cores, of
       which the faults 253 s (2026-12-23, README).
   * - R8
     - The filter's output resistance alone sets about 20 dB of noise figure, and a
       .noise of the IF section leaves the front end out.
     - low
     - IF amplifier gain of 12 dB ahead of filters of 1 to 2.7 kohm, and the
       front-end term printed apart.
     - Stretch row noise_figure: 20.5 dB, of which the front-end term is 17.6 dB and
       the IF section 17.4 dB (``make r8``). The figure is an estimate from .noise
       with the front-end term added by hand. It treats the four IF ports as
       uncorrelated, so noise that reaches them from the RF side, as the signal does,
       can read up to 3 dB low in the front-end term.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - conduction_pct was printed but gated by no row, so a bias generator that
       misses quarter-period conduction passes every row.
     - medium
     - Row conduction holds 22 to 28 % at every corner, read from the switch's Vgs
       against its own model threshold, not against the replica.
     - Row conduction, 24.6 to 25.6 %.
   * - 2
     - The rejection rows run the schematic filter, so a drawn array whose wiring
       loads one phase more than the others is never gated.
     - high
     - A configuration of kind analog for if_ppf, with DRC, LVS and extraction, and
       the chain run with the extracted filter at every corner and with mismatch.
     - signoff/if_ppf.toml (kind analog): zero DRC errors and an LVS match, and every
       row of signoff/downconverter.toml runs the extracted filter.
   * - 3
     - "Available source voltage" can mean the EMF or half of it. The matched
       reading hides 6 dB of gain and reads the noise figure 6 dB low.
     - high
     - Gain is the differential IF voltage over the source's open-circuit EMF in
       chain, compression and noise, and in the README.
     - Rows conversion_gain (-13.6 dB worst, slow_hot) and noise_figure; the chain
       post script's tests use the EMF.
   * - 4
     - At fast_cold the filter RC is already low, and a further R x 0.80 puts the
       ideal band minimum at 51.3 dB against 82.7 dB about typical, a 31 dB spread
       against the 3 dB row (ideal filter with the poles of cells/if_ppf_values.json).
     - medium
     - R error is taken about the typical R and C at every corner, and only the
       other parameters come from the corner.
     - The model bench takes R about its typical value with C at the corner (row
       model_irr_spread, pending after three recorded attempts).

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - A held-out run of 16 samples at typical gave 40.9 dB worst and 49.6 dB median,
       under 1 dB above the 40 dB rows.
     - high
     - The split put the switches first. Their error reaches the image through the
       IF node's pole near 40 MHz, so the 1 pF hold capacitor was removed and the IF
       input pair halved to 352/0.2 um (doc/design_notes.rst, attempt 1).
     - 16 samples of seed 11, schematic filter: 51.0 dB worst and 57.2 dB median at
       typical, 50.8 and 56.7 dB at slow_hot. ``make mismatch16``, extracted filter, typical:
       51.4 dB worst and 58.2 dB median (2026-12-22). Rows irr_32/36/40_mismatch, four samples at every corner on the
       extracted filter: 49.1 dB worst, at slow_hot sample 2 (2026-12-23).
   * - R10
     - More degeneration costs 3.75 dB of gain, power or pair headroom.
     - medium
     - Not used. R_deg stays at 42 ohm.
     - Rows conversion_gain (-12.0 dB worst, slow_hot) and if_pair_headroom (0.376 V worst, fast_cold).
   * - R11
     - Wider switches starve conduction while the drop is a fixed fraction of the
       replica voltage, and ΔL sets a floor that W does not lower.
     - high
     - The switches were not widened. The drop now follows the LO: a valley detector on
       the four LO phases sets vblo one PMOS Vsg above the deepest coupled gate, below
       the threshold replica (doc/design_notes.rst, LO gate bias from a valley detector).
     - Row conduction at +8 dBm (23.5 to 26.9 % at the four corners), and rows conduction_i/q_lo_6dbm and
       _10dbm at typical, slow_cold and fast_cold (24.3 to 27.3 %). Before the detector,
       ``make crossings`` read 14.0 % at +6 dBm and 30.7 % at +10 dBm (typical,
       2026-12-22, doc/crossings.rst).
   * - R12
     - Split layout units fail LVS and shift the staggered poles.
     - high
     - One drawn device for each schematic device, B at A's point reflection, series
       wire resistance equal across phases and printed by scripts/draw_if_ppf.py
       (doc/if_ppf_layout.rst).
     - ``signoff run signoff/if_ppf.toml``: zero DRC errors, LVS match of 64 devices,
       row if_ppf_rejection on the extracted filter (73.0 dB worst, rc_high). Every row of
       signoff/downconverter.toml runs the extracted filter.
   * - R13
     - A mismatch-included model spread hides the 10 dB move of rejection over RC.
     - high
     - The model bench takes its spread without mismatch, every rppd scaled together
       about its typical value with the capacitors at the corner, and prints the rms
       rejection with the kit's sigma beside it, with no limit.
     - Row model_irr_spread (8.5 dB at typical to 22.6 dB at fast_cold), still unmet and pending. Model rms rejection
       at typical 53.7 dB against the 16-sample median of 58.2 dB. Tests at sigma x 0,
       1 and 2 in tests/test_model.py.
   * - R14
     - With the LO off the IF nodes floated, and every transient bench started from
       ngspice's transient fallback.
     - low
     - 200 kohm from each IF node to vcm in the mixer, and abstol of 3 pA
       (doc/design_notes.rst).
     - The full ``signoff run`` notes no transient operating point in chain,
       compression, lo_stress or noise.
   * - R15
     - bias_loop loaded the amplifiers with resistors and capacitors.
     - low
     - The bench takes vcm from lo_bias and loads the amplifiers with if_ppf and the
       output load.
     - Row bias_loop_stability (76.5 deg worst, fast_cold); ``make crossings``: 75.1 to 82.5 deg.
   * - R16
     - The noise estimate's front-end term treats the four IF ports as uncorrelated.
     - medium
     - The model's noise figure takes the source's share of each IF node's noise once,
       through the chain's own gain, and the rest of the node's noise as its own.
     - Model bench at typical: 19.89 dB with the source correlated,
       19.86 dB with every node uncorrelated; stretch row noise_figure
       19.8 dB at typical from the noise bench.

Review of the release
---------------------

The 1220 MHz release was reviewed on its netlists, benches and waveforms, with 16 held-out
mismatch samples at typical and at slow_hot and an independent least-squares tone fit.
In the last column of this table and the next, "CI" is the ``.ci/run`` of commit c4aea28 on a
clean clone (2026-12-23, README).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - if_op biased the IF amplifiers from an ideal vdd/4 divider and loaded them with
       stand-ins.
     - medium
     - if_op takes vcm from lo_bias with the LO running and loads the amplifiers with
       if_ppf and the output load, as bias_loop does.
     - Rows if_pair_headroom and if_tail_headroom at every corner (0.359 V worst pair V_SD at fast_cold, 0.120 V worst tail margin at slow_hot, CI); tests in
       tests/test_if_benches.py.
   * - R18
     - lo_stress read the gates before the gate bias had settled.
     - low
     - lo_stress runs 0.5 us, reads the last 100 ns at 21 steps a LO period, and prints the
       drift of its figure from the 100 ns before (Design notes, CI time).
     - Rows gate_stress (0.568 V worst, slow_cold, CI) and gate_stress_detects (1.443 V at +20 dBm, CI).
   * - R19
     - The conduction rows at +6 and +10 dBm left out slow_hot, where the 22 % bound is
       reached.
     - medium
     - The four rows run at every corner. With the tuned LO filter, slow_hot at +6 dBm
       reads below 22 %, and three attempts on the bank did not close it (Design
       notes, "Conduction below 22 % at slow_hot with +6 dBm").
     - Rows conduction_i/q_lo_6dbm and _10dbm at every corner (+10 dBm 23.5 to 26.8 %, +6 dBm 20.5 % at slow_hot, CI), the +6 dBm rows
       pending with their best figures.
   * - R20
     - The layout document quoted the script's estimate, not the extracted spread.
     - low
     - scripts/if_ppf_spread.py reads the extracted netlist of the if_ppf block bench
       and checks every phase-to-phase spread against 0.3 % of its stage capacitor.
     - ``make test`` runs it after the sign-off (largest spread 1.98 fF against a bound
       of 8.74 fF, doc/if_ppf_layout.rst); tests/test_if_ppf_spread.py.
   * - R21
     - A fresh clone stopped at ``import gdstk``, and the README no longer said what
       SIGNOFF PASS means.
     - medium
     - scripts/setup.sh installs make and the Python packages and checks the tools and
       the kit; .ci/run calls it. The README names the set-up command and says that
       only SIGNOFF PASS is signed off.
     - .ci/run on a clean clone of commit c4aea28 with an empty HOME, which installs what it uses through scripts/setup.sh (2026-12-23).
   * - R22
     - The porting note, this table and the datasheet described an earlier design.
     - medium
     - All three were rewritten for the tuned design, with every figure naming its run.
     - doc/porting_note.rst, doc/datasheet.rst and this table.
   * - R27
     - The model's rms rejection read 53.7 dB at typical, about 6 dB below what 16
       held-out samples imply (median 61.4 dB less 1.6 dB).
     - medium
     - The model took the IF amplifier's input-device length term from gm as the root
       of beta (0.2 % for 2 nm), where a one-device run gives 0.032 %. The term is now
       measured at the corner (Matching, "The model's rms rejection").
     - Model bench: rms rejection 55.6 dB at typical (CI), 0.4 dB below the median of 16
       chain samples less 1.6 dB (57.6 dB, ``make mismatch16``, 2026-12-23, doc/matching.rst).

Review of the UHF mode plan
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - Bank switches at the LO filter's bias cannot reach 10 ohm and forward-bias when
       off.
     - high
     - The LO filter is biased from a replica one switch Vgs below vdd (vf, near vcm)
       with the gates AC coupled through 5 pF; off units' inner nodes sit at 0.65 vdd.
       Split units were ruled out (Design notes, "Split bank units ruled out").
     - bank_stress rows at slow_cold with +6 dBm and at ff, 1.32 V, 105 C with +10 dBm
       (gate-to-channel 1.170 V worst at ff, 1.32 V, 105 C; on-resistance 8.02 ohm worst at slow_cold; lowest junction voltage 0.036 V, slow_cold, CI); tests/test_bank_stress.py.
   * - R24
     - A larger AC coupling slows the gates' DC and breaks the conduction row.
     - high
     - 5 pF with 4.5 kohm from a low-impedance vblo, the filter's DC through 0.8 kohm from
       a low-impedance vf, and the detector ahead of the gate coupling; the gates settle
       within 1 mV in 253 ns at worst (Design notes, Gate bias settling after the LO
       starts), and lo_conduction prints the i and q gates' drift beside vblo's.
     - Conduction rows at the 1220 MHz mode and at channels 21 and 69 (gate drift 0.17 mV or less from 0.4 to 0.5 us, 2026-12-24); ``make settling``.
   * - R25
     - UHF rows at every corner and under mismatch take CI to about 53 minutes.
     - high
     - CI runs channel 45 at typical, 21 at slow_hot and 69 at fast_cold, and the
       tuning bench at every corner. The 49-channel sweep and the UHF mismatch runs are
       make targets, and the model gives rejection and gain against channel.
     - CI wall time in the README: 1914 s on 8 cores (2026-12-25), within the 35 minutes, with two transients a chain run (R37).
   * - R26
     - A least-error code table lands on a zero of the equal-ripple error and loses the
       corners.
     - medium
     - scripts/band_table.py keeps for every setting the code with the smallest worst
       LO gate phase error over .ac runs at RC x 0.80, 1.00 and 1.23.
     - Rows lo_phase_error_typical and lo_phase_error (tuning bench, every corner,
       0.463 deg at typical and 0.778 deg worst at fast_cold, CI); tests/test_tuning.py; fault lo_bank_bit_swapped.

Review of the gate drive and bank plan
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R28
     - Matching fell by 7 dB at slow_hot with the tuned filters.
     - high
     - The gate bias was redesigned (PTAT reference, threshold replica, detector ahead of
       the gate coupling), so the gates settle before the window and conduction sits at
       24 to 26 % at every corner. The split at slow_hot puts the loss in the switches and
       the IF section; the RF and LO filters with their banks read above 71 dB alone
       (Matching, "The split with the banks and the settled gate bias").
     - ``make mismatch16``: worst 53.1 dB and median 58.7 dB at typical, 53.0 and 58.5 dB
       at slow_hot; ``make split`` at slow_hot (2026-12-24, doc/matching.rst).
   * - R29
     - The FFT window opened while the gates still settled.
     - high
     - lo_bias drives vblo and vf from low-impedance loops and the gate network's slowest
       mode is near 40 ns, so the gates settle within 1 mV in 253 ns at worst. chain_post.py
       prints the rejection over the window's second half and its change.
     - irr_late_change_db on every chain run; -0.003 dB on the worst sample of ``make
       mismatch16`` at slow_hot, -0.004 dB at channel 21, slow_hot, +10 dBm (2026-12-24);
       ``make settling`` (datasheet, Bias settling).
   * - R30
     - Conduction spanned more than its window over the corners and LO levels.
     - medium
     - The threshold replica is a switch at the current of its model threshold with its
       source at vcm, from a PTAT reference, and a PTAT level shift in rppd that does not
       move with the RC corner (Design notes, Gate bias tracking over the corners).
     - Conduction rows at +6 and +10 dBm at every corner and at channels 21 and 69 (CI).
       At the four crossings outside CI conduction reads 23.1 to 25.4 % in the chain
       (``make crossings``, 2026-12-25, doc/crossings.rst).
   * - R31
     - The LO bank junctions forward-bias at the slow corners with +10 dBm, where no row
       looked, because vf does not follow the LO.
     - high
     - Rows at slow_cold and slow_hot with +10 dBm. No bank arrangement meets the junction
       and the 10 ohm on-resistance at one vf without losing gate amplitude. A vf floor
       loop that meets both was built and measured, but it lifts vf after the LO starts and
       slows the gates' settling from 245 to 525 ns, so it was not kept (Design notes, "A vf
       floor that follows the LO, built and not kept").
     - Rows bank_junction_slow_cold_10dbm (-0.101 V, 1.4e-16 A forward) and
       bank_junction_slow_hot_10dbm (-0.066 V, 7.5e-12 A forward), pending after three
       recorded attempts (bank_stress, CI); tests/test_bank_stress.py.
   * - R32
     - Rejection falls by 11 dB at +10 dBm for a cause not traced.
     - medium
     - At typical the fall was the gate bias settling in the window and is gone with the
       settled bias. At +10 dBm the chain at 16 steps a LO period reads 72.4 dB at typical
       (75.5 dB at 50 steps) and 66.1 dB at slow_hot. Those readings depend on the time step
       and are not properties of the circuit (doc/crossings.rst, LO level).
     - Row irr_typical_10dbm (CI); ``make crossings`` (doc/crossings.rst, LO level); ``make
       mismatch16-10dbm`` (doc/matching.rst).
   * - R37
     - The CI-time levers save too little.
     - medium
     - The chain reads its three IF points from two three-tone transients in place of
       three, with the same figures, and lo_stress, bank_stress and the model bench read
       the settled bias after 0.5 us. The bank resistors cannot be halved while each off
       gate follows its own node, and shared RF gates cost 3.7 dB of rejection (Design
       notes, "CI time" and "Bank resistors and the chain's time").
     - CI wall time in the README: 1914 s (31.9 minutes) on 8 cores, the .ci/run of commit 88eccd1 (2026-12-25).
   * - R38
     - Detectors starved at slow_cold under mismatch, so no conduction and 39.5 dB at +6 dBm.
     - high
     - Cascode-matched fold sink, shift and divider recentred (Design notes, "Valley
       detectors starved at slow_cold under mismatch").
     - Rows irr_mismatch_slow_cold_6dbm and conduction_i/q_mismatch_slow_cold (CI).
