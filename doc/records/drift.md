# Corner drift after calibration

Each row is one run of `benches/records/drift.sp` on the whole circuit (transistors, every drawn
cell extracted, the logic in d_cosim), written by `scripts/drift_record.py` (`make drift`). The run
calibrates in transient at its own corner, holds the code, and then runs `.ac` with fsel low at 0,
27 and 70 C at the corner's supply, and at 1.14, 1.2 and 1.32 V at the corner's temperature. The
drift is the change of fc from 0 to 70 C over its value at 27 C. The runs were made at revision
1ff9823, the first row at 5572c38, which differs from it only in documents.

| run | code | fc at 0 C (kHz) | fc at 27 C (kHz) | fc at 70 C (kHz) | drift (ppm/K) | fc at 1.14 V (kHz) | fc at 1.2 V (kHz) | fc at 1.32 V (kHz) |
|---|---|---|---|---|---|---|---|---|
| typ, calibrated at 27 C | 11 | 100.67 | 100.31 | 99.53 | -162 | 100.09 | 100.31 | 100.70 |
| typ, calibrated at 0 C | 11 | 100.67 | 100.31 | 99.53 | -162 | 100.42 | 100.67 | 101.10 |
| typ, calibrated at 70 C | 12 | 102.37 | 101.99 | 101.22 | -161 | 101.02 | 101.22 | 101.57 |
| slow_cold, calibrated at 0 C | 25 | 99.11 | 98.78 | 98.12 | -143 | 99.11 | 99.34 | 99.73 |
| fast_hot, calibrated at 70 C | 2 | 101.01 | 100.53 | 99.62 | -198 | 98.91 | 99.16 | 99.62 |
