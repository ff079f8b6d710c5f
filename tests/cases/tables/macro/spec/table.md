| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held gain | at least 0.75, at most 1 | 0.9096 | V/V | ss_cold | 0.89884 | 0.9096 | met on the schematic |
| Hold noise, 85 C | at most 200 | 161.4 | uV | tt temp=85 | 151.6 | 161.4 | met on the schematic |
| Model SFDR minus transistor SFDR | at most 3 | 1.25 | dB | tt | 1.25 | 1.25 | met on the schematic |
| Trim population within 1.5 mV | at least 99 |  | % |  |  |  | not measured (stretch) |
| Lowest held right plate, mismatch | at least 0.15 | 0.32348 | V | ss_cold sample 2 | 0.32348 | 0.32766 | met on the schematic |
