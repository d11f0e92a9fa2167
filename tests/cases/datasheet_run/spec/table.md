| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| latched N against the N of the ring periods | at most 1.5 | 0.51 | counts | tt | 0.15 | 0.51 | met on the schematic |
| reference ring at code 31 | at least 200 | 224.4 | MHz | ss temp=105 vdd=1.71 | 224.4 | 243 | met on the schematic |
| count-derived shift against the measured period, up to 1 % | at most 0.08 | 0.0274 | % points | ff shift_pct=1.0 | 0.0017 | 0.0274 | met on the schematic |
| N1 after trim, every mismatch sample | at least 90, at most 110 | 109.5 | counts | ss temp=27 vdd=1.8 sample 1 | 90.46 | 109.5 | met on the schematic |
| zero-shift N of the model against the transistors | at most 4 | 4.5 | counts | ff | 0.4 | 4.5 | missed on the schematic |
| outputs unknown after reset | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| worst setup slack | at least 0 | 0.123 | ns | tt | 0.123 | 0.123 | met |
| power-down current | at most 10 | 1.47 | uA | ff temp=105 vdd=1.89 | 1.47 | 1.47 | met on the schematic (stretch) |
| three-sigma spread of N | at most 1 |  | counts |  |  |  | not measured (stretch) |
| fastest reference period with low passives, above the timed period | at least 0 | 3.113 | % | ss passives_low=1 temp=-20 vdd=1.89 | 3.113 | 25.67 | met on the schematic |
