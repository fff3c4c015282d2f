* inductor with Q of q at 60 GHz, 12 unless given

.subckt ind_q12 P N l=50p q=12
.param w60=2*3.14159265*60e9 r60={w60*l/q} rdc={r60/10} rx={(r60 - rdc)*26/25}
* The loss sits mostly in rx, shunted by lx at five times its resistance at 60 GHz, so the DC resistance
* is a tenth of the 60 GHz loss as with skin effect, and Q is exactly q at 60 GHz.
l1 P a {l - rx*5/26/w60}
rdc a b {rdc}
rx b N {rx}
lx b N {5*rx/w60}
.ends ind_q12
