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
xdut RFIN RFOUT VCC VSS IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 COMP VSS VSS gemshunt
