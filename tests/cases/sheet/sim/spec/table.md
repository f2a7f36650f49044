| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output noise | at most 400 | 310.4 | uV | ss_cold | 288 | 310.4 | met on the schematic |
