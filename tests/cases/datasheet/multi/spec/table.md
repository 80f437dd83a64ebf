| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| four sensors on one line: smallest right-signed symbol | at least 0.3 | 0.322 | V | ss_cold | 0.322 | 0.341 | met |
| four sensors on one line: decisions of the wrong sign | at most 0 | 0 |  | tt | 0 | 0 | met |
| output of the silent lane | at most 0.01 | 0.004 | V | tt | 0.004 | 0.004 | met |
| dt_ana4 supply power at code 15 | at most 0.8 | 0.62 | mW | tt | 0.62 | 0.62 | met |
| threshold shift with three others on the references | at most 2 | 0.9 | mV | tt | 0.9 | 0.9 | met |
| largest lane difference, model against transistors | at most 40 | 12.5 | mV | tt | 12.5 | 12.5 | met |
