gemshunt stability and shared-ground loop gain
.include ../circuits/gemshunt.sp
.include supply.inc
.include exposed.inc

* 50 ohm ports on the amplifier, both on the ports' reference
vport1 RFIN 0 dc 0 ac 0 portnum 1 z0 50
vport2 RFOUT 0 dc 0 ac 0 portnum 2 z0 50

* The same amplifier, wired as the first copy on ports 3 and 4, with its ground VSS_L, which lground_l
* lifts off the ports' reference for the ground tolerance. At zero lift it also gives the loop gains
* of the AC grounds of stages two and three: each ground is driven against its own stage's ground
* node in the core, which is the return of its array.
lground_l VSS_L 0 0
xlift RFIN_L RFOUT_L VCC_L VSS_L IREF_L TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 COMP_L VSS_L VSS_L gemshunt
vsupply_l vsrc_l 0 dc {vdd}
lbond_l vsrc_l vbond_l 0.5n
rbond_l vbond_l VCC_L 0.2
iref_l 0 IREF_L dc 100u
ccomp_l COMP_L 0 10f
vport3 RFIN_L 0 dc 0 ac 0 portnum 3 z0 50
vport4 RFOUT_L 0 dc 0 ac 0 portnum 4 z0 50
iagb2 xlift.xcore.vss2 xlift.agb2 dc 0 ac 0
iagb3 xlift.xcore.vss3 xlift.agb3 dc 0 ac 0
iagc2 xlift.xcore.vss2 xlift.agc2 dc 0 ac 0
iagc3 xlift.xcore.vss3 xlift.agc3 dc 0 ac 0

* The same amplifier unpowered, with every passive part in place, gives the impedance that the
* AC grounds would have with no gain behind them; VCC returns through its own bond wire
lground_a VSS_A 0 0
xoff RFIN_A RFOUT_A VCC_A VSS_A IREF_A TRIM4_A TRIM3_A TRIM2_A TRIM1_A TRIM0_A COMP_A B1_A C1_A B2_A C2_A B3_A C3_A AGB2_A AGB3_A AGC2_A AGC3_A VSS_A VSS_A gemshunt_exposed
lbond_a VCC_A vbond_a 0.5n
rbond_a vbond_a 0 0.2
rin_a RFIN_A 0 50
rout_a RFOUT_A 0 50
ccomp_a COMP_A 0 10f
riref_a IREF_A 0 1meg
rtrim4_a TRIM4_A 0 1k
rtrim3_a TRIM3_A 0 1k
rtrim2_a TRIM2_A 0 1k
rtrim1_a TRIM1_A 0 1k
rtrim0_a TRIM0_A 0 1k
iagb2_a xoff.xcore.vss2 AGB2_A dc 0 ac 0
iagb3_a xoff.xcore.vss3 AGB3_A dc 0 ac 0
iagc2_a xoff.xcore.vss2 AGC2_A dc 0 ac 0
iagc3_a xoff.xcore.vss3 AGC3_A dc 0 ac 0

* The same amplifier as a probed die, printed beside the specification's rows: each RF pin is driven
* against its own ground pins through 50 ohm, and the bottom VSS pin alone sits on the ports' reference
lground_o VSS_O 0 0
xown RFIN_O RFOUT_O VCC_O VSS_O IREF_O TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 COMP_O VSSIN_O VSSOUT_O gemshunt
vsupply_o vsrc_o 0 dc {vdd}
lbond_o vsrc_o vbond_o 0.5n
rbond_o vbond_o VCC_O 0.2
iref_o 0 IREF_O dc 100u
ccomp_o COMP_O 0 10f

* Drive the probed die from plain sources, not S-parameter ports
* Every sp sweep solves once for each port, so two more ports would slow every sweep of the
* bisections, which never read this copy.
rterm_in_o RFIN_O DRIVE_IN_O 50
vdrive_in_o DRIVE_IN_O VSSIN_O dc 0 ac 0
rterm_out_o RFOUT_O DRIVE_OUT_O 50
vdrive_out_o DRIVE_OUT_O VSSOUT_O dc 0 ac 0

* Couplings between the outer inductors of the first copy, zero for the specification's rows
k_lc3_lb1 l.xdut.xlc3.l1 l.xdut.xlb1.l1 0
k_lc3_lb2 l.xdut.xlc3.l1 l.xdut.xlb2.l1 0
k_lc2_lb1 l.xdut.xlc2.l1 l.xdut.xlb1.l1 0

.control
op
.include search.inc
sp dec 40 1e9 200e9 0
wrdata stab_dec.txt s_1_1 s_2_1 s_1_2 s_2_2
sp lin 181 20e9 200e9 0
wrdata stab_lin.txt s_1_1 s_2_1 s_1_2 s_2_2

