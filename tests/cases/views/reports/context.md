# Timing in context

A case of the context bench's report, with figures chosen for the datasheet tests.

| cell | corner | input | STA fastest (%) | STA slowest (%) | derate | STA fastest, derated (%) | STA slowest, derated (%) |
|---|---|---|---|---|---|---|---|
| xor2_case_1 | typ | A | 4.1 | 9.0 | 1.00 | 4.1 | 9.0 |
| xor2_case_1 | typ | B | 3.2 | 8.5 | 1.00 | 3.2 | 8.5 |
| xor2_case_1 | slow | A | 5.0 | 12.9 | 1.00 | 5.0 | 12.9 |
| xor2_case_1 | slow | B | 4.4 | 11.0 | 1.00 | 4.4 | 11.0 |
| xor2_dual_1 | typ | A | -3.0 | 40.1 | 1.12 | -1.5 | 44.2 |
| xor2_dual_1 | typ | B | -14.2 | 2.0 | 1.12 | -9.6 | 13.0 |
| xor2_dual_1 | slow | A | -2.0 | 60.3 | 1.21 | 0.5 | 70.8 |
| xor2_dual_1 | slow | B | -17.0 | -1.0 | 1.21 | -10.1 | 9.9 |
