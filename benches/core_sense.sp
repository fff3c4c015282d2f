* gemshunt core sense ratio from DC currents

.param vdd=1.2

* Hold Rsense and the reference string near their trim drops
VCC VCC 0 {vdd}
VAGC1 AGC1 0 {vdd-0.225}
VREFD VREFD 0 {vdd-0.2}

* Keep rc1 and rc2 current-free and bias the stages just on
* A small base drive keeps the HBT self-heating solution away from zero current.
VC1 C1 0 {vdd-0.225}
VC2 C2 0 {vdd}
VC3 C3 0 {vdd}
VB1 B1 0 0.7
VBF1 VB1 0 0.7
VB2 B2 0 0.7
VB3 B3 0 0.7
VBF23 VB23 0 0.7
VRFIN RFIN 0 0
VRFOUT RFOUT 0 0

LGROUND VSS 0 0
XDUT RFIN RFOUT VCC VSS VB1 VB23 VREFD AGC1 B1 C1 B2 C2 B3 C3 AGB1 AGB2 AGB3 gemshunt_core

.control
op
let r_sense = 0.225 / i(vagc1)
let r_ref = 0.2 / i(vrefd)
let sense_ratio = r_ref / r_sense
print r_sense r_ref
print sense_ratio
.endc
.end
