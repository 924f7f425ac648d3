* duty sensor at the mux clock pins
.subckt dutysense CKMP CKMN CHOP WCLK TSIGN TMAG0 TMAG1 TMAG2 TMAG3 CMP NBIAS VDD VSS

* first pole, 20k and 540 fF
* rhigh 1u wide, 14 squares plus two 80 ohm heads; 20k keeps the clock pin load light
XR1P CKMP FIRSTP VSS rhigh w=1u l=14u b=0 m=1
XR1N CKMN FIRSTN VSS rhigh w=1u l=14u b=0 m=1
* 361 um2 for 540 fF
XC1P FIRSTP VSS cap_cmim w=19u l=19u
XC1N FIRSTN VSS cap_cmim w=19u l=19u

* second resistor, 59k
* 41.5 squares, with the preamplifier's input (about 250 fF a side) for the second pole
XR2P FIRSTP SECONDP VSS rhigh w=1u l=41.5u b=0 m=1
XR2N FIRSTN SECONDN VSS rhigh w=1u l=41.5u b=0 m=1

* chop select
* minimum inverter, CHOP is static during a search
XMchopp CHOPB CHOP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMchopn CHOPB CHOP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u

* chopping switches
* 1u each side, a few kohm in series with 59k; the PMOS carries the 0.85 V common mode, where the NMOS is weak
XMstraightpn SECONDP CHOPB INP VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMstraightpp SECONDP CHOP INP VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMstraightnn SECONDN CHOPB INN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMstraightnp SECONDN CHOP INN VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMcrosspn SECONDP CHOP INN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMcrosspp SECONDP CHOPB INN VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMcrossnn SECONDN CHOP INP VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMcrossnp SECONDN CHOPB INP VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* preamplifier
* The chop switches sit ahead of it, so its own offset is chopped out with the StrongARM's. Its input
* gates are the second pole's capacitance. Its outputs take the strobe's kickback, which moved INP
* minus INN by up to 9 mV in a decision while the StrongARM sat on the filter, and under 0.03 mV now.
* tail, four line units in series: a quarter of a unit's 100 uA, 26 uA at typical and 35 uA at slow
XMpretail1 PRETAIL NBIAS PRESTACK1 VSS sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMpretail2 PRESTACK1 NBIAS PRESTACK2 VSS sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMpretail3 PRESTACK2 NBIAS PRESTACK3 VSS sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMpretail4 PRESTACK3 NBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* input pair, 48 um2 each: 3.9 mV.um over sqrt(48 um2), times sqrt(2), is 0.8 mV sigma
XMprep PREN INP PRETAIL VSS sg13_lv_nmos w=10u l=1.2u ng=1 m=4 as=3p ad=3p ps=20.6u pd=20.6u
XMpren PREP INN PRETAIL VSS sg13_lv_nmos w=10u l=1.2u ng=1 m=4 as=3p ad=3p ps=20.6u pd=20.6u
* loads, 85 squares of rppd (22k): 0.29 V of drop gives a gain of 5.3 at typical and keeps the pair
* out of triode at slow, where the tail carries a third more
XRprep VDD PREP VSS rppd w=1u l=85u b=0 m=1
XRpren VDD PREN VSS rppd w=1u l=85u b=0 m=1
* 150 fF a side, so the StrongARM's kickback moves them by about 0.1 V and 22k recovers them in 4 ns
XCprep PREP VSS cap_cmim w=10u l=10u
XCpren PREN VSS cap_cmim w=10u l=10u
* neutralization, 18.5 um2 (28 fF) from each input to the output of the same sign
* Without them the pair's Miller capacitance doubles its input load, to 333 fF a side at typical.
* They bring it to 213 fF. They are kept under the pair's Cgd, since more gave the filter complex poles.
XCneutp INP PREP cap_cmim w=4.3u l=4.3u
XCneutn INN PREN cap_cmim w=4.3u l=4.3u

