| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| slope of the mirror | at least 0.9, at most 1.1 | 0.96 |  | slow_hot | 0.96 | 1.02 | met |
| output_drift | at most 2 | 0.4 | % | slow_hot | 0.3 | 0.4 | met |
| cin_ratio | at least 0.5 | 0.64 |  | slow_hot | 0.64 | 0.66 | met |
| spread of the mirror ratio | at most 0.08 | 0.05 |  | typical, sigma/mean of 3 samples | 0.05 | 0.05 | met |
| area | at most 600 | 568.6 | um2 | the bounding box of mirror_cell | 568.6 | 568.6 | met |
