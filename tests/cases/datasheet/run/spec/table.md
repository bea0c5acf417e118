| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Closed-loop gain at 20 Hz, lowest of the 16 codes | at least 19.7 | 19.963 | dB | slow_cold | 19.963 | 19.997 | met on the schematic |
| Input-referred noise from 20 Hz to 4 kHz at the top code | at most 10 | 12.5 | uVrms | fast_hot | 4.8101 | 12.5 | missed on the schematic |
| Supply power at the top code | at most 300 | 140.69 | uW | typical | 140.69 | 140.69 | met on the schematic |
| Model against transistors, top-code gain at 1 kHz | at most 0.2 |  | dB |  |  |  | not measured |
| 80 mVrms over the top-code integrated noise | at least 81 | 80.5 | dB | fast_hot | 80.5 | 84.419 | missed on the schematic (stretch) |
| Closed-loop gain at 20 Hz, every mismatch sample | at least 19.7, at most 20.3 | 20.078 | dB | typical sample 1 | 19.939 | 20.078 | met on the schematic |
