* clock buffer, duty trim DAC and both final muxes
.subckt clkmux CKP CKN DCCT0 DCCT1 DCCT2 DCCT3 DCCT4 DCCT5 DCCT6 DCCB0 DCCB1 DCCB2 DCCB3 SIGN
+ MAP MAN MBP MBN PAP PAN PBP PBN MAINP MAINN POSTP POSTN CK CKB NBIAS LINEG VDDCLK VDDMUX VSS

XBUF CKP CKN DACP DACN CK CKB NBIAS VDDCLK VSS clkbuf
XDAC DCCT0 DCCT1 DCCT2 DCCT3 DCCT4 DCCT5 DCCT6 DCCB0 DCCB1 DCCB2 DCCB3 SIGN DACP DACN NBIAS LINEG VDDCLK VSS dccdac
XMAIN MAP MAN MBP MBN CK CKB MAINP MAINN NBIAS VDDMUX VSS mux2cml
XPOST PAP PAN PBP PBN CK CKB POSTP POSTN NBIAS VDDMUX VSS mux2cml

.ends
