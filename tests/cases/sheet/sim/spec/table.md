| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output noise | at most 400 | 310.4 | uV | ss_cold | 288 | 310.4 | met on the schematic |
| Enabled power | at most 10 | 7.98 | mW | tt | 5.7 | 7.98 | met on the schematic |
