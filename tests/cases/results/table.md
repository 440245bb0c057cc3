| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| highest output frequency reached | at least 800 | 790.25 | MHz | ss_hot | 790.25 | 1372.5 | missed on the schematic |
| greatest closed-loop peaking (model) | at most 1.5 | 0.81 | dB | tt | 0.81 | 0.81 | met |
| supply power | at most 12 | 4.6 | mW | tt | 4.6 | 4.6 | met |
| lowest duty from the ring | at least 49 | 48.75 | % | tt | 48.75 | 49.5 | missed on the schematic |
