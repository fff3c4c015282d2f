gemshunt impulse response of the inner RF nodes
.include ../circuits/gemshunt.sp
.include exposed.inc

* A DC supply (the amplifier is settled before the kick), tester reference, trim pins
vsupply vsrc 0 dc {vdd}
lbond vsrc vbond 0.5n
rbond vbond VCC 0.2
iref 0 IREF dc 100u
vtrim4 TRIM4 0 dc {vdd}
vtrim3 TRIM3 0 dc 0
vtrim2 TRIM2 0 dc 0
vtrim1 TRIM1 0 dc 0
vtrim0 TRIM0 0 dc 0
ccomp COMP 0 10f
btemp ntemp 0 v=temper
rtemp ntemp 0 1meg
* Every ground pin on the macro's ground, and both RF ports on ground 0
lground VSS 0 0
xdut RFIN RFOUT VCC VSS IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 COMP B1 C1 B2 C2 B3 C3 AGB2 AGB3 AGC2 AGC3 VSS VSS gemshunt_exposed
rin RFIN 0 50
rout RFOUT 0 50

* Kick every inner RF node with a 2 ps current pulse, so that every natural frequency is excited
ikb1 0 B1 dc 0 pulse(0 1m 20p 1p 1p 2p 1)
ikc1 0 C1 dc 0 pulse(0 1m 20p 1p 1p 2p 1)
ikc2 0 C2 dc 0 pulse(0 1m 20p 1p 1p 2p 1)
ikc3 0 C3 dc 0 pulse(0 1m 20p 1p 1p 2p 1)

* Watch each node through a 10 GHz high-pass, which drops the slow settling of the bias
eb1 hb1a 0 B1 0 1
chb1 hb1a hb1 1p
rhb1 hb1 0 16
ec1 hc1a 0 C1 0 1
chc1 hc1a hc1 1p
rhc1 hc1 0 16
ec2 hc2a 0 C2 0 1
chc2 hc2a hc2 1p
rhc2 hc2 0 16
ec3 hc3a 0 C3 0 1
chc3 hc3a hc3 1p
rhc3 hc3 0 16

.control
op
.include search.inc
save v(hb1) v(hc1) v(hc2) v(hc3)
tran 0.2p 2n 0 0.5p
* A stable chain rings down by far more than 40 dB between the windows; a growing mode does not
let mag_hb1 = abs(v(hb1))
meas tran early_hb1 max mag_hb1 from=40p to=400p
meas tran late_hb1 max mag_hb1 from=1.6n to=2n
let mag_hc1 = abs(v(hc1))
meas tran early_hc1 max mag_hc1 from=40p to=400p
meas tran late_hc1 max mag_hc1 from=1.6n to=2n
let mag_hc2 = abs(v(hc2))
meas tran early_hc2 max mag_hc2 from=40p to=400p
meas tran late_hc2 max mag_hc2 from=1.6n to=2n
let mag_hc3 = abs(v(hc3))
meas tran early_hc3 max mag_hc3 from=40p to=400p
meas tran late_hc3 max mag_hc3 from=1.6n to=2n
let ratios = vector(4)
let ratios[0] = late_hb1/early_hb1
let ratios[1] = late_hc1/early_hc1
let ratios[2] = late_hc2/early_hc2
let ratios[3] = late_hc3/early_hc3
let ring_db = 20*log10(vecmax(ratios))
print ring_db
.endc
.end
