# Settling record

The polyphase filter's slowest mode decays over tens of nanoseconds, so every 30 MHz reading waits for it or extrapolates it away. This record shows how long that takes in the whole converter. It holds a 600 ns wanted run and a 600 ns image run at typical and at slow, nominal devices, codes 8 and 8, -30 dBm RF and 0 dBm LO, each started from its own operating point. For every IF period the image rejection is read twice: from that period alone, and extrapolated over it and the two periods before it. Both readings are low-passed over one LO period first.

![Image rejection of every IF period at typical and slow](settling.png)

| End of period (ns) | typ, one period (dB) | typ, extrapolated (dB) | slow, one period (dB) | slow, extrapolated (dB) |
|---|---|---|---|---|
| 66.7 | 33.7 | | 38.4 | |
| 100.0 | 40.3 | | 40.2 | |
| 133.3 | 44.2 | 46.7 | 40.1 | 39.8 |
| 166.7 | 46.6 | 49.0 | 39.7 | 39.1 |
| 200.0 | 48.0 | 49.3 | 39.4 | 39.0 |
| 233.3 | 48.6 | 48.7 | 39.2 | 39.0 |
| 266.7 | 48.9 | 49.1 | 39.2 | 39.2 |
| 300.0 | 49.0 | 49.1 | 39.1 | 39.0 |
| 600.0 | 49.2 | 49.1 | 39.0 | 39.0 |

The settled figures are 49.1 dB at typical and 39.0 dB at slow. The extrapolated reading is within 0.2 dB of them from the period that ends at 167 ns at both corners, while the single period needs about 270 ns at typical. The benches therefore extrapolate, and read the image at 250 ns and the wanted tone 200 ns after it, where two successive readings must agree. At slow the image settles faster, because its rejection is lower and the decaying mode is small beside it.

The runs are SR-typ and SR-slow (doc/runs.md). `make settling` repeats them and redraws the plot with tools/settling_plot.py.
