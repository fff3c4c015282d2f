* Trim current DAC

.subckt trim_dac IDAC NBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VCC VSS

* Invert the trim bits for the IDAC switches
XMPI0 TRIMB0 TRIM0 VCC VCC sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ near minimum, still far faster than the ns trim edges
XMNI0 TRIMB0 TRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMPI1 TRIMB1 TRIM1 VCC VCC sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMNI1 TRIMB1 TRIM1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMPI2 TRIMB2 TRIM2 VCC VCC sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMNI2 TRIMB2 TRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMPI3 TRIMB3 TRIM3 VCC VCC sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMNI3 TRIMB3 TRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMPI4 TRIMB4 TRIM4 VCC VCC sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMNI4 TRIMB4 TRIM4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* Mirror NBIAS into binary legs
XMM0 X0 NBIAS VSS VSS sg13_lv_nmos w=4.9u l=2u ng=1 $ 0.245 of MREF, one 24.5 uA unit: 31 units span 54.6% of the Ic1 target at typ, +/-25% at every corner
+ as=1.47p ad=1.47p ps=10.4u pd=10.4u
XMM1 X1 NBIAS VSS VSS sg13_lv_nmos w=9.8u l=2u ng=2 $ 2 units
+ as=2.94p ad=2.94p ps=20.2u pd=20.2u
XMM2 X2 NBIAS VSS VSS sg13_lv_nmos w=19.6u l=2u ng=4 $ 4 units
+ as=5.88p ad=5.88p ps=39.8u pd=39.8u
XMM3 X3 NBIAS VSS VSS sg13_lv_nmos w=39.2u l=2u ng=8 $ 8 units
+ as=11.76p ad=11.76p ps=79u pd=79u
XMM4 X4 NBIAS VSS VSS sg13_lv_nmos w=78.4u l=2u ng=16 $ 16 units
+ as=23.52p ad=23.52p ps=157.4u pd=157.4u

* Steer each leg to IDAC while its bit is low, else to VCC
* The two switches of a leg are alike, so the X node settles back to the same
* voltage after the leg changes side and only dips during the gate crossover.
XMON0 IDAC TRIMB0 X0 VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ 2u per current unit, the same density in every leg
+ as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMOFF0 VCC TRIM0 X0 VSS sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMON1 IDAC TRIMB1 X1 VSS sg13_lv_nmos w=4u l=0.13u ng=2
+ as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMOFF1 VCC TRIM1 X1 VSS sg13_lv_nmos w=4u l=0.13u ng=2
+ as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMON2 IDAC TRIMB2 X2 VSS sg13_lv_nmos w=8u l=0.13u ng=4
+ as=2.4p ad=2.4p ps=16.6u pd=16.6u
XMOFF2 VCC TRIM2 X2 VSS sg13_lv_nmos w=8u l=0.13u ng=4
+ as=2.4p ad=2.4p ps=16.6u pd=16.6u
XMON3 IDAC TRIMB3 X3 VSS sg13_lv_nmos w=16u l=0.13u ng=8
+ as=4.8p ad=4.8p ps=32.6u pd=32.6u
XMOFF3 VCC TRIM3 X3 VSS sg13_lv_nmos w=16u l=0.13u ng=8
+ as=4.8p ad=4.8p ps=32.6u pd=32.6u
XMON4 IDAC TRIMB4 X4 VSS sg13_lv_nmos w=32u l=0.13u ng=16
+ as=9.6p ad=9.6p ps=64.6u pd=64.6u
XMOFF4 VCC TRIM4 X4 VSS sg13_lv_nmos w=32u l=0.13u ng=16
+ as=9.6p ad=9.6p ps=64.6u pd=64.6u

.ends trim_dac
