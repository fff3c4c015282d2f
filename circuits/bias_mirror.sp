* Bias mirror

.subckt bias_mirror IREF IREFC VB1 VB23 NBIAS VCC VSS

* Sink Iref in the reference diode and filter NBIAS
* The RC sits outside the diode loop because the tester capacitance on IREF
* together with an RC inside the loop could make the reference ring.
XMREF IREF IREF VSS VSS sg13_lv_nmos w=20u l=2u ng=4 $ project reference, 5u fingers
+ as=6p ad=6p ps=40.6u pd=40.6u
XRFLT IREF NBIAS VSS rppd w=1u l=19u $ about 5 kohm
XCFLT NBIAS VSS cap_cmim w=20u l=20u $ 0.6 pF, with the NBIAS gate load the corner is near 10 MHz

* Copy Iref into the Rref chain through a cascode
XMCPY NCPY NBIAS VSS VSS sg13_lv_nmos w=20u l=2u ng=4 $ same device as the reference
+ as=6p ad=6p ps=40.6u pd=40.6u
XMCAS IREFC VCAS NCPY VSS sg13_lv_nmos w=160u l=1u ng=8 $ W/L of 160 keeps VCAS under VCC at slow_cold
+ as=48p ad=48p ps=320.6u pd=320.6u

* Bias the cascodes so the copies see the reference drain voltage
XMSTB NSTK NSTK VSS VSS sg13_lv_nmos w=5u l=2u ng=1 $ quarter of MREF at 25 uA
+ as=1.5p ad=1.5p ps=10.6u pd=10.6u
XMSTT VCAS VCAS NSTK VSS sg13_lv_nmos w=44u l=1u ng=2 $ quarter of MCAS, 10% wider to offset its lower drain voltage
+ as=13.2p ad=13.2p ps=88.6u pd=88.6u
XRSTK VCC VCAS VSS rppd w=1u l=54u $ 14 kohm, 25 uA at typ; a resistor, not a mirror of PG, so the bias cannot rest at zero

* Mirror NBIAS into the two PMOS gate lines
* VB1's line uses long devices for output resistance, because the code is found at 1.2 V and 27 C and
* then held across the corners; VB23's line uses short ones for headroom, because VB23 sits within
* 0.15 V of VCC at the slow corners.
XMNLEG NLEG NBIAS VSS VSS sg13_lv_nmos w=10u l=2u ng=2 $ half of MREF, 50 uA
+ as=3p ad=3p ps=20.6u pd=20.6u
XMNCAS PG VCAS NLEG VSS sg13_lv_nmos w=80u l=1u ng=4 $ half of MCAS, holds NLEG near the reference drain voltage
+ as=24p ad=24p ps=160.6u pd=160.6u
XMPD PG PG VCC VCC sg13_lv_pmos w=80u l=2u ng=8 $ same finger and length as the VB1 feed
+ as=24p ad=24p ps=160.6u pd=160.6u
XMNLEG23 NLEG23 NBIAS VSS VSS sg13_lv_nmos w=10u l=2u ng=2 $ as XMNLEG, 50 uA
+ as=3p ad=3p ps=20.6u pd=20.6u
XMNCAS23 PG23 VCAS NLEG23 VSS sg13_lv_nmos w=80u l=1u ng=4 $ as XMNCAS
+ as=24p ad=24p ps=160.6u pd=160.6u
XMPD23 PG23 PG23 VCC VCC sg13_lv_pmos w=320u l=0.25u ng=32 $ same finger and length as the VB23 feeds
+ as=96p ad=96p ps=640.6u pd=640.6u

* Feed VB1
XMPF1 VB1 PG VCC VCC sg13_lv_pmos w=2831.6u l=2u ng=280 $ 1.76 mA, code 15.5 gives Ic1 = 2.7 mA at typ (0.3% over)
+ as=849.48p ad=849.48p ps=5663.8u pd=5663.8u

* Feed D23's collector
XMPF23 CD23 PG23 VCC VCC sg13_lv_pmos w=12200u l=0.25u ng=1220 $ with XMPU23, 2.2 mA per emitter in Q2 and Q3 at typ; short for a low saturation voltage
+ as=3660p ad=3660p ps=24400.6u pd=24400.6u

* Build D1 with its two-unit base resistor
XRD1A VB1 ND1A VSS rppd w=1u l=3.6u $ base-feed unit
XRD1B ND1A BD1 VSS rppd w=1u l=3.6u
XQD1A VB1 BD1 VSS VSS npn13G2 Nx=1 $ 4 emitters against 8 in Q1
XQD1B VB1 BD1 VSS VSS npn13G2 Nx=1
XQD1C VB1 BD1 VSS VSS npn13G2 Nx=1
XQD1D VB1 BD1 VSS VSS npn13G2 Nx=1

* Build D23 with its five-unit base resistor
XRD23A VB23 ND23A VSS rppd w=1u l=3.6u $ base-feed unit
XRD23B ND23A ND23B VSS rppd w=1u l=3.6u
XRD23C ND23B ND23C VSS rppd w=1u l=3.6u
XRD23D ND23C ND23D VSS rppd w=1u l=3.6u
XRD23E ND23D BD23 VSS rppd w=1u l=3.6u
XQD23 CD23 BD23 VSS VSS npn13G2 Nx=1 $ 1 emitter against 5 in Q2 and Q3

* Hold D23's collector below VB23
* The VB23 line's main feed enters D23's collector, which RS23 holds about 0.1 V below VB23, so that
* feed keeps its saturation with the drop of a drawn core's supply. The small feed into VB23 carries
* the base currents and the current of RS23, and only it works with the 0.10 to 0.15 V left at the
* slow corners. These two devices come last so that the other devices of this block keep their
* mismatch samples.
XMPU23 VB23 PG23 VCC VCC sg13_lv_pmos w=1600u l=0.25u ng=160 $ about 0.25 mA
+ as=480p ad=480p ps=3200.6u pd=3200.6u
XRS23 VB23 CD23 VSS rppd w=2u l=3.6u $ collector drop of about 0.1 V

.ends bias_mirror
