# Trim sweep

Written by make sweep-trim from signoff sim of the mapdc bench (schematic).

| corner | temperature | vdda | codes that meet every map row | worst range margin over the codes (mV) |
|---|---|---|---|---|
| tt | 0 C | 0.55 V | 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15 | 5.349 |
| tt | 0 C | 0.65 V | 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15 | 37.788 |
| tt | 70 C | 0.55 V | none | -13.071 |
| tt | 70 C | 0.65 V | 0, 1, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15 | 5.352 |
| ss_cold | 0 C | 0.55 V | none | -9.769 |
| ss_cold | 0 C | 0.65 V | 15 | 27.01 |
| ss_cold | 70 C | 0.55 V | none | -16.625 |
| ss_cold | 70 C | 0.65 V | 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15 | 13.014 |
| ff_hot | 0 C | 0.55 V | 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15 | 8.898 |
| ff_hot | 0 C | 0.65 V | 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15 | 27.642 |
| ff_hot | 70 C | 0.55 V | none | -14.743 |
| ff_hot | 70 C | 0.65 V | 7, 8, 9, 10, 11, 12, 13 | -3.126 |
