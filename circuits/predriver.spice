* CML predriver for the driver's main and post switch pairs
.subckt predriver MIP MIN PIP PIN MOP MON POP PON NBIAS VDD VSS

* main buffer
* 159 ohm typ: 0.67 V swing at the 4.25 mA the tail gives
XRMP VDD MOP VSS rppd w=6u l=3.4u b=0 m=1
* matched to XRMP
XRMN VDD MON VSS rppd w=6u l=3.4u b=0 m=1
* 8 fingers, inner drains shared; in triode when on, 32 um keeps the tail node near 0.27 V
XIMP MON MIP SM VSS sg13_lv_nmos w=32u l=0.13u ng=8 m=1 as=6p ad=4.8p ps=43u pd=34.4u
* matched to XIMP
XIMN MOP MIN SM VSS sg13_lv_nmos w=32u l=0.13u ng=8 m=1 as=6p ad=4.8p ps=43u pd=34.4u
* 48 units of the bias diode, about 89 % each at 0.27 V
* The 144 um of switch gate per side needs this current for edges under 100 ps, so the predriver runs above its 4 mA budget.
XTM SM NBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=48 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* post buffer
* 591 ohm typ: 0.67 V swing at 1.15 mA
XRPP VDD POP VSS rppd w=2u l=4.29u b=0 m=1
* matched to XRPP
XRPN VDD PON VSS rppd w=2u l=4.29u b=0 m=1
* same pair as the main buffer, so both muxes see one load
XIPP PON PIP SP VSS sg13_lv_nmos w=32u l=0.13u ng=8 m=1 as=6p ad=4.8p ps=43u pd=34.4u
* matched to XIPP
XIPN POP PIN SP VSS sg13_lv_nmos w=32u l=0.13u ng=8 m=1 as=6p ad=4.8p ps=43u pd=34.4u
* 12 units: sets the post delay within 5 ps of the main one at codes 0 and 12
XTP SP NBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=12 as=1.2p ad=1.2p ps=8.6u pd=8.6u

.ends predriver
