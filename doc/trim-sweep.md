# Trim sweep

Written by make sweep-trim (tools/trimtable.tcl) from signoff sim of the mapdc bench, with
the core extracted from its layout and the ladder and latch as schematics, at the 16 trim
codes on every corner and point of the map rows.

| corner | temperature | vdda | codes that meet every map row | codes with entropy of 0.5 bit or more | best entropy (bit), at code | codes without a value |
|---|---|---|---|---|---|---|
| tt | 0 C | 0.55 V | none | 3 | 0.5432, at 3 | none |
| tt | 0 C | 0.65 V | none | 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11 | 0.5882, at 5 | none |
| tt | 70 C | 0.55 V | none | none | 0.0818, at 4 | none |
| tt | 70 C | 0.65 V | none | none | 0.2997, at 1 | none |
| ss_cold | 0 C | 0.55 V | none | none | 0.3488, at 14 | 0, 1 |
| ss_cold | 0 C | 0.65 V | none | 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15 | 0.5882, at 8 | none |
| ss_cold | 70 C | 0.55 V | none | none | 0.2360, at 6 | none |
| ss_cold | 70 C | 0.65 V | none | 1, 2, 3, 4, 5, 6, 7, 8 | 0.5196, at 8 | none |
| ff_hot | 0 C | 0.55 V | none | none | 0.4070, at 5 | none |
| ff_hot | 0 C | 0.65 V | none | 0, 1, 2, 3 | 0.5046, at 0 | none |
| ff_hot | 70 C | 0.55 V | none | none | 0.0078, at 0 | none |
| ff_hot | 70 C | 0.65 V | none | none | 0.2362, at 13 | none |
