# Parallel efficiency

`python bench/parallel.py --report reports/parallel.md` on a host of 8 vCPUs: the 49 transients of DFFHQNx1's CLK->QN table, cold, per number of workers. Efficiency: T1 / (n · Tn); overhead: wall · n / ngspice's own solve time; machine: the efficiency of n processes of a pure CPU loop on this host.

| workers | wall s | runs/s | runs/s/core | efficiency | overhead | machine |
|---|---|---|---|---|---|---|
| 1 | 61.86 | 0.79 | 0.79 | 1.00 | 1.01 | 1.00 |
| 2 | 30.47 | 1.61 | 0.80 | 1.02 | 1.04 | 0.86 |
| 4 | 18.89 | 2.59 | 0.65 | 0.82 | 1.10 | 0.72 |
| 8 | 10.14 | 4.83 | 0.60 | 0.76 | 1.16 | 0.70 |

parallel efficiency at 8 workers: 0.76; the machine's own at 8 processes: 0.70
