| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain at 60 GHz | at least 12 | 14.25 | dB | slow | 14.25 | 27 | met on the schematic |
| noise figure | at most 7 | 6.25 | dB | slow | 3 | 6.25 | met on the schematic |
| current error \| after trim | at most 8 | 4.75 | % | slow sample 2 | 0.5 | 4.75 | met on the schematic |
| current error before trim | no limit | 6.5 | % | typ sample 1 | 2.5 | 12 | measured on the schematic (stretch) |
| area | no limit | 1000 | um2 | the bounding box of core | 1000 | 1000 | measured (stretch) |
| model_fit | at most 1 |  | dB |  |  |  | not measured |
| common inductance between VSS and the ports' reference with k above 1 | at least 1 | 0.25 | pH | fast | 0.25 | 2.5 | not met on the schematic |
| frequency of least k just past the ground tolerance | no limit | 52 | GHz | slow | 51 | 52 | measured on the schematic (stretch) |
| coupling_lc3_lb1 | no limit | 0.02 |  | slow | 0.002 | 0.02 | measured on the schematic (stretch) |
| coupling_lc3_lb2 | no limit | 0.03 |  | slow | 0.004 | 0.03 | measured on the schematic (stretch) |
| coupling_lc2_lb1 | no limit | 0.2 |  | slow | 0.02 | 0.2 | measured on the schematic (stretch) |
| least Rollett k, each port on its own ground pins | no limit | 15.5 |  | slow | 3.75 | 15.5 | measured on the schematic (stretch) |
| largest abs(delta), each port on its own ground pins | no limit | 0.995 |  | fast | 0.985 | 0.995 | measured on the schematic (stretch) |
