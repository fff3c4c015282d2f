gemshunt S-parameters after trim
.include ../circuits/gemshunt.sp
.include supply.inc

* 50 ohm ports on the ports' reference
vport1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
vport2 RFOUT 0 dc 0 ac 0 portnum 2 z0 50

.control
op
.include search.inc
sp lin 161 40e9 80e9 0
wrdata sparam.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
