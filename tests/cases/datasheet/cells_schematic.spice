* The cells of bench stab_schematic
* gemshunt_core_est
.subckt gemshunt_core_est RFIN RFOUT VCC VSS
.ends gemshunt_core_est
* ind_q12
.subckt ind_q12 P N l=50p
.ends ind_q12
