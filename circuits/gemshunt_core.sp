* gemshunt core, devices only
* The view that LVS compares with the layout; the simulated views add the wiring.

.subckt gemshunt_core RFIN RFOUT VCC VSS VB1 VB23 VREFD AGC1 B1 C1 B2 C2 B3 C3 AGB1 AGB2 AGB3

* stage one: 8 one-emitter devices at 0.34 mA, the flat bottom of NFmin
* The emitters return to the stage ground through 28 pH of drawn strap (le1 in the estimated view). That
* inductance gives the input a real part without noise and keeps it resistive below the band, where the
* ground tolerance is set; at 21 pH S11 at ff_wcs rises past -8 dB.
xq1_1 C1 B1 VSS VSS npn13G2 Nx=1  $ loaded input near 50 ohm with S11 and NF both in budget
xq1_2 C1 B1 VSS VSS npn13G2 Nx=1
xq1_3 C1 B1 VSS VSS npn13G2 Nx=1
xq1_4 C1 B1 VSS VSS npn13G2 Nx=1
xq1_5 C1 B1 VSS VSS npn13G2 Nx=1
xq1_6 C1 B1 VSS VSS npn13G2 Nx=1
xq1_7 C1 B1 VSS VSS npn13G2 Nx=1
xq1_8 C1 B1 VSS VSS npn13G2 Nx=1

* stages two and three at 2.2 mA per emitter, the knee of MSG and the peak of fT
* Stage three's emitters return through 38 pH of drawn strap (le3 in the estimated view), which takes out
* the gain that the matched output adds without a DC drop in the VB23 mirror.
xq2_1 C2 B2 VSS VSS npn13G2 Nx=1  $ same density as Q3 and D23, all fed from VB23
xq2_2 C2 B2 VSS VSS npn13G2 Nx=1
xq3_1 C3 B3 VSS VSS npn13G2 Nx=1  $ one more emitter than Q2 for the 50 ohm load
xq3_2 C3 B3 VSS VSS npn13G2 Nx=1
xq3_3 C3 B3 VSS VSS npn13G2 Nx=1

* coupling capacitors: near-shorts, 2.7 ohm at 60 GHz against nodes of 50 ohm or more
* The port capacitors keep a 25 um cap's area, drawn tall across their paths to keep the port grounds short.
xcin B1 RFIN cap_cmim w=23u l=27.2u
xcc2 C1 B2 cap_cmim w=25u l=25u
xcc3 C2 B3 cap_cmim w=25u l=25u
xcout C3 RFOUT cap_cmim w=19u l=33u

* de-Q loads: each CE stage alone has k near 0.3, so these set the interstage gain and keep k high
xrc1 C1 AGC1 VSS rppd w=2u l=2.75u  $ 390 ohm, light, for NF at ss_bcs
xrb2 B2 AGB2 VSS rppd w=2u l=1.82u  $ 270 ohm, the main load of the first interstage
xrc2 C2 VCC VSS rppd w=1u l=2.13u  $ 617 ohm
xrb3 B3 AGB3 VSS rppd w=1u l=1.04u  $ 338 ohm
xrc3 C3 VCC VSS rppd w=3u l=1.47u  $ 150 ohm to the AGC3 plate (VCC here): with LC3 the output node sits near 50 ohm

* base feeds into the base AC grounds, 1 kohm keeps the feed noise off the grounds
xrf1 AGB1 VB1 VSS rppd w=1u l=3.6u
xrf2 AGB2 VB23 VSS rppd w=1u l=9u  $ 2.5 units for 2 emitters, as D23 has 5 for 1
xrf3 AGB3 VB23 VSS rppd w=1u l=6u  $ 5/3 units for 3 emitters

* stage-one sense: Rsense 3 units in parallel, Rref 9 in series, half-LSB piece 14 in parallel
* Every unit is one rppd shape placed common-centroid, so only their ratio sets the trim target
* (27 x Iref = 2.7 mA); the half-LSB piece lifts the comparator threshold by 0.8%, 0.45 of the DAC's step, so the search rounds.
xrs1 VCC AGC1 VSS rppd w=4u l=3.6u  $ 83.3 ohm, 225 mV at target
xrs2 VCC AGC1 VSS rppd w=4u l=3.6u
xrs3 VCC AGC1 VSS rppd w=4u l=3.6u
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

* AC grounds: one cap_cmim array for each inductor, the collector arrays of stages two and three on VCC
* Their R_GND and return inductance come from the drawn geometry, not from this view. The AGC2 cells are
* 24 um long so that the extraction tells the two arrays on VCC apart.
xagb1 AGB1 VSS cap_cmim w=25u l=25u m=24
xagc1 AGC1 VSS cap_cmim w=25u l=25u m=24
xagb2 AGB2 VSS cap_cmim w=25u l=25u m=28
xagb3 AGB3 VSS cap_cmim w=25u l=25u m=28
xagc2 VCC VSS cap_cmim w=25u l=24u m=28
xagc3 VCC VSS cap_cmim w=25u l=25u m=28
.ends gemshunt_core
