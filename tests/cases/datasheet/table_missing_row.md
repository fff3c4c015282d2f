| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain at 60 GHz | at least 12 | 14.25 | dB | slow | 14.25 | 27 | met on the schematic |
| current error \| after trim | at most 8 | 4.75 | % | slow sample 2 | 0.5 | 4.75 | met on the schematic |
| current error before trim | no limit | 6.5 | % | typ sample 1 | 2.5 | 12 | measured on the schematic (stretch) |
| area | no limit | 1000 | um2 | the bounding box of core | 1000 | 1000 | measured (stretch) |
| model_fit | at most 1 |  | dB |  |  |  | not measured |
