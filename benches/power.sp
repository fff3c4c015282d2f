gemshunt supply power
.include ../circuits/gemshunt.sp
.include supply.inc
rin RFIN 0 50
rout RFOUT 0 50

.control
* Take the power at the code that the search finds, from a transient, because an operating
* point that fails would silently become a transient one
op
.include search.inc
save i(vsupply) v(vsrc)
tran 1n 1.2u 0 2n
meas tran isupply avg i(vsupply) from=1u to=1.2u
meas tran vsource avg v(vsrc) from=1u to=1.2u
let p_supply_mw = -isupply*vsource*1000
print p_supply_mw
.endc
.end
