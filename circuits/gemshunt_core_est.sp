* gemshunt core with estimated wire loads

.subckt gemshunt_core_est RFIN RFOUT VCC VSS VB1 VB23 VREFD AGC1 B1 C1 B2 C2 B3 C3 AGB1 AGB2 AGB3 AGC2 AGC3 SENSE VSSIN VSSOUT

* stage one: 8 one-emitter devices at 0.34 mA, the flat bottom of NFmin
* The emitter return (le1) is drawn at 28 pH: it gives the input a real part without noise and keeps it
* resistive below the band, where the ground tolerance is set.
xq1_1 c1d b1d e1 vss1 npn13G2 Nx=1  $ loaded input near 50 ohm with S11 and NF both in budget
xq1_2 c1d b1d e1 vss1 npn13G2 Nx=1
xq1_3 c1d b1d e1 vss1 npn13G2 Nx=1
xq1_4 c1d b1d e1 vss1 npn13G2 Nx=1
xq1_5 c1d b1d e1 vss1 npn13G2 Nx=1
xq1_6 c1d b1d e1 vss1 npn13G2 Nx=1
xq1_7 c1d b1d e1 vss1 npn13G2 Nx=1
xq1_8 c1d b1d e1 vss1 npn13G2 Nx=1

* stages two and three at 2.2 mA per emitter, the knee of MSG and the peak of fT
* Stage three's emitter return (le3) is drawn at 38 pH, which takes out the gain that the matched output
* adds without a DC drop in the VB23 mirror.
xq2_1 c2d b2d e2 vss2 npn13G2 Nx=1  $ same density as Q3 and D23, all fed from VB23
xq2_2 c2d b2d e2 vss2 npn13G2 Nx=1
xq3_1 c3d b3d e3 vss3 npn13G2 Nx=1  $ one more emitter than Q2 for the 50 ohm load
xq3_2 c3d b3d e3 vss3 npn13G2 Nx=1
xq3_3 c3d b3d e3 vss3 npn13G2 Nx=1

* Wiring estimates below are taken from the drawn core's lumps (60 GHz) and extraction at typ

* emitter returns to each stage's own ground: at 60 GHz 5 pH adds wT x Le, about 6 ohm, to Q1's input
* Stages one and three return through TopMetal2 straps whose 60 GHz resistance is three to five times their DC
* resistance, so each keeps its DC resistance in series and carries the excess in a resistor shunted by an
* inductor, as the lumps do (28.3 pH, 0.32 ohm at DC and 1.05 ohm at 60 GHz; 37.7 pH, 0.27 and 1.35 ohm).
rle1 e1 e1r 0.315
le1 e1r e1x 27.9p
rle1x e1x vss1 0.759
lle1x e1x vss1 10.1p
le2 e2 e2r 2.2p
rle2 e2r vss2 0.066
rle3 e3 e3r 0.266
le3 e3r e3x 37.1p
rle3x e3x vss3 1.123
lle3x e3x vss3 14.9p

* stage grounds: the planes between the stages, and each RF port's ground pins over the plane under its path
* The VSS pin stands on RFIN's ground column, and the supply current of every stage crosses vss and vssin,
* so they keep their DC resistance.
ls12 vss1 s12r 7.6p
rs12 s12r vss2 0.75
ls23 vss2 s23r 7.5p
rs23 s23r vss3 0.77
lvss VSS vssr 1.2p
rvss vssr VSSIN 0.006
lvssin VSSIN vssinr 1.7p
rvssin vssinr vss1 0.004
lvssout VSSOUT vssoutr 1.0p
rvssout vssoutr vss3 0.21

* RF wiring from the device rows to the inductor pins, with each node's capacitance to ground and the AC grounds
rwb1 b1d b1w 0.51
lwb1 b1w B1 9.8p
rwc1 c1d c1w 0.40
lwc1 c1w C1 4.7p
rwb2 b2d b2w 0.45
lwb2 b2w B2 8.2p
rwc2 c2d c2w 0.31
lwc2 c2w C2 3.2p
rwb3 b3d b3w 0.45
lwb3 b3w B3 8.2p
rwc3 c3d c3w 0.31
lwc3 c3w C3 3.2p
cwb1 B1 vss1 67f
cwc1 C1 vss1 60f
cwb2 B2 vss2 38f
cwc2 C2 vss2 33f
cwb3 B3 vss3 41f
cwc3 C3 vss3 33f
cwin RFIN VSSIN 18f
cwout RFOUT VSSOUT 29f

* coupling capacitors: near-shorts, 2.7 ohm at 60 GHz against nodes of 50 ohm or more
* The port capacitors keep a 25 um cap's area, drawn tall across their paths to keep the port grounds short.
xcin B1 RFIN cap_cmim w=23u l=27.2u
xcc2 C1 B2 cap_cmim w=25u l=25u
xcc3 C2 B3 cap_cmim w=25u l=25u
xcout C3 RFOUT cap_cmim w=19u l=33u

