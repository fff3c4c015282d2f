* The cells of bench sparam
.include "/project/build/layout/gemshunt_core_lumped.sp"
* ind_q12
.subckt ind_q12 P N l=50p
.ends ind_q12
* bias_mirror
.subckt bias_mirror IREF VB1 VCC VSS
.ends bias_mirror
