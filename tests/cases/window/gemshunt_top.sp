* gemshunt

.subckt gemshunt RFIN RFOUT VCC VSS IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 COMP VSSIN VSSOUT
xcore RFIN RFOUT VCC VSS VB1 VB23 VREFD AGC1 B1 C1 B2 C2 B3 C3 AGB1 AGB2 AGB3 AGC2 AGC3 SENSE VSSIN VSSOUT gemshunt_core

* shunt inductors, stagger-tuned about 60 GHz
xlb1 B1 AGB1 ind_q12 l=57p  $ input match at 28 pH of Q1 emitter return, S11 against NF at ss_bcs
xlc1 C1 AGC1 ind_q12 l=76p  $ C1 and B2 tuned high, so the input of Q1 keeps a positive Miller conductance below the band
xlb2 B2 AGB2 ind_q12 l=108p
xlc2 C2 AGC2 ind_q12 l=137p
xlb3 B3 AGB3 ind_q12 l=98p
xlc3 C3 AGC3 ind_q12 l=94p  $ tunes the 80 fF output node to the band, loaded by xrc3

* bias and trim
xbias IREF VREFD VB1 VB23 NBIAS VCC VSS bias_mirror
xdac VB1 NBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VCC VSS trim_dac
xcomp SENSE VREFD COMP NBIAS VCC VSS trim_comp
.ends gemshunt
