* gemshunt_core shortened to 4 half-LSB units, hand-written in the form of a flat capacitance-only extraction

.subckt gemshunt_core RFIN RFOUT VCC VSS VB1 VB23 VREFD AGC1 B1 C1 B2 C2 B3 C3 AGB1
+ AGB2 AGB3
xq1_1 C1 B1 VSS VSS npn13G2 Nx=1 le=900n we=70n
xq1_2 C1 B1 VSS VSS npn13G2 Nx=1 le=900n we=70n
xq1_3 C1 B1 VSS VSS npn13G2 Nx=1 le=900n we=70n
xq1_4 C1 B1 VSS VSS npn13G2 Nx=1 le=900n we=70n
xq1_5 C1 B1 VSS VSS npn13G2 Nx=1 le=900n we=70n
xq1_6 C1 B1 VSS VSS npn13G2 Nx=1 le=900n we=70n
xq1_7 C1 B1 VSS VSS npn13G2 Nx=1 le=900n we=70n
xq1_8 C1 B1 VSS VSS npn13G2 Nx=1 le=900n we=70n
xq2_1 C2 B2 VSS VSS npn13G2 Nx=1 le=900n we=70n
xq2_2 C2 B2 VSS VSS npn13G2 Nx=1 le=900n we=70n
xq3_1 C3 B3 VSS VSS npn13G2 Nx=1 le=900n we=70n
xq3_2 C3 B3 VSS VSS npn13G2 Nx=1 le=900n we=70n
xq3_3 C3 B3 VSS
+ VSS npn13G2 Nx=1 le=900n we=70n
xcin RFIN B1 cap_cmim w=23u l=27.2u
xcc2 C1 B2 cap_cmim w=25u l=25u
xcc3 C2 B3 cap_cmim w=25u l=25u
xcout C3 RFOUT cap_cmim w=19u l=33u
xrc1 C1 AGC1 VSS rppd w=2u l=2.75u
xrb2 B2 AGB2 VSS rppd w=2u l=1.82u
xrc2 C2 VCC VSS rppd w=1u l=2.13u
xrb3 B3 AGB3 VSS rppd w=1u l=1.04u
xrc3 VCC C3 VSS rppd w=3u l=1.47u
xrf1 AGB1 VB1 VSS rppd w=1u l=3.6u
xrf2 AGB2 VB23 VSS rppd w=1u l=9u
xrf3 VB23 AGB3 VSS rppd w=1u l=6u
xrs1 VCC AGC1 VSS rppd w=4u l=3.6u
xrs2 VCC AGC1 VSS rppd w=4u l=3.6u
xrs3 VCC AGC1 VSS rppd w=4u l=3.6u
xrr1 VCC a_812_1404# VSS rppd w=4u l=3.6u
xrr2 a_812_1404# a_812_1412# VSS rppd w=4u l=3.6u
xrr3 a_812_1412# a_812_1420# VSS rppd w=4u l=3.6u
xrr4 a_812_1420# a_812_1428# VSS rppd w=4u l=3.6u
xrr5 a_812_1428# a_812_1436# VSS rppd w=4u l=3.6u
xrr6 a_812_1436# a_812_1444# VSS rppd w=4u l=3.6u
xrr7 a_812_1444# a_812_1452# VSS rppd w=4u l=3.6u
xrr8 a_812_1452# a_812_1460# VSS rppd w=4u l=3.6u
xrr9 a_812_1460# a_830_1468# VSS rppd w=4u l=3.6u
xrh1 a_830_1468# VREFD VSS rppd w=4u l=3.6u
xrh2 a_830_1468# VREFD VSS rppd w=4u l=3.6u
xrh3 a_830_1468# VREFD VSS rppd w=4u l=3.6u
xrh4 a_830_1468# VREFD VSS rppd w=4u l=3.6u
xagb1 AGB1 VSS cap_cmim w=25u l=25u m=24
xagc1 AGC1 VSS cap_cmim w=25u l=25u m=24
xagb2 AGB2 VSS cap_cmim w=25u l=25u m=28
xagb3 AGB3 VSS cap_cmim w=25u l=25u m=28
xagc2 VCC VSS cap_cmim l=24u w=25u m=28
xagc3 VCC VSS cap_cmim w=25u l=25u m=28
C0 RFIN VSS 14.7f
C1 B1 VSS 9.81f
C2 C1 VSS 11.2f
C3 B2 VSS 7.63f
C4 C2 VSS 8.09f
C5 B3 VSS 7.95f
C6 C3 VSS 8.41f
C7 RFOUT VSS 15.3f
C8 B1 C1 0.412f
C9 C2 B3 0.388f
C10 AGC1 VSS 2.17f
C11 VCC VSS 4.06f
C12 a_830_1468# VSS 0.91f
C13 VREFD VSS 0.66f
C14 VSS AGB1 1.53f
C15 AGB2 VSS 1.52f
C16 AGB3 VSS 1.51f
.ends
