* an S-parameter deck and a ring-down deck left with the RF ports on their own ground pins

.include ../../../circuits/gemshunt.sp
.include ../../../benches/exposed.inc

lground VSS 0 0
xdut RFIN RFOUT VCC VSS IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 COMP VSSIN VSSOUT gemshunt
vport1 RFIN VSSIN dc 0 ac 1 portnum 1 z0 50
vport2 RFOUT VSSOUT dc 0 ac 0 portnum 2 z0 50

* only the output's pins left apart, on an instance split over two lines
lground_r VSS_R 0 0
xring RFIN_R RFOUT_R VCC VSS_R IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 COMP_R B1 C1 B2 C2 B3 C3
+ AGB2 AGB3 AGC2 AGC3 VSS_R VSSOUT_R gemshunt_exposed
rout_r RFOUT_R VSSOUT_R 50

* joined, as every bench must be
lground_j VSS_J 0 0
xjoined RFIN_J RFOUT_J VCC VSS_J IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 COMP_J VSS_J VSS_J gemshunt