* de-Q loads: each CE stage alone has k near 0.3, so these set the interstage gain and keep k high
xrc1 C1 agc1p VSS rppd w=2u l=2.75u  $ 390 ohm, light, for NF at ss_bcs
xrb2 B2 agb2p VSS rppd w=2u l=1.82u  $ 270 ohm, the main load of the first interstage
xrc2 C2 agc2p VSS rppd w=1u l=2.13u  $ 617 ohm
xrb3 B3 agb3p VSS rppd w=1u l=1.04u  $ 338 ohm
xrc3 C3 agc3p VSS rppd w=3u l=1.47u  $ 150 ohm: with LC3 the output node sits near 50 ohm

* base feeds into the base AC grounds, 1 kohm keeps the feed noise off the grounds
xrf1 AGB1 VB1 VSS rppd w=1u l=3.6u
xrf2 AGB2 VB23 VSS rppd w=1u l=9u  $ 2.5 units for 2 emitters, as D23 has 5 for 1
xrf3 AGB3 VB23 VSS rppd w=1u l=6u  $ 5/3 units for 3 emitters

* stage-one sense: Rsense 3 units in parallel, Rref 9 in series, half-LSB piece 14 in parallel
* Every unit is one rppd shape placed common-centroid, so only their ratio sets the trim target
* (27 x Iref = 2.7 mA); the half-LSB piece lifts the comparator threshold by 0.8%, 0.45 of the DAC's step, so the search rounds.
xrs1 VCC rsb VSS rppd w=4u l=3.6u  $ 83.3 ohm, 225 mV at target
xrs2 VCC rsb VSS rppd w=4u l=3.6u
xrs3 VCC rsb VSS rppd w=4u l=3.6u
xrr1 VCC rr1 VSS rppd w=4u l=3.6u  $ 2.25 kohm, 225 mV at 100 uA
xrr2 rr1 rr2 VSS rppd w=4u l=3.6u
xrr3 rr2 rr3 VSS rppd w=4u l=3.6u
xrr4 rr3 rr4 VSS rppd w=4u l=3.6u
xrr5 rr4 rr5 VSS rppd w=4u l=3.6u
xrr6 rr5 rr6 VSS rppd w=4u l=3.6u
xrr7 rr6 rr7 VSS rppd w=4u l=3.6u
xrr8 rr7 rr8 VSS rppd w=4u l=3.6u
xrr9 rr8 vrefd_top VSS rppd w=4u l=3.6u
xrh1 vrefd_top VREFD VSS rppd w=4u l=3.6u  $ 17.9 ohm
xrh2 vrefd_top VREFD VSS rppd w=4u l=3.6u
xrh3 vrefd_top VREFD VSS rppd w=4u l=3.6u
xrh4 vrefd_top VREFD VSS rppd w=4u l=3.6u
xrh5 vrefd_top VREFD VSS rppd w=4u l=3.6u
xrh6 vrefd_top VREFD VSS rppd w=4u l=3.6u
xrh7 vrefd_top VREFD VSS rppd w=4u l=3.6u
xrh8 vrefd_top VREFD VSS rppd w=4u l=3.6u
xrh9 vrefd_top VREFD VSS rppd w=4u l=3.6u
xrh10 vrefd_top VREFD VSS rppd w=4u l=3.6u
xrh11 vrefd_top VREFD VSS rppd w=4u l=3.6u
xrh12 vrefd_top VREFD VSS rppd w=4u l=3.6u
xrh13 vrefd_top VREFD VSS rppd w=4u l=3.6u
xrh14 vrefd_top VREFD VSS rppd w=4u l=3.6u

* sense path: Rsense to its array, and a current-free Kelvin tap to the comparator
rws rsb AGC1 0.003
rtap rsb SENSE 0.97

* VCC feed metal into the AGC2 and AGC3 plates, behind their necks, so that the two collector grounds
* meet only through their capacitors
rfeed2 VCC agc2f 0.30
lfeed2 agc2f agc2p 172p
rfeed3 VCC agc3f 0.29
lfeed3 agc3f agc3p 260p

* AC grounds: one cap_cmim array for each inductor behind its lumped R_GND and inductance, on its stage's ground
* No array is shared, so no inductor's return current flows through another stage's ground.
lgb1 AGB1 agb1l 4.4p
rgb1 agb1l agb1p 0.30
xagb1 agb1p vss1 cap_cmim w=25u l=25u m=24
lgc1 AGC1 agc1l 4.2p
rgc1 agc1l agc1p 0.29
xagc1 agc1p vss1 cap_cmim w=25u l=25u m=24
lgb2 AGB2 agb2l 4.7p
rgb2 agb2l agb2p 0.47
xagb2 agb2p vss2 cap_cmim w=25u l=25u m=28
lgb3 AGB3 agb3l 4.6p
rgb3 agb3l agb3p 0.45
xagb3 agb3p vss3 cap_cmim w=25u l=25u m=28
lgc2 AGC2 agc2l 4.6p
rgc2 agc2l agc2p 0.45
xagc2 agc2p vss2 cap_cmim w=25u l=24u m=28
lgc3 AGC3 agc3l 6.3p
rgc3 agc3l agc3p 0.62
xagc3 agc3p vss3 cap_cmim w=25u l=25u m=28
.ends gemshunt_core_est
