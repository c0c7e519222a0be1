| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| V_REF in its window | at least 1, at most 1.3 | 1.003 | V | tt sample 1 | 1.003 | 1.04 | met |
| Model against transistors | at most 1000 | 124 | uV | tt | 69 | 124 | met |
