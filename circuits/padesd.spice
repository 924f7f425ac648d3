* output pad with ESD clamps
.subckt padesd PAD CORE VDD VSS

* ESD clamps, about 28 fF each at 0.85 V
XDUP VDD PAD VSS diodevdd_2kv
XDDN VDD PAD VSS diodevss_2kv

* plate
* The kit's bondpad model is empty, so this MIM stands in for the pad's plate and its wiring: 144 fF brings the pad to 200 fF with the clamps.
XCPAD PAD VSS cap_cmim w=9.8u l=9.8u

* CDM series resistor
* rsil 0.2 sq plus heads, 2.3 ohm: small beside the 50 ohm back-termination, 10 um wide for 14 mA
XRS PAD CORE VSS rsil w=10u l=2u b=0 m=1

.ends padesd
