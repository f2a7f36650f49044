| Row | Limit | Status |
|---|---|---|
| Output noise | at most 400 |
