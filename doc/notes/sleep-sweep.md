# Sleep current over temperature and the cell's range

The sleep bench (one sample, then the mean cell current from 200 to 300 us after on falls,
checked against the next 100 us, gmin 1e-15) was run at the fast corner over 0, 27 and 70 C and
a cell of 1.45, 2.2 and 2.8 V by `make sleep-sweep` at commit 38826df (extracted core with its
rhigh units joined, nominal). The specification's row sits at the last corner of the table.

| temperature | 1.45 V | 2.2 V | 2.8 V |
|---|---|---|---|
| 0 C | 1.3 pA | 2.5 pA | 9.2 pA |
| 27 C | 2.8 pA | 5.2 pA | 16.0 pA |
| 70 C | 37.8 pA | 46.0 pA | 70.1 pA |

The current rises 4 to 13 times from 27 to 70 C, as junction leakage does, and
with the cell by 2 to 7 times from 1.45 to 2.8 V. Every point is under the 100 pA stretch figure.
