* Transmitter slice top: every data-path block, one supply pin a block
.subckt lane CKP CKN IREF RST SER0 SER1 SER2 SER3 SER4 SER5 SER6 SER7 CK312 WCLK CHOP CMP
+ DCCT0 DCCT1 DCCT2 DCCT3 DCCT4 DCCT5 DCCT6 DCCB0 DCCB1 DCCB2 DCCB3 SIGN
+ TSIGN TMAG0 TMAG1 TMAG2 TMAG3
+ POSTS0 POSTS1 POSTS2 POSTS3 DRVEN
+ PADP PADN
+ VDDBIAS VDDCLK VDDMUX VDDSNS VDDDIV VDDC2C VDDDVC VDDTREE VDDLAT VDDPRE VDDDRV VDDPAD VSS

* bias
xbias IREF NBIAS LINEG VDDBIAS VSS bias

* clock buffer, trim DAC and both final muxes
xclkmux CKP CKN DCCT0 DCCT1 DCCT2 DCCT3 DCCT4 DCCT5 DCCT6 DCCB0 DCCB1 DCCB2 DCCB3 SIGN
+ MAP MAN MBP MBN PAP PAN PBP PBN MAINP MAINN POSTP POSTN CK CKB NBIAS LINEG VDDCLK VDDMUX VSS clkmux

* duty sensor on the mux clock pins
xsense CK CKB CHOP WCLK TSIGN TMAG0 TMAG1 TMAG2 TMAG3 CMP NBIAS VDDSNS VSS dutysense

* clock division
xdiv2cml CK CKB D625 D625B NBIAS VDDDIV VSS div2cml
xcml2cmos D625 D625B CK625 CK625B NBIAS VDDC2C VSS cml2cmos
xdiv2cmos CK625 RST CK312 CK312B VDDDVC VSS div2cmos

* 8:4 stage, wired so that SER0 to SER7 leave the pad in that order
xm84a SER0 SER4 CK312 S0 S0B VDDTREE VSS mux2cmos
xm84b SER2 SER6 CK312 S1 S1B VDDTREE VSS mux2cmos
xm84c SER1 SER5 CK312 S2 S2B VDDTREE VSS mux2cmos
xm84d SER3 SER7 CK312 S3 S3B VDDTREE VSS mux2cmos

* 4:2 stage
xm42e S0 S1 CK625 E EB VDDTREE VSS mux2cmos
xm42o S2 S3 CK625 O OB VDDTREE VSS mux2cmos

* retiming latches: 1 and 2 take E and O on the same CK edge
xlat1 E EB CKB CK MAP MAN NBIAS VDDLAT VSS latchcml
xlat2 O OB CKB CK L2P L2N NBIAS VDDLAT VSS latchcml
xlat3 L2P L2N CK CKB MBP MBN NBIAS VDDLAT VSS latchcml
xlat4 MBP MBN CKB CK PAP PAN NBIAS VDDLAT VSS latchcml
xlat5 MAP MAN CK CKB PBP PBN NBIAS VDDLAT VSS latchcml

* predriver and segmented driver
xpre MAINP MAINN POSTP POSTN MOP MON POP PON NBIAS VDDPRE VSS predriver
xdrv MOP MON POP PON POSTS0 POSTS1 POSTS2 POSTS3 DRVEN TXP TXN NBIAS VDDDRV VSS driver

* pads
xpadp PADP TXP VDDPAD VSS padesd
xpadn PADN TXN VDDPAD VSS padesd

* estimated wire loads
cwck CK VSS 40f
cwckb CKB VSS 40f
cwd625 D625 VSS 8f
cwd625b D625B VSS 8f
cwck625 CK625 VSS 15f
cwck312 CK312 VSS 15f
cwser0 SER0 VSS 10f
cwser1 SER1 VSS 10f
cwser2 SER2 VSS 10f
cwser3 SER3 VSS 10f
cwser4 SER4 VSS 10f
cwser5 SER5 VSS 10f
cwser6 SER6 VSS 10f
cwser7 SER7 VSS 10f
cws0 S0 VSS 5f
cws1 S1 VSS 5f
cws2 S2 VSS 5f
cws3 S3 VSS 5f
cwe E VSS 10f
cweb EB VSS 10f
cwo O VSS 10f
cwob OB VSS 10f
cwmap MAP VSS 8f
cwman MAN VSS 8f
cwmbp MBP VSS 8f
cwmbn MBN VSS 8f
cwpap PAP VSS 5f
cwpan PAN VSS 5f
cwpbp PBP VSS 5f
cwpbn PBN VSS 5f
cwl2p L2P VSS 5f
cwl2n L2N VSS 5f
cwmainp MAINP VSS 20f
cwmainn MAINN VSS 20f
cwpostp POSTP VSS 20f
cwpostn POSTN VSS 20f
cwmop MOP VSS 40f
cwmon MON VSS 40f
cwpop POP VSS 30f
cwpon PON VSS 30f
cwtxp TXP VSS 20f
cwtxn TXN VSS 20f
cwnbias NBIAS VSS 50f
* LINEG runs beside NBIAS from the bias block to clkmux only
cwlineg LINEG VSS 20f
.ends lane
