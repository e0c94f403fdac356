# Corner drift after calibration

Each row is one run of `benches/records/drift.sp` on the whole circuit (transistors, the extracted
transconductor, the logic in d_cosim), written by `scripts/drift_record.py` (`make drift`). The run
calibrates in transient at its own corner, holds the code, and then runs `.ac` with fsel low at 0,
27 and 70 C at the corner's supply, and at 1.14, 1.2 and 1.32 V at the corner's temperature. The
drift is the change of fc from 0 to 70 C over its value at 27 C. The runs were made at revision
a1ccec2.

| run | code | fc at 0 C (kHz) | fc at 27 C (kHz) | fc at 70 C (kHz) | drift (ppm/K) | fc at 1.14 V (kHz) | fc at 1.2 V (kHz) | fc at 1.32 V (kHz) |
|---|---|---|---|---|---|---|---|---|
| typ, calibrated at 27 C | 11 | 100.49 | 100.13 | 99.33 | -165 | 99.90 | 100.13 | 100.52 |
| typ, calibrated at 0 C | 11 | 100.49 | 100.13 | 99.33 | -165 | 100.25 | 100.49 | 100.92 |
| typ, calibrated at 70 C | 12 | 102.19 | 101.81 | 101.03 | -163 | 100.83 | 101.03 | 101.38 |
| slow_cold, calibrated at 0 C | 26 | 99.45 | 99.10 | 98.43 | -146 | 99.45 | 99.67 | 100.06 |
| fast_hot, calibrated at 70 C | 2 | 101.33 | 100.84 | 99.93 | -198 | 99.21 | 99.46 | 99.93 |
