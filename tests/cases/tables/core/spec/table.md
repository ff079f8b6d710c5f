| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held gain of the extracted core | at least 0.75, at most 1 | 0.88714 | V/V | ff_hot | 0.88714 | 0.89884 | met |
