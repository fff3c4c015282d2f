* The cells of bench sparam
.include "/project/build/layout/other_core.sp"
* ind_q12
