* inductor with Q of 12 at 60 GHz

.subckt ind_q12 P N l=50p
* series loss fixed at 60 GHz: Q = wL/R = 12
l1 P mid {l}
r1 mid N {2*3.14159265*60e9*l/12}
.ends ind_q12
