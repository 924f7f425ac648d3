Blocks and ports
================

Every block is one hand-written SPICE subcircuit in ``circuits/NAME.spice``, named as its file. The
ports below are the order of the ``.subckt`` line, and ``circuits/lane.spice`` wires the blocks by
that order. Every block has its own ``VDD`` pin, so that the lane bench can read each block's power
from its own supply, and all blocks share ``VSS``.

Signal levels
-------------

CML nets are differential. A high side sits at VDD and a low side at VDD - I.R, where I.R is about
0.6 V at the best-case rppd corner and about 0.67 V at typical. Every tail is a mirror of the bias
block's diode NMOS, so every CML block takes the gate line ``NBIAS``. CMOS nets swing rail to rail.
Codes (``DCCT``, ``DCCB``, ``SIGN``, ``POSTS``, ``DRVEN``, ``CHOP``, ``TSIGN``, ``TMAG``, ``RST``) are static CMOS levels.

Ports
-----

============  ==============================================================================  ==========================================
Block         Ports                                                                           Notes
============  ==============================================================================  ==========================================
bias          IREF NBIAS LINEG VDD VSS                                                        100 uA into a diode NMOS; LINEG is the
                                                                                              line cascodes' gate
clkbuf        CKP CKN DACP DACN CK CKB NBIAS VDD VSS                                          DACP/DACN are the first stage's outputs
dccdac        DCCT0..DCCT6 DCCB0..DCCB3 SIGN OUTP OUTN NBIAS LINEG VDD VSS                    sinks its current from OUTP when SIGN is 1
mux2cml       AP AN BP BN CK CKB YP YN NBIAS VDD VSS                                          Y = A while CK is high
clkmux        CKP CKN DCCT0..DCCT6 DCCB0..DCCB3 SIGN MAP MAN MBP MBN PAP PAN PBP PBN          clkbuf, dccdac and both mux2cml, drawn
              MAINP MAINN POSTP POSTN CK CKB NBIAS LINEG VDDCLK VDDMUX VSS                    (doc/layout.rst); CK/CKB are the mux
                                                                                              clock pins
dutysense     CKMP CKMN CHOP WCLK TSIGN TMAG0..TMAG3 CMP NBIAS VDD VSS                        CMP is high when CKMP averages higher,
                                                                                              with CHOP low. TSIGN high with a
                                                                                              magnitude acts as a positive input
div2cml       CK CKB QP QN NBIAS VDD VSS                                                      QP/QN toggle on the rising edge of CK
cml2cmos      INP INN OUT OUTB NBIAS VDD VSS                                                  OUT follows INP
div2cmos      CLK RST Q QB VDD VSS                                                            Q toggles on the rising edge of CLK;
                                                                                              RST high holds Q low
mux2cmos      A B CLK Y YB VDD VSS                                                            both captured on CLK rising; Y sends A
                                                                                              while CLK is high, then B while it is low
latchcml      DP DN CKP CKN QP QN NBIAS VDD VSS                                               transparent while CKP is above CKN
predriver     MIP MIN PIP PIN MOP MON POP PON NBIAS VDD VSS                                   main and post buffers
driver        MP MN PP PN POSTS0..POSTS3 DRVEN TXP TXN NBIAS VDD VSS                          TXP high when MP is high; the post pair
                                                                                              drives the opposite polarity. POSTS0 to
                                                                                              POSTS3 move segments of 1, 2, 4 and 6
                                                                                              units to the post pair
padesd        PAD CORE VDD VSS                                                                200 fF a side in all
============  ==============================================================================  ==========================================

The channel (``channel/channel.spice``) is the subcircuit ``channel IP IN OP ON`` with its reference
at ground. It is a bench model and not a block of the slice.

clkmux is drawn (``layout/clkmux.py``, doc/layout.rst), so its schematic carries no wire load: the
benches simulate its extraction, whose wiring capacitance replaced the estimates. The wire loads of
``circuits/lane.spice`` between the other blocks stay estimates.
