* Trim comparator

.subckt trim_comp AGC1 VREFD COMP NBIAS VCC VSS

* compare AGC1 with VREFD
* The pair has only 0.14 to 0.18 V of Vds because the inputs sit 0.25 V below VCC.
* The load Vsg must stay low to keep the pair in saturation.
XTAIL tail NBIAS VSS VSS sg13_lv_nmos w=8u l=2u ng=16 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ 0.5u fingers as in XN2, about 35 uA
XINP mirror AGC1 tail VSS sg13_lv_nmos w=40u l=4u ng=4 as=12p ad=12p ps=80.6u pd=80.6u $ 160 um2 for a 0.44 mV pair sigma
XINN stage1 VREFD tail VSS sg13_lv_nmos w=40u l=4u ng=4 as=12p ad=12p ps=80.6u pd=80.6u $ matches XINP
XLOADD mirror mirror VCC VCC sg13_lv_pmos w=80u l=2u ng=8 as=24p ad=24p ps=160.6u pd=160.6u $ W/L 40 holds Vsg near 0.45 V, 160 um2 for matching
XLOADO stage1 mirror VCC VCC sg13_lv_pmos w=80u l=2u ng=8 as=24p ad=24p ps=160.6u pd=160.6u $ matches XLOADD

* add gain
XP2 stage2 stage1 VCC VCC sg13_lv_pmos w=10u l=2u ng=1 as=3p ad=3p ps=20.6u pd=20.6u $ one load finger, 1/8 of its current
XN2 stage2 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ 1/16 of the tail, equal to XP2 at balance

* drive the logic input
XOUTP COMP stage2 VCC VCC sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ sized for a 10 fF load
XOUTN COMP stage2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ sized for a 10 fF load
.ends trim_comp
