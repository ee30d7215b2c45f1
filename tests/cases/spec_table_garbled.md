| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input offset, 3 sigma | at least -6, at most 6 | 4.7791 | mV | tt cload=100p, 3sigma of 40 samples | -4.3779 | 4.7791 | met on the schematic |
| reference current | at least 0.2 | 0.33167 | 0.33167 | 0.77146 | met |
| open-loop gain | at least 90 | 88.5 | dB | ss_hot cload=100p | 88.5 | 124.56 | missed on the schematic |
| bounding box of amp | at most 40000 |  | um2 |  |  |  | not measured (stretch) |
