| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| slope of the pFET agent | at least 0.9, at most 1.1 | 0.95 |  | typical | 0.95 | 1.04 | met |
| slope of the nFET agent | at least -2, at most -0.5 | -0.75 |  | typical | -1.3 | -0.75 | met |
| drift | at most 2 | 0.7 | % | slow_hot | 0.5 | 0.7 | met |
| agent without its cascode | at most 20 | 9 | % | typical | 8 | 9 | met (stretch) |
| agent without its cascode | at most 20 | 11 | % | typical | 10 | 11 | met (stretch) |
| spread of the pFET ratio | at most 0.08 | 0.05 |  | typical, sigma/mean of 3 samples | 0.05 | 0.05 | met |
| area | at most 600 | 120.5 | um2 | the bounding box of demo_cell | 120.5 | 120.5 | met |
| XN headroom | at least 4 | 5.2 | U_T | slow_hot | 5.2 | 6.1 | met |
| drift_low | at most 2 | 0.8 | % | slow_hot vdd=3.0 | 0.6 | 0.8 | met |
