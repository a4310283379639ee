| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settled supply current, standard mode, typical | at most 200 | 12.052 | nA | tt | 12.052 | 12.052 | met |
| Peak VDD, 1 A pulse, standard mode | at most 2.8 | 2.1563 | V | ss_hot | 1.8512 | 2.1563 | met |
| Peak VDD, 1 A pulse of 0.2 ns rise, standard mode, stretch | at most 3.3 | 3.7274 | V | ss_hot | 3.2149 | 3.7274 | missed (stretch) |
| On-time, fast mode | at least 0.3, at most 3 | 0.55191 | us | ff_hot | 0.55191 | 1.1732 | met |
| On-time, standard mode | at least 1, at most 10 | 1.7218 | us | ff_hot | 1.7218 | 3.6982 | met |
| Firings after the first, release, standard mode | at most 0 | 0 |  | tt rsrc=1 | 0 | 0 | met |
| Array current, MODE driven from fast to standard | at most 1 | 1.0073 | mA | ff_hot | 0.06741 | 1.0073 | missed |
| Array current, MODE driven from fast to standard after a release | at most 1 | 4.3871e-05 | mA | ss_hot | 1.8401e-05 | 4.3871e-05 | met |
| Peak clamp current, fast mode, 1 us ramp, under mismatch | at most 1 | 0.08372 | mA | tt sample 2 | 0.077239 | 0.08372 | met |
| Peak VDD, 1 A pulse, standard mode, by the model | at most 2.8 | 2.1974 | V | ss_hot | 1.8533 | 2.1974 | met |
| Fastest standard-mode power-up ramp | at most 20 | 3.8391 | us | ff_hot | 2.3304 | 3.8391 | met |
