* duty sensor at the mux clock pins
.subckt dutysense CKMP CKMN CHOP WCLK CMP VDD VSS

* first pole, 20k and 540 fF
* rhigh 1u wide, 14 squares plus two 80 ohm heads; 20k keeps the clock pin load light
XR1P CKMP FIRSTP VSS rhigh w=1u l=14u b=0 m=1
XR1N CKMN FIRSTN VSS rhigh w=1u l=14u b=0 m=1
* 361 um2 for 540 fF
XC1P FIRSTP VSS cap_cmim w=19u l=19u
XC1N FIRSTN VSS cap_cmim w=19u l=19u

* second resistor, 59k
* 41.5 squares; with about 200 fF at the comparator input it makes the second pole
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

* second pole capacitors
* These sit on the comparator side of the switches, so the strobe's kickback charge is drawn from them and not through the switches. Their mismatch then belongs to the comparator and chopping removes it.
* 100 um2 for 150 fF, plus about 50 fF of input gate on average
* The first resistor times this capacitance (4 ns) splits the two poles, so it is kept small.
XC2P INP VSS cap_cmim w=10u l=10u
XC2N INN VSS cap_cmim w=10u l=10u

* StrongARM comparator, evaluates while WCLK is high
* tail switch, 4u/0.13u, so the pair's sources reach VSS within 100 ps of the strobe
XMtail TAIL WCLK VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* input pair, 8 um2 each: 3.9 mV.um over sqrt(8 um2), times sqrt(2), is 1.95 mV sigma
XMinp DRAINP INP TAIL VSS sg13_lv_nmos w=8u l=1u ng=1 m=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
XMinn DRAINN INN TAIL VSS sg13_lv_nmos w=8u l=1u ng=1 m=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
* latch NMOS, 1 um2 each, so their offset over the preamplifier gain stays near 1.4 mV sigma
XMlatchnp OUTP OUTN DRAINP VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMlatchnn OUTN OUTP DRAINN VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* latch PMOS, 1 um2 each
XMlatchpp OUTP OUTN VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMlatchpn OUTN OUTP VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* reset switches, 1u/0.13u precharge every node in well under the 3.2 ns low phase
XMresetop OUTP WCLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMreseton OUTN WCLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMresetdp DRAINP WCLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMresetdn DRAINN WCLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* output inverters
* These isolate OUTP and OUTN from the SR latch. Its gate load depends on the last decision, and loading OUTP and OUTN directly held the comparator on its first decision. Both outputs dip to about 0.45 V before they split, so the inverters switch near 0.3 V (weak PMOS) to keep SET and RESET from both rising.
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

.ends dutysense
