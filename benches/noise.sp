gemshunt noise figure after trim
.include ../circuits/gemshunt.sp
.include supply.inc

* Noiseless 50 ohm source and load; F = 1 + added noise over the source's own at 290 K
* The source resistor's instance temperature is not used: ngspice 45 takes it as an offset
* above 27 C in .noise (temp=16.85 gave 317 K at every circuit temperature).
vsource src 0 dc 0 ac 1
rsource src RFIN 50 noisy=0
rload RFOUT 0 50 noisy=0

.control
op
.include search.inc
noise v(RFOUT) vsource lin 1 60e9 60e9
let nf_60g_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
print nf_60g_db
.endc
.end
