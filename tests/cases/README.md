# Raw-file cases

`rc.sp` is a 1 kohm and 1 pF low-pass driven by a 1 V pulse. The waveform tests run it with ngspice
into a temporary folder, so no waveform is kept in the tree. It writes a linearized transient plot
(0.5 ns a point) followed by an ac plot (two points a decade, 1 MHz to 1 GHz), once in binary and
once in ascii, and the tests check both against the analytic RC response.
