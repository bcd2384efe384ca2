# Characterisation timing at tt_025C_1v80

Written by `tclsh bench/char/timing.tcl`, started 2026-12-21 08:39:09 UTC on vm (8 processors, load average 7.88 8.39 7.31 at the start and 6.61 5.45 6.21 at the end). Processor times are ngspice's user and system time from the kernel, read at each mark. Wall times are ngspice's `rusage totalcputime`, which this build counts as elapsed time.

## Session log

```
weft: corner tt_025C_1v80 simulated, 49 transients in 318.0 s
weft: corner tt_025C_1v80: 10 points did not settle; running them again with 2 times the settling time
weft: corner tt_025C_1v80 simulated, 10 transients in 131.2 s
weft: corner tt_025C_1v80: 3 points did not settle; running them again with 4 times the settling time
weft: corner tt_025C_1v80 simulated, 3 transients in 17.1 s
weft: corner tt_025C_1v80 measured in 2.4 s
```

## Totals

| step (processor s) | settling x1 | settling x2 | settling x4 | all |
|---|---|---|---|---|
| points | 49 | 10 | 3 | 62 |
| loading models and netlists | 0.99 | 0.92 | 0.63 | 2.54 |
| operating points | 0.70 | 0.47 | 0.48 | 1.65 |
| setup of points (alterparam, reset) | 14.55 | 2.01 | 0.57 | 17.13 |
| transients | 294.29 | 125.49 | 15.03 | 434.81 |
| writing waveforms | 4.59 | 1.41 | 0.21 | 6.21 |
| ngspice exit and marks | 0.84 | 0.23 | 0.08 | 1.15 |
| ngspice in all, by the shell's times | 315.96 | 130.53 | 17.00 | 463.49 |
| session wall time, progress line | 317.98 | 131.16 | 17.08 | 466.22 |
| measuring | 43.89 | 13.20 | 2.41 | 59.50 |
| measuring wall time | 44.01 | 13.22 | 2.42 | 59.65 |

## Per point

