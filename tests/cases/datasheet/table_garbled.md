| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VGA gain at code 0 | at most 0.4 | 0.35 |  | ss_hot | 0.3 | 0.35 | met |
| trim: least output \| any step | at least 0.3 |  | V |  |  |  | not measured |
| stretch: vcmi | at least 1.1, at most 1.2 | 1.19 | V | ss_hot | 1.12 | 1.19 | met (stretch) |
| offset | at most 3 | 1.5 | mV tt, sigma of 20 samples | 1.5 | 1.5 | met |
| nosig | at most 0.1 | 0.03 | V | tt sample 2 | 0.01 | 0.03 | met |
