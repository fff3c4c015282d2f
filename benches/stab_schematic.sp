gemshunt stability on the schematic core with estimated wiring
.include est.inc

* Supply through a bond wire from a ramped source, tester reference and static trim pins
vsupply vsrc 0 dc {vdd} pwl(0 0 200n {vdd})
lbond vsrc vbond 0.5n
rbond vbond VCC 0.2
iref 0 IREF dc 100u
vtrim4 TRIM4 0 dc {vdd}
vtrim3 TRIM3 0 dc 0
vtrim2 TRIM2 0 dc 0
vtrim1 TRIM1 0 dc 0
vtrim0 TRIM0 0 dc 0
ccomp COMP 0 10f

* Read the corner's temperature back, for the search at the test condition
btemp ntemp 0 v=temper
rtemp ntemp 0 1meg
* Every ground pin (VSS, VSSIN, VSSOUT) joined on the macro's ground, as on an integrator's ground
* plane, and that node on ground 0 through an explicit element, zero for the specification's rows.
* Both RF ports return to ground 0, the ports' reference.
lground VSS 0 0
xdut RFIN RFOUT VCC VSS IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 COMP VSS VSS gemshunt_est

* 50 ohm ports on the amplifier, both on the ports' reference
vport1 RFIN 0 dc 0 ac 0 portnum 1 z0 50
vport2 RFOUT 0 dc 0 ac 0 portnum 2 z0 50

* The same amplifier on its own supply, with the AC grounds of stages two and three brought out
lground_b VSS_B 0 0
xamp RFIN_B RFOUT_B VCC_B VSS_B IREF_B TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 COMP_B B1_B C1_B B2_B C2_B B3_B C3_B AGB2_B AGB3_B AGC2_B AGC3_B VSS_B VSS_B gemshunt_exposed_est
vsupply_b vsrc_b 0 dc {vdd}
lbond_b vsrc_b vbond_b 0.5n
rbond_b vbond_b VCC_B 0.2
iref_b 0 IREF_B dc 100u
ccomp_b COMP_B 0 10f
rin_b RFIN_B 0 50
rout_b RFOUT_B 0 50
iagb2 0 AGB2_B dc 0 ac 0
iagb3 0 AGB3_B dc 0 ac 0
iagc2 0 AGC2_B dc 0 ac 0
iagc3 0 AGC3_B dc 0 ac 0

* The same amplifier unpowered, with every passive part in place, gives the impedance that the
* AC grounds would have with no gain behind them; VCC returns through its own bond wire
lground_a VSS_A 0 0
xoff RFIN_A RFOUT_A VCC_A VSS_A IREF_A TRIM4_A TRIM3_A TRIM2_A TRIM1_A TRIM0_A COMP_A B1_A C1_A B2_A C2_A B3_A C3_A AGB2_A AGB3_A AGC2_A AGC3_A VSS_A VSS_A gemshunt_exposed_est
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
iagb2_a 0 AGB2_A dc 0 ac 0
iagb3_a 0 AGB3_A dc 0 ac 0
iagc2_a 0 AGC2_A dc 0 ac 0
iagc3_a 0 AGC3_A dc 0 ac 0

.control
op
.include search.inc
sp dec 40 1e9 200e9 0
wrdata stab_dec.txt s_1_1 s_2_1 s_1_2 s_2_2
sp lin 181 20e9 200e9 0
wrdata stab_lin.txt s_1_1 s_2_1 s_1_2 s_2_2
* Drive each AC ground of both copies in turn
alter iagb2 ac = 1
alter iagb2_a ac = 1
ac dec 40 1e9 200e9
wrdata loop_agb2.txt v(AGB2_B) v(AGB2_A)
alter iagb2 ac = 0
alter iagb2_a ac = 0
alter iagb3 ac = 1
alter iagb3_a ac = 1
ac dec 40 1e9 200e9
wrdata loop_agb3.txt v(AGB3_B) v(AGB3_A)
alter iagb3 ac = 0
alter iagb3_a ac = 0
alter iagc2 ac = 1
alter iagc2_a ac = 1
ac dec 40 1e9 200e9
wrdata loop_agc2.txt v(AGC2_B) v(AGC2_A)
alter iagc2 ac = 0
alter iagc2_a ac = 0
alter iagc3 ac = 1
alter iagc3_a ac = 1
ac dec 40 1e9 200e9
wrdata loop_agc3.txt v(AGC3_B) v(AGC3_A)
alter iagc3 ac = 0
alter iagc3_a ac = 0
.endc
.end