| pass | slew (ns) | load index | window (ns) | largest step (ps) | setup (s) | transient (s) | write (s) | transient wall (s) | ngspice transient (s) | timepoints | rejected | iterations |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.01 | 0 | 0.983 | 1 | 0.21 | 2.94 | 0.04 | 2.95 | 2.91 | 1202 | 74 | 3243 |
| 1 | 0.01 | 1 | 2.983 | 1 | 0.20 | 6.95 | 0.10 | 6.96 | 6.92 | 3199 | 73 | 7275 |
| 1 | 0.01 | 2 | 4.983 | 1 | 0.20 | 9.56 | 0.08 | 9.56 | 9.52 | 5160 | 58 | 11168 |
| 1 | 0.01 | 3 | 6.983 | 1 | 0.13 | 9.72 | 0.11 | 9.73 | 9.70 | 7115 | 36 | 15012 |
| 1 | 0.01 | 4 | 8.983 | 1 | 0.13 | 14.79 | 0.23 | 14.79 | 14.76 | 9108 | 34 | 19187 |
| 1 | 0.01 | 5 | 10.983 | 1 | 0.13 | 22.40 | 0.27 | 22.43 | 22.40 | 11109 | 33 | 24262 |
| 1 | 0.01 | 6 | 12.983 | 1 | 0.21 | 34.08 | 0.30 | 34.09 | 34.05 | 13102 | 26 | 31141 |
| 1 | 0.02305 | 0 | 1.027 | 1.92 | 0.25 | 2.48 | 0.04 | 2.48 | 2.44 | 843 | 98 | 2377 |
| 1 | 0.02305 | 1 | 3.027 | 1.92 | 0.24 | 4.99 | 0.07 | 4.99 | 4.95 | 1891 | 108 | 4493 |
| 1 | 0.02305 | 2 | 5.027 | 1.92 | 0.25 | 7.22 | 0.09 | 7.24 | 7.20 | 2885 | 91 | 6434 |
| 1 | 0.02305 | 3 | 7.027 | 1.92 | 0.21 | 8.62 | 0.09 | 8.64 | 8.59 | 3834 | 51 | 8266 |
| 1 | 0.02305 | 4 | 9.027 | 1.92 | 0.15 | 8.35 | 0.09 | 8.36 | 8.33 | 4846 | 37 | 10362 |
| 1 | 0.02305 | 5 | 11.027 | 1.92 | 0.23 | 12.18 | 0.14 | 12.18 | 12.15 | 5875 | 31 | 13049 |
| 1 | 0.02305 | 6 | 13.027 | 1.92 | 0.24 | 14.98 | 0.20 | 14.99 | 14.94 | 6911 | 26 | 17281 |
| 1 | 0.05313 | 0 | 1.127 | 4.43 | 0.30 | 2.06 | 0.04 | 2.07 | 2.02 | 666 | 129 | 1925 |
| 1 | 0.05313 | 1 | 3.127 | 4.43 | 0.28 | 3.28 | 0.06 | 3.30 | 3.23 | 1121 | 124 | 2846 |
| 1 | 0.05313 | 2 | 5.127 | 4.43 | 0.29 | 4.87 | 0.07 | 4.89 | 4.83 | 1531 | 101 | 3636 |
| 1 | 0.05313 | 3 | 7.127 | 4.43 | 0.27 | 5.17 | 0.08 | 5.20 | 5.14 | 1902 | 72 | 4308 |
| 1 | 0.05313 | 4 | 9.127 | 4.43 | 0.31 | 5.84 | 0.10 | 5.88 | 5.82 | 2294 | 62 | 5091 |
| 1 | 0.05313 | 5 | 11.127 | 4.43 | 0.25 | 7.51 | 0.09 | 7.61 | 7.55 | 2712 | 48 | 6187 |
| 1 | 0.05313 | 6 | 13.127 | 4.43 | 0.27 | 9.47 | 0.09 | 9.65 | 9.59 | 3147 | 39 | 8253 |
| 1 | 0.1225 | 0 | 1.358 | 10 | 0.27 | 1.91 | 0.04 | 1.94 | 1.88 | 608 | 143 | 1756 |
| 1 | 0.1225 | 1 | 3.358 | 10 | 0.29 | 2.38 | 0.05 | 2.43 | 2.36 | 811 | 132 | 2173 |
| 1 | 0.1225 | 2 | 5.358 | 10 | 0.30 | 2.81 | 0.05 | 2.85 | 2.78 | 1001 | 118 | 2540 |
| 1 | 0.1225 | 3 | 7.358 | 10 | 0.38 | 3.83 | 0.06 | 3.95 | 3.87 | 1128 | 89 | 2743 |
| 1 | 0.1225 | 4 | 9.358 | 10 | 0.34 | 3.95 | 0.06 | 4.03 | 3.95 | 1247 | 76 | 2922 |
| 1 | 0.1225 | 5 | 11.358 | 10 | 0.29 | 4.07 | 0.07 | 4.12 | 4.06 | 1390 | 66 | 3310 |
| 1 | 0.1225 | 6 | 13.358 | 10 | 0.32 | 5.45 | 0.08 | 5.51 | 5.44 | 1571 | 57 | 4266 |
| 1 | 0.2823 | 0 | 1.891 | 10 | 0.32 | 2.07 | 0.06 | 2.08 | 2.01 | 616 | 137 | 1763 |
| 1 | 0.2823 | 1 | 3.891 | 10 | 0.34 | 2.30 | 0.06 | 2.31 | 2.25 | 824 | 132 | 2193 |
| 1 | 0.2823 | 2 | 5.891 | 10 | 0.32 | 3.05 | 0.08 | 3.06 | 2.99 | 1016 | 113 | 2562 |
| 1 | 0.2823 | 3 | 7.891 | 10 | 0.31 | 3.71 | 0.10 | 4.07 | 3.95 | 1160 | 104 | 2803 |
| 1 | 0.2823 | 4 | 9.891 | 10 | 0.38 | 3.50 | 0.09 | 3.57 | 3.48 | 1275 | 81 | 2981 |
| 1 | 0.2823 | 5 | 11.891 | 10 | 0.33 | 4.28 | 0.07 | 4.29 | 4.22 | 1419 | 69 | 3372 |
| 1 | 0.2823 | 6 | 13.891 | 10 | 0.38 | 4.53 | 0.10 | 4.59 | 4.52 | 1604 | 61 | 4345 |
| 1 | 0.6507 | 0 | 3.119 | 10 | 0.34 | 1.99 | 0.07 | 2.00 | 1.93 | 677 | 128 | 1922 |
| 1 | 0.6507 | 1 | 5.119 | 10 | 0.35 | 2.45 | 0.07 | 2.46 | 2.38 | 890 | 130 | 2335 |
| 1 | 0.6507 | 2 | 7.119 | 10 | 0.32 | 2.98 | 0.08 | 2.99 | 2.92 | 1061 | 101 | 2654 |
| 1 | 0.6507 | 3 | 9.119 | 10 | 0.36 | 3.25 | 0.08 | 3.26 | 3.19 | 1226 | 90 | 2952 |
| 1 | 0.6507 | 4 | 11.119 | 10 | 0.35 | 3.46 | 0.08 | 3.47 | 3.39 | 1336 | 73 | 3111 |
| 1 | 0.6507 | 5 | 13.119 | 10 | 0.39 | 4.00 | 0.10 | 4.04 | 3.96 | 1492 | 63 | 3542 |
| 1 | 0.6507 | 6 | 15.119 | 10 | 0.36 | 4.12 | 0.09 | 4.12 | 4.04 | 1680 | 61 | 4507 |
| 1 | 1.5 | 0 | 5.950 | 10 | 0.46 | 2.38 | 0.05 | 2.38 | 2.31 | 870 | 102 | 2385 |
| 1 | 1.5 | 1 | 7.950 | 10 | 0.37 | 2.49 | 0.08 | 2.50 | 2.43 | 1104 | 117 | 2854 |
| 1 | 1.5 | 2 | 9.950 | 10 | 0.36 | 3.44 | 0.10 | 3.45 | 3.38 | 1274 | 86 | 3178 |
| 1 | 1.5 | 3 | 11.950 | 10 | 0.37 | 4.43 | 0.11 | 4.46 | 4.38 | 1465 | 92 | 3526 |
| 1 | 1.5 | 4 | 13.950 | 10 | 0.43 | 4.44 | 0.10 | 4.46 | 4.38 | 1564 | 61 | 3639 |
| 1 | 1.5 | 5 | 15.950 | 10 | 0.38 | 4.22 | 0.11 | 4.24 | 4.15 | 1723 | 55 | 4079 |
| 1 | 1.5 | 6 | 17.950 | 10 | 0.39 | 5.34 | 0.12 | 5.35 | 5.28 | 1903 | 43 | 5010 |
| 2 | 0.01 | 0 | 1.783 | 1 | 0.13 | 4.07 | 0.06 | 4.08 | 4.05 | 2005 | 77 | 4889 |
| 2 | 0.01 | 6 | 25.783 | 1 | 0.21 | 56.98 | 0.52 | 57.40 | 57.36 | 25903 | 29 | 56746 |
| 2 | 0.02305 | 0 | 1.827 | 1.92 | 0.21 | 3.30 | 0.05 | 3.34 | 3.31 | 1260 | 99 | 3235 |
| 2 | 0.02305 | 6 | 25.827 | 1.92 | 0.21 | 29.56 | 0.37 | 29.70 | 29.65 | 13579 | 34 | 30636 |
| 2 | 0.05313 | 0 | 1.927 | 4.43 | 0.25 | 2.64 | 0.04 | 2.66 | 2.61 | 847 | 125 | 2292 |
| 2 | 0.05313 | 6 | 25.927 | 4.43 | 0.25 | 12.44 | 0.17 | 12.46 | 12.42 | 6040 | 44 | 14046 |
| 2 | 0.1225 | 0 | 2.158 | 10 | 0.21 | 2.03 | 0.03 | 2.03 | 1.98 | 689 | 142 | 1931 |
| 2 | 0.1225 | 6 | 26.158 | 10 | 0.25 | 6.76 | 0.05 | 6.77 | 6.73 | 2855 | 61 | 6843 |
| 2 | 0.2823 | 0 | 2.691 | 10 | 0.13 | 1.41 | 0.03 | 1.41 | 1.38 | 692 | 134 | 1917 |
| 2 | 0.2823 | 6 | 26.691 | 10 | 0.16 | 6.30 | 0.09 | 6.31 | 6.27 | 2886 | 64 | 6906 |
| 4 | 0.01 | 0 | 3.383 | 1 | 0.11 | 7.26 | 0.10 | 7.30 | 7.27 | 3606 | 77 | 8096 |
| 4 | 0.02305 | 0 | 3.427 | 1.92 | 0.23 | 4.79 | 0.07 | 4.80 | 4.76 | 2095 | 99 | 4899 |
| 4 | 0.05313 | 0 | 3.527 | 4.43 | 0.23 | 2.98 | 0.04 | 2.98 | 2.94 | 1202 | 124 | 3005 |