* Drive the probed die from each RF pin in turn, on the same two grids
* With 1 V behind 50 ohm at the driven pin and 50 ohm at the other, S11 = 2 V(in) - 1, S21 = 2 V(out),
* S22 = 2 V(out) - 1 and S12 = 2 V(in), each port's voltage taken against its own ground pins.
alter vdrive_in_o ac = 1
ac dec 40 1e9 200e9
let own_s11 = 2*(v(RFIN_O) - v(VSSIN_O)) - 1
let own_s21 = 2*(v(RFOUT_O) - v(VSSOUT_O))
set from_input = $curplot
alter vdrive_in_o ac = 0
alter vdrive_out_o ac = 1
ac dec 40 1e9 200e9
let own_s11 = {$from_input}.own_s11
let own_s21 = {$from_input}.own_s21
let own_s12 = 2*(v(RFIN_O) - v(VSSIN_O))
let own_s22 = 2*(v(RFOUT_O) - v(VSSOUT_O)) - 1
wrdata stab_own_dec.txt own_s11 own_s21 own_s12 own_s22
alter vdrive_out_o ac = 0
alter vdrive_in_o ac = 1
ac lin 181 20e9 200e9
let own_s11 = 2*(v(RFIN_O) - v(VSSIN_O)) - 1
let own_s21 = 2*(v(RFOUT_O) - v(VSSOUT_O))
set from_input = $curplot
alter vdrive_in_o ac = 0
alter vdrive_out_o ac = 1
ac lin 181 20e9 200e9
let own_s11 = {$from_input}.own_s11
let own_s21 = {$from_input}.own_s21
let own_s12 = 2*(v(RFIN_O) - v(VSSIN_O))
let own_s22 = 2*(v(RFOUT_O) - v(VSSOUT_O)) - 1
wrdata stab_own_lin.txt own_s11 own_s21 own_s12 own_s22
alter vdrive_out_o ac = 0

* Start each operating point from gmin stepping
* Every sweep below repeats the same operating point, which gmin stepping finds two to three times
* faster without the plain Newton start. ngspice crashes when noopiter is unset, so it is set only
* here, after the specification's figures.
option noopiter

* Bisect the ground lift and the first coupling together
* lground_l lifts the fourth copy (ports 3 and 4) and k_lc3_lb1 couples inside the first (ports 1 and
* 2), so the two share every sweep. Eight steps from 0 to 4 pH resolve 0.016 pH, and seven steps on
* a log scale from 1e-4 to 0.3 resolve 6.5% of a coupling.
set bisect_elements = ( lground_l k_lc3_lb1 )
set bisect_in = ( 3 1 )
set bisect_out = ( 4 2 )
set bisect_low = ( 0 1e-4 )
set bisect_high = ( 4e-12 0.3 )
set bisect_steps = ( 8 7 )
set bisect_log = ( 0 1 )
.include bisect.inc
let ground_tolerance_ph = tolerance[0]*1e12
let ground_mode_ghz = mode_ghz[0]
let coupling_lc3_lb1 = tolerance[1]
print ground_tolerance_ph ground_mode_ghz coupling_lc3_lb1
alter lground_l = 0
alter k_lc3_lb1 = 0

* Bisect the other two couplings, one at a time
set bisect_in = ( 1 )
set bisect_out = ( 2 )
set bisect_low = ( 1e-4 )
set bisect_high = ( 0.3 )
set bisect_steps = ( 7 )
set bisect_log = ( 1 )
foreach pair lc3_lb2 lc2_lb1
  set bisect_elements = ( k_$pair )
  .include bisect.inc
  let coupling_$pair = tolerance[0]
  print coupling_$pair
  alter k_$pair = 0
end

* Drive each AC ground of the lifted copy and of the unpowered one in turn
* The loops come last, because taking the lumped inductances out below changes the lifted copy for
* the rest of the run.
alter iagb2 ac = 1
alter iagb2_a ac = 1
ac dec 40 1e9 200e9
wrdata loop_agb2.txt v(xlift.agb2) v(AGB2_A)
alter iagb2 ac = 0
alter iagb2_a ac = 0
alter iagb3 ac = 1
alter iagb3_a ac = 1
ac dec 40 1e9 200e9
wrdata loop_agb3.txt v(xlift.agb3) v(AGB3_A)
alter iagb3 ac = 0
alter iagb3_a ac = 0
alter iagc2 ac = 1
alter iagc2_a ac = 1
ac dec 40 1e9 200e9
wrdata loop_agc2.txt v(xlift.agc2) v(AGC2_A)
alter iagc2 ac = 0
alter iagc2_a ac = 0
alter iagc3 ac = 1
alter iagc3_a ac = 1
ac dec 40 1e9 200e9
wrdata loop_agc3.txt v(xlift.agc3) v(AGC3_A)
alter iagc3 ac = 0
alter iagc3_a ac = 0

* Take the lumped inductances out of both copies and measure the loops again
foreach lump wb1 wc1 wb2 wc2 wb3 wc3 e1 e2 e3 gb1 gc1 gb2 gb3 gc2 gc3 sense tap vsense feed2 feed3 s12 s23 vss vssin vssout
  alter l.xlift.xcore.llump_$lump = 1e-18
  alter l.xoff.xcore.llump_$lump = 1e-18
end
alter iagb2 ac = 1
alter iagb2_a ac = 1
ac dec 40 1e9 200e9
wrdata loop_agb2_no_l.txt v(xlift.agb2) v(AGB2_A)
alter iagb2 ac = 0
alter iagb2_a ac = 0
alter iagb3 ac = 1
alter iagb3_a ac = 1
ac dec 40 1e9 200e9
wrdata loop_agb3_no_l.txt v(xlift.agb3) v(AGB3_A)
alter iagb3 ac = 0
alter iagb3_a ac = 0
alter iagc2 ac = 1
alter iagc2_a ac = 1
ac dec 40 1e9 200e9
wrdata loop_agc2_no_l.txt v(xlift.agc2) v(AGC2_A)
alter iagc2 ac = 0
alter iagc2_a ac = 0
alter iagc3 ac = 1
alter iagc3_a ac = 1
ac dec 40 1e9 200e9
wrdata loop_agc3_no_l.txt v(xlift.agc3) v(AGC3_A)
alter iagc3 ac = 0
alter iagc3_a ac = 0
.endc
.end
