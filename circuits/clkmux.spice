* clock buffer, duty trim DAC and both final muxes
.subckt clkmux CKP CKN DCCT0 DCCT1 DCCT2 DCCT3 DCCT4 DCCT5 DCCT6 DCCB0 DCCB1 DCCB2 DCCB3 SIGN
+ MAP MAN MBP MBN PAP PAN PBP PBN MAINP MAINN POSTP POSTN CK CKB NBIAS VDDCLK VDDMUX VSS

XBUF CKP CKN DACP DACN CK CKB NBIAS VDDCLK VSS clkbuf
XDAC DCCT0 DCCT1 DCCT2 DCCT3 DCCT4 DCCT5 DCCT6 DCCB0 DCCB1 DCCB2 DCCB3 SIGN DACP DACN NBIAS VDDCLK VSS dccdac
XMAIN MAP MAN MBP MBN CK CKB MAINP MAINN NBIAS VDDMUX VSS mux2cml
XPOST PAP PAN PBP PBN CK CKB POSTP POSTN NBIAS VDDMUX VSS mux2cml

* DAC to first stage, about 40 um of wire: estimated wire load
CWDP DACP VSS 5f
* estimated wire load, as CWDP
CWDN DACN VSS 5f
* clock net from the buffer to both select pairs, about 100 um: estimated wire load
CWCK CK VSS 15f
* estimated wire load, as CWCK
CWCB CKB VSS 15f
.ends