## Per cell

| cell | 0,0 | 1,1 | 2,2 | 3,3 | 4,4 | 5,5 | 6,6 | sum (s) | share of all cells |
|---|---|---|---|---|---|---|---|---|---|
| INVX1 | 0.04 | 0.05 | 0.04 | 0.03 | 0.03 | 0.05 | 0.08 | 0.32 | 1.1% |
| INVX2 | 0.07 | 0.10 | 0.08 | 0.05 | 0.07 | 0.09 | 0.13 | 0.59 | 2.0% |
| INVX4 | 0.14 | 0.21 | 0.16 | 0.11 | 0.13 | 0.19 | 0.25 | 1.19 | 4.0% |
| INVX8 | 0.24 | 0.36 | 0.30 | 0.21 | 0.26 | 0.33 | 0.41 | 2.11 | 7.2% |
| BUFX2 | 0.12 | 0.12 | 0.13 | 0.08 | 0.10 | 0.14 | 0.20 | 0.89 | 3.0% |
| BUFX8 | 0.32 | 0.52 | 0.41 | 0.31 | 0.35 | 0.44 | 0.59 | 2.94 | 10.0% |
| CLKBUFX4 | 0.38 | 0.53 | 0.41 | 0.28 | 0.37 | 0.52 | 0.73 | 3.22 | 10.9% |
| CLKBUFX16 | 0.63 | 1.01 | 0.61 | 0.50 | 0.53 | 0.74 | 1.30 | 5.32 | 18.1% |
| TIEHI | 0.04 | 0.08 | 0.05 | 0.03 | 0.04 | 0.06 | 0.09 | 0.39 | 1.3% |
| TIELO | 0.03 | 0.06 | 0.03 | 0.02 | 0.03 | 0.05 | 0.06 | 0.28 | 1.0% |
| all cells together | 2.94 | 4.99 | 4.87 | 3.83 | 3.50 | 4.00 | 5.34 | 29.47 | 100.0% |
| sum of the cells alone | | | | | | | | 17.25 | 58.5% |

