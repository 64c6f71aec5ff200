| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output power into 50 ohm at rated drive (0 dBm available) | at least 9.5 | 10.923 | dBm | bs f0=2440000000.0 | 10.923 | 11.577 | met |
