Conduction at slow_hot with +6 dBm, attempt 2
=============================================

Change: every LO bank switch at half its width, which halves the junction and overlap
capacitance that the off units hang on the filter's nodes and gives the gates more LO.

Run: lo_conduction at slow_hot, 1220 MHz mode, LO at +6 dBm (2026-12-23, with the step
count of conduction then in use).

Result: 21.7 % against at least 22 %. Half the width would also double the largest bank
on-resistance, 8.0 ohm at slow_cold with the designed width (bank_stress), past its
10 ohm budget, so the change was not kept.