The costliest cell alone is CLKBUFX16, at 18.1% of the all-cell transients at the sample points. A transient of the first pass takes 1.91 s to 34.08 s of processor time.

## Checks

- all cells, settling x1: processor time 315.12 s by the marks, 315.96 s by the shell's times
- all cells, settling x1: wall time 317.77 s by ngspice's clock at the last mark, 317.98 s by the session
- all cells, settling x1: ngspice counts 292.92 s of transient analysis, its clock 295.99 s around the tran lines
- all cells, settling x1, loading: 0.99 s of processor time in 0.99 s of wall time
- all cells, settling x1, transients: 294.29 s of processor time in 295.99 s of wall time
- all cells, settling x1: the split counts 315.12 s of processor time, 294.29 s of it in transients, in the session's 318.0 s (99.1%)
- all cells, settling x1, measuring: 43.89 s of processor time in 44.01 s of wall time
- all cells, settling x2: processor time 130.30 s by the marks, 130.53 s by the shell's times
- all cells, settling x2: wall time 131.06 s by ngspice's clock at the last mark, 131.16 s by the session
- all cells, settling x2: ngspice counts 125.76 s of transient analysis, its clock 126.14 s around the tran lines
- all cells, settling x2, loading: 0.92 s of processor time in 0.93 s of wall time
- all cells, settling x2, transients: 125.49 s of processor time in 126.14 s of wall time
- all cells, settling x2: the split counts 130.30 s of processor time, 125.49 s of it in transients, in the session's 131.2 s (99.3%)
- all cells, settling x2, measuring: 13.20 s of processor time in 13.22 s of wall time
- all cells, settling x4: processor time 16.92 s by the marks, 17.00 s by the shell's times
- all cells, settling x4: wall time 17.05 s by ngspice's clock at the last mark, 17.08 s by the session
- all cells, settling x4: ngspice counts 14.98 s of transient analysis, its clock 15.09 s around the tran lines
- all cells, settling x4, loading: 0.63 s of processor time in 0.64 s of wall time
- all cells, settling x4, transients: 15.03 s of processor time in 15.09 s of wall time
- all cells, settling x4: the split counts 16.92 s of processor time, 15.03 s of it in transients, in the session's 17.1 s (99.1%)
- all cells, settling x4, measuring: 2.41 s of processor time in 2.42 s of wall time
- INVX1 alone: processor time 1.00 s by the marks, 1.09 s by the shell's times
- INVX1 alone: wall time 1.16 s by ngspice's clock at the last mark, 1.18 s by the session
- INVX1 alone: ngspice counts 0.33 s of transient analysis, its clock 0.39 s around the tran lines
- INVX1 alone, loading: 0.42 s of processor time in 0.42 s of wall time
- INVX1 alone, transients: 0.32 s of processor time in 0.39 s of wall time
- INVX1 alone: the split counts 1.00 s of processor time, 0.32 s of it in transients, in the session's 1.2 s (84.7%)
- INVX2 alone: processor time 1.32 s by the marks, 1.42 s by the shell's times
- INVX2 alone: wall time 1.49 s by ngspice's clock at the last mark, 1.51 s by the session
- INVX2 alone: ngspice counts 0.57 s of transient analysis, its clock 0.64 s around the tran lines
- INVX2 alone, loading: 0.45 s of processor time in 0.46 s of wall time
- INVX2 alone, transients: 0.59 s of processor time in 0.64 s of wall time
- INVX2 alone: the split counts 1.32 s of processor time, 0.59 s of it in transients, in the session's 1.5 s (87.3%)
- INVX4 alone: processor time 1.92 s by the marks, 2.03 s by the shell's times
- INVX4 alone: wall time 2.11 s by ngspice's clock at the last mark, 2.14 s by the session
- INVX4 alone: ngspice counts 1.16 s of transient analysis, its clock 1.23 s around the tran lines
- INVX4 alone, loading: 0.39 s of processor time in 0.40 s of wall time
- INVX4 alone, transients: 1.19 s of processor time in 1.23 s of wall time
- INVX4 alone: the split counts 1.92 s of processor time, 1.19 s of it in transients, in the session's 2.1 s (89.6%)
- INVX8 alone: processor time 2.98 s by the marks, 3.08 s by the shell's times
- INVX8 alone: wall time 3.15 s by ngspice's clock at the last mark, 3.17 s by the session
- INVX8 alone: ngspice counts 2.07 s of transient analysis, its clock 2.15 s around the tran lines
- INVX8 alone, loading: 0.42 s of processor time in 0.43 s of wall time
- INVX8 alone, transients: 2.11 s of processor time in 2.15 s of wall time
- INVX8 alone: the split counts 2.98 s of processor time, 2.11 s of it in transients, in the session's 3.2 s (94.1%)
- BUFX2 alone: processor time 1.68 s by the marks, 1.78 s by the shell's times
- BUFX2 alone: wall time 1.87 s by ngspice's clock at the last mark, 1.90 s by the session
- BUFX2 alone: ngspice counts 0.90 s of transient analysis, its clock 0.97 s around the tran lines
- BUFX2 alone, loading: 0.46 s of processor time in 0.46 s of wall time
- BUFX2 alone, transients: 0.89 s of processor time in 0.97 s of wall time
- BUFX2 alone: the split counts 1.68 s of processor time, 0.89 s of it in transients, in the session's 1.9 s (88.3%)
- BUFX8 alone: processor time 3.93 s by the marks, 4.03 s by the shell's times
- BUFX8 alone: wall time 4.12 s by ngspice's clock at the last mark, 4.15 s by the session
- BUFX8 alone: ngspice counts 2.91 s of transient analysis, its clock 2.99 s around the tran lines
- BUFX8 alone, loading: 0.52 s of processor time in 0.54 s of wall time
- BUFX8 alone, transients: 2.94 s of processor time in 2.99 s of wall time
- BUFX8 alone: the split counts 3.93 s of processor time, 2.94 s of it in transients, in the session's 4.1 s (94.8%)
- CLKBUFX4 alone: processor time 4.26 s by the marks, 4.37 s by the shell's times
- CLKBUFX4 alone: wall time 4.46 s by ngspice's clock at the last mark, 4.47 s by the session
- CLKBUFX4 alone: ngspice counts 3.22 s of transient analysis, its clock 3.31 s around the tran lines
- CLKBUFX4 alone, loading: 0.53 s of processor time in 0.55 s of wall time
- CLKBUFX4 alone, transients: 3.22 s of processor time in 3.31 s of wall time
- CLKBUFX4 alone: the split counts 4.26 s of processor time, 3.22 s of it in transients, in the session's 4.5 s (95.2%)
- CLKBUFX16 alone: processor time 6.42 s by the marks, 6.53 s by the shell's times
- CLKBUFX16 alone: wall time 6.59 s by ngspice's clock at the last mark, 6.63 s by the session
- CLKBUFX16 alone: ngspice counts 5.29 s of transient analysis, its clock 5.38 s around the tran lines
- CLKBUFX16 alone, loading: 0.52 s of processor time in 0.52 s of wall time
- CLKBUFX16 alone, transients: 5.32 s of processor time in 5.38 s of wall time
- CLKBUFX16 alone: the split counts 6.42 s of processor time, 5.32 s of it in transients, in the session's 6.6 s (96.9%)
- TIEHI alone: processor time 0.94 s by the marks, 1.04 s by the shell's times
- TIEHI alone: wall time 1.15 s by ngspice's clock at the last mark, 1.17 s by the session
- TIEHI alone: ngspice counts 0.36 s of transient analysis, its clock 0.43 s around the tran lines
- TIEHI alone, loading: 0.35 s of processor time in 0.37 s of wall time
- TIEHI alone, transients: 0.39 s of processor time in 0.43 s of wall time
- TIEHI alone: the split counts 0.94 s of processor time, 0.39 s of it in transients, in the session's 1.2 s (80.6%)
- TIELO alone: processor time 0.88 s by the marks, 0.99 s by the shell's times
- TIELO alone: wall time 1.05 s by ngspice's clock at the last mark, 1.07 s by the session
- TIELO alone: ngspice counts 0.29 s of transient analysis, its clock 0.34 s around the tran lines
- TIELO alone, loading: 0.40 s of processor time in 0.41 s of wall time
- TIELO alone, transients: 0.28 s of processor time in 0.34 s of wall time
- TIELO alone: the split counts 0.88 s of processor time, 0.28 s of it in transients, in the session's 1.1 s (82.2%)
