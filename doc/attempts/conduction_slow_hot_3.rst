Conduction at slow_hot with +6 dBm, attempt 3
=============================================

Change: the LO bank removed (switch width set to zero), to bound what any bank sizing can
reach.

Run: lo_conduction at slow_hot, 1220 MHz mode, LO at +6 dBm (2026-12-23, with the step
count of conduction then in use).

Result: 22.35 %, against 22.55 % for the 1220 MHz release without banks. Even without a
bank the row is met by less than 0.4 %, so the fix lies in the gate bias: a smaller drop
with a tighter tracking of the LO amplitude, so that fast_cold at +10 dBm stays below 28 %.
That is a redesign of lo_bias, which is not part of this release.
