# Parallel efficiency

`python bench/parallel.py --report reports/parallel.md` on a host of 8 vCPUs (a case written for the tests).

| workers | wall s | runs/s | runs/s/core | efficiency | overhead | machine |
|---|---|---|---|---|---|---|
| 1 | 30.10 | 1.63 | 1.63 | 1.00 | 1.04 | 1.00 |
| 8 | 5.50 | 8.91 | 1.11 | 0.68 | 1.52 | 0.74 |

parallel efficiency at 8 workers: 0.68; the machine's own at 8 processes: 0.74
