# Raw-file cases

`rc.sp` is a 1 kohm and 1 pF low-pass driven by a 1 V pulse. The waveform tests run it with ngspice
into a temporary folder, so no waveform is kept in the tree. It writes a linearized transient plot
(0.5 ns a point) followed by an ac plot (two points a decade, 1 MHz to 1 GHz), once in binary and
once in ascii, and the tests check both against the analytic RC response.

# Logic cases

`dcc_table_42_typ.txt` and `dcc_table_58_typ.txt` are the typical code tables of the logic bench (code,
even/odd at the main mux output in ps, CK minus CKB average in mV), and `dcc_sensor_typ.txt` holds the
sensor's gain and zero fitted to them with the filter poles and the comparator's offset. The `_fast`
files are the same at the fast corner, where the sensor gives the fewest millivolts a code, and the
`_slow` and `_cold` files the two ends of the tracking ramp (the same process and supply at 105 C and
-40 C). Each table holds every 16th code and every code within 13 of its null. Their first line names
the command that wrote them. `tx_logic_tb.sv` drives tx_logic's register port for
tests/test_logic.py, `dcc_sensor_tb.sv` steps the model's sensor, whose filter the test compares with
the analytic two-pole step, and `dcc_sensor_noise_tb.sv` counts the noisy comparator's decisions on a
still input.

`dcc_threshold_typ.txt`, `_fast`, `_slow` and `_cold` are the comparator's threshold trim tables (code and
mV for codes 0 to 31) that the logic bench's tracking cases run, measured by the threshold bench's DC
sweep at each corner (schematic); their first line names the command that wrote them.

# Flow cases

`flow_route.log` and `flow_route_dirty.log` are cut-down detailed-routing logs of the stock flow, the
first clean and the second with two violations left, which `flow_route_drc.rpt` lists. `flow_route_cut.log`
ends before the router's first count. `flow_corner_typ.log` holds the figure lines of a typical timing
session and `flow_corner_unparsed.log` one whose hold slack is not a number. `flow_clock_to_output.txt`
is a clock-to-output table in the layout that slotdriver.flow writes.

# Closed-loop cases

`closedloop_short_figures.txt` is the printout of a dccmc hand run that the closed-loop bench reads as
the short method's code, and `closedloop_cosim_tb.sv` drives the closed-loop wrapper with an ideal
chopped comparator for tests/test_closedloop.py.

# Threshold trim cases

`threshold_sweep_typ.log` holds the per-code lines and the figure lines of the threshold sweep deck's
log from `signoff sim signoff/tx.toml threshold --corner typ`, cut from the whole log, which also
prints every node at the two headroom operating points. tests/test_threshold.py parses it, and drops
or spoils lines of it to check that the parser refuses them. Its table tests use made-up tables that
they write themselves.
