| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop gain | at least 40 | 44.5 | dB | slow | 44.5 | 58 | met |
| delay | at most 10 | 9.75 | ns | slow edge=-1 | 3.5 | 9.75 | met |
| output noise floor | at most 5 |  | uV |  |  |  | not measured |
| margin | at least 1 | 2.5 | ns | tt | 2.5 | 2.5 | met on the schematic |
