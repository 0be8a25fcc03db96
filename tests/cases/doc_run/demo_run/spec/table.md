| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 16 DC levels after trim and endpoint correction | at most 2 | 1.46 | LSB | tt | 0.6667 | 1.46 | met on the schematic |
| model SNDR near 0.98 MHz | at least 56 | 61.888 | dB | ss_cold | 61.888 | 62.4 | met |
| model against transistors on the 16 levels | at most 1 |  | LSB |  |  |  | not measured |
| offset after trim \| worst over supply and temperature | at most 3.5 | 2.6 | mV | ff_hot sample 1 | 0.2 | 2.6 | met on the schematic |
| offset before trim, sigma | no limit | 3.46 | mV | tt, sigma of 3 samples | 3.46 | 3.52 | measured on the schematic (stretch) |
| setup slack | at least 0 |  | ns |  |  |  | not measured |
| logic power (reported) | no limit |  | uW |  |  |  | not measured (stretch) |
| decision time | at most 8 | 7.4 | ns | ss_cold | 2.8 | 7.4 | met on the schematic |
| output hold | at least 10 | 17.9 | ns | ff_hot | 17.9 | 18.5 | met on the schematic |
| terminal voltage | at most 1.98 | 2.48 | V | ff_hot | 2.48 | 2.48 | missed on the schematic |
