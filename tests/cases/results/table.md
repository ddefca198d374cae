| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Image rejection at 36.125 MHz IF, typical, no mismatch | at least 48 | 76.503 | dB | typical | 76.503 | 76.503 | met on the schematic |
| Conversion gain, worst IF point | at least -16 | -13.731 | dB | slow_hot | -13.731 | -10.867 | met on the schematic |
| Share of the LO period above threshold, +6 dBm | at least 22, at most 28 | 20.54 | % | slow_hot plo_dbm=6 | 20.54 | 27.496 | missed on the schematic, pending |
