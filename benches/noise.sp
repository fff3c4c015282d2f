gemshunt noise figure after trim
.include ../circuits/gemshunt.sp
.include supply.inc

* 50 ohm source at 290 K and a noiseless 50 ohm load
vsource src 0 dc 0 ac 1
rsource src RFIN 50 temp=16.85
rload RFOUT 0 50 noisy=0

.control
op
.include search.inc
noise v(RFOUT) vsource lin 1 60e9 60e9
let nf_60g_db = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
print nf_60g_db
.endc
.end