* StrongARM comparator, evaluates while WCLK is high
* tail switch, 1u/0.13u: a weak strobe runs the pair at a low current density and so a high gm,
* which divides the latch's offset more. It still decides in 1.4 ns at slow.
XMtail TAIL WCLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* input pair, 4 um2 each: 2.8 mV sigma, 0.6 mV at INP. Half the gate of an 8u/1u pair, so it kicks
* the preamplifier's outputs less and decides sooner at slow.
XMinp DRAINP PREP TAIL VSS sg13_lv_nmos w=8u l=0.5u ng=1 m=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
XMinn DRAINN PREN TAIL VSS sg13_lv_nmos w=8u l=0.5u ng=1 m=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
* latch NMOS, 1 um2 each: 5.5 mV sigma between them, about 1 mV at INP, the largest share.
* 4u/1u ones with a 1u/0.5u tail cut it by a third but missed decisions at slow.
XMlatchnp OUTP OUTN DRAINP VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMlatchnn OUTN OUTP DRAINN VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* latch PMOS, 1 um2 each like the NMOS, and at 2.2 mV.um their mismatch counts for less
XMlatchpp OUTP OUTN VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMlatchpn OUTN OUTP VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* reset switches, 1u/0.13u precharge every node in well under the 3.2 ns low phase
XMresetop OUTP WCLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMreseton OUTN WCLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMresetdp DRAINP WCLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMresetdn DRAINN WCLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* output inverters
* These isolate OUTP and OUTN from the SR latch. Its gate load depends on the last decision, and loading OUTP and OUTN directly held the comparator on its first decision. Both outputs dip to about 0.5 V before they split, so the inverters switch near 0.3 V (weak PMOS) to keep SET and RESET from both rising.
XMsetpp SETP OUTP VDD VDD sg13_lv_pmos w=0.3u l=0.26u ng=1 m=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMsetpn SETP OUTP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMsetnp SETN OUTN VDD VDD sg13_lv_pmos w=0.3u l=0.26u ng=1 m=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMsetnn SETN OUTN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* SR latch, holds the decision through reset
* NOR gates, minimum NMOS and 2x PMOS for the series pair
XMholdnpa HOLDNMID SETP VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 as=0.36p ad=0.36p ps=3u pd=3u
XMholdnpb HOLDN HOLDP HOLDNMID VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 as=0.36p ad=0.36p ps=3u pd=3u
XMholdnna HOLDN SETP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMholdnnb HOLDN HOLDP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMholdppa HOLDPMID SETN VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 as=0.36p ad=0.36p ps=3u pd=3u
XMholdppb HOLDP HOLDN HOLDPMID VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 as=0.36p ad=0.36p ps=3u pd=3u
XMholdpna HOLDP SETN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMholdpnb HOLDP HOLDN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u

* output buffer
* 1u PMOS, 0.5u NMOS drive the logic input and wire; the dummy loads HOLDP equally
XMoutp CMP HOLDN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMoutn CMP HOLDN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMdummyp DUMMY HOLDP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMdummyn DUMMY HOLDP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* threshold trim, sign and magnitude into the preamplifier's loads
* The cells source current into PREP (TSIGN high) or PREN after the chop switches, so the trim's
* sign does not follow CHOP, like the offset's. With CHOP low, TSIGN high acts as a positive input.
* Sinking the same current from the other load lowers both outputs by half of it at the decision,
* and the full code then put the pair about 50 mV into triode at slow. Sourcing raises them instead.

* reference: eight line units in series, about half the preamplifier's tail, so the step follows it
XMtrimref1 TRIMREF NBIAS TRIMSTACK1 VSS sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMtrimref2 TRIMSTACK1 NBIAS TRIMSTACK2 VSS sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMtrimref3 TRIMSTACK2 NBIAS TRIMSTACK3 VSS sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMtrimref4 TRIMSTACK3 NBIAS TRIMSTACK4 VSS sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMtrimref5 TRIMSTACK4 NBIAS TRIMSTACK5 VSS sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMtrimref6 TRIMSTACK5 NBIAS TRIMSTACK6 VSS sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMtrimref7 TRIMSTACK6 NBIAS TRIMSTACK7 VSS sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMtrimref8 TRIMSTACK7 NBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* PMOS diode of 32 cells: a cell carries 0.41 uA at fast, 1.04 mV at the pair's input
XMtrimdiode TRIMREF TRIMREF VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=32 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* binary cells, 4u/1u like the diode's cells
* They run in weak inversion, so the largest keeps 94 mV above its Vdsat at fast, where the outputs
* sit highest.
XMtrimcell0 TRIMC0 TRIMREF VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMtrimcell1 TRIMC1 TRIMREF VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMtrimcell2 TRIMC2 TRIMREF VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=4 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMtrimcell3 TRIMC3 TRIMREF VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=8 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* magnitude switches, half-micron long and as wide as their cells' share (0.5u for the two smallest)
* Minimum-length ones leaked enough at ff and 105 C to move code 16 by 0.12 mV with TSIGN.
XMtrimon0 TRIMSUM TMAGB0 TRIMC0 VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMtrimon1 TRIMSUM TMAGB1 TRIMC1 VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMtrimon2 TRIMSUM TMAGB2 TRIMC2 VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMtrimon3 TRIMSUM TMAGB3 TRIMC3 VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* sign switches, 2u/0.13u, 6 mV across with the whole trim current
XMtrimp PREP TSIGNB TRIMSUM VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMtrimn PREN TSIGN TRIMSUM VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* minimum inverters, the trim lines are static between decisions
XMtsignp TSIGNB TSIGN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMtsignn TSIGNB TSIGN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMtmag0p TMAGB0 TMAG0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMtmag0n TMAGB0 TMAG0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMtmag1p TMAGB1 TMAG1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMtmag1n TMAGB1 TMAG1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMtmag2p TMAGB2 TMAG2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMtmag2n TMAGB2 TMAG2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMtmag3p TMAGB3 TMAG3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMtmag3n TMAGB3 TMAG3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u

.ends dutysense
