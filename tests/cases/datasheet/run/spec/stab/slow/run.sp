* The lines of a stab deck that feed the lifted copy's VCC, for the datasheet's tests
lground_l VSS_L 0 0
xlift RFIN_L RFOUT_L VCC_L VSS_L IREF_L TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 COMP_L VSS_L VSS_L gemshunt
vsupply_l vsrc_l 0 dc {vdd}
lbond_l vsrc_l vbond_l 0.5n
rbond_l vbond_l VCC_L 0.2
* The own-pins copy's feed, which the datasheet does not read
vsupply_o vsrc_o 0 dc {vdd}
lbond_o vsrc_o vbond_o 0.7n
rbond_o vbond_o VCC_O 0.3
* The bisection's brackets: the ground inductance and one coupling, then the other couplings
set bisect_elements = ( lground_l k_lc3_lb1 )
set bisect_low = ( 0 1e-4 )
set bisect_high = ( 2.5e-12 0.3 )
set bisect_low = ( 1e-4 )
set bisect_high = ( 0.3 )
set bisect_elements = ( k_$pair )
