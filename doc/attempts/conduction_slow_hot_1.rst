Conduction at slow_hot with +6 dBm, attempt 1
=============================================

Change: none. The tuned LO filter as designed, bank switches 16 um a unit with their gates
through 200 kohm and a gate-to-unit capacitor in stage 1, gates AC coupled through 5 pF
and 36 kohm from vblo.

Run: lo_conduction at slow_hot, 1220 MHz mode, LO at +6 dBm (2026-12-23, with the step
count of conduction then in use).

Result: 20.95 % against at least 22 %. The CI run of 2026-12-23 with the interpolated
reading gives 20.54 % (i) and 20.73 % (q).
