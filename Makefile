# slotdriver: build, lane at typical, tests and sign-off

PYTHON ?= python3
# klayout's Python, for the layout script
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CORNER ?= typ

.PHONY: all build layout extract layout-png lane test unit signoff pending channel budget trimfull trimedges handoff flow clean

all: build

# RTL compiled from source, Icarus and Verilator lint
build:
	@echo "build: RTL compile and lint"
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/lane_logic.vvp rtl/*.sv
	verilator --lint-only -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL rtl/*.sv --top-module lane_logic
	iverilog -g2012 -Wall -s tx_logic -o build/rtl/tx_logic.vvp rtl/*.sv
	verilator --lint-only -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL rtl/*.sv --top-module tx_logic
	iverilog -g2012 -Wall -Wno-timescale -s dcc_top -o build/rtl/dcc_top.vvp model/dcc_clock.sv model/dcc_sensor.sv model/dcc_top.sv rtl/*.sv

# Drawn clkmux (the GDS is a build product, never committed)
layout:
	@echo "layout: clkmux drawn from the kit's PCells"
	mkdir -p build/layout
	$(KLAYOUT_PYTHON) layout/clkmux.py build/layout/clkmux.gds

# Its extraction by Magic (with the configuration's own netlist left out), then the fingers folded
# into m, which both configurations simulate
extract: layout
	@echo "extract: clkmux extracted by Magic, fingers folded"
	signoff extract -D folded= signoff/clkmux.toml clkmux
	$(PYTHON) -m slotdriver.pex build/extracted/clkmux.spice build/extracted/clkmux_folded.spice

# Picture of the drawn block for the README
layout-png: layout
	$(KLAYOUT_PYTHON) layout/clkmux.py build/layout/clkmux.gds doc/img/layout_clkmux.png

# Model, then the whole transistor lane at its code (CODE=N skips the model) with clkmux as
# extracted, far-end eye PNG
lane: build extract
	$(PYTHON) -m slotdriver.lane --corner $(CORNER) --out build/run/lane-$(CORNER) $(if $(CODE),--code $(CODE)) \
		--extracted build/extracted/clkmux_folded.spice --plot doc/img/eye_$(CORNER).png

# Own tests beside every sign-off configuration, then the open items. The unit tests take about two
# CPU minutes, which the sign-off runs' tail leaves free.
test: build extract
	$(MAKE) --no-print-directory -j2 unit signoff
	$(MAKE) --no-print-directory pending

unit:
	$(PYTHON) -m pytest -q tests

# Every configuration at once, as the drawn block's runs are short; each log is printed whole
signoff:
	mkdir -p build/log
	pids=""; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config > build/log/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		cat build/log/$$(basename $$config .toml).log; \
	done; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^[[:space:]]*$$'

# Longer runs and figures
channel:
	$(PYTHON) -m slotdriver.channel --plot

budget:
	$(PYTHON) -m slotdriver.budget

trimfull:
	$(PYTHON) -m slotdriver.trim --full --corner $(CORNER) --out build/run/trimfull-$(CORNER)

# Trim bench with the sharpest and slowest bench clock edges at the four corners, 4 runs at once
TRIM_EDGE_RUNS := $(foreach edge,25 100,$(foreach corner,typ slow cold fast,trim-edge$(edge)-$(corner)))

trimedges:
	$(MAKE) -j4 $(TRIM_EDGE_RUNS)

.PHONY: $(TRIM_EDGE_RUNS)
$(TRIM_EDGE_RUNS): trim-edge%:
	mkdir -p build/run/$@
	$(PYTHON) -m slotdriver.trim --corner $(word 2,$(subst -, ,$*)) --edge $(word 1,$(subst -, ,$*)) --out build/run/$@ > build/run/$@/figures.txt
	sed 's/^/$@ /' build/run/$@/figures.txt

handoff:
	$(PYTHON) -m slotdriver.handoff --corner $(CORNER) --out build/run/handoff-$(CORNER)

# Stock OpenROAD flow on tx_logic (up to 4 threads, about 8 minutes on a busy machine) and its timing sessions at slow, fast
# and typical; rewrites flow/clock_to_output.txt, which the lane's wrappers take their delays from
flow:
	$(PYTHON) -m slotdriver.flow --write-table --out build/run/flow

clean:
	rm -rf build

# Trimmed even/odd with mismatch in the select pairs only, the clkbuf stage-2 loads only and
# everywhere, and the nominal circuit with XR2P 1 % high (doc/dccmc.rst); 2 runs at once
.PHONY: dccmc-split
dccmc-split: SAMPLES ?= 10
dccmc-split:
	$(PYTHON) -m slotdriver.dccmc --corner $(CORNER) --study $(SAMPLES) --jobs 2 --out build/run/dccmc-split-$(CORNER)

# dccmc at fast on the mismatch seeds whose comparator offset is largest at typical (+2.55, +2.37 and
# -2.02 mV, doc/comparator.rst), clkmux extracted (make extract first), 2 runs at once. A sample that
# ends in DCC_FAIL prints its search codes and fails, and the other seeds still run (-k).
SEEDS ?= 5 18 4
DCCMC_FAST_RUNS := $(foreach seed,$(SEEDS),dccmc-fast-$(seed))
EXTRACTED ?= build/extracted/clkmux_folded.spice

.PHONY: dccmc-fast $(DCCMC_FAST_RUNS)
dccmc-fast:
	$(MAKE) -k -j2 $(DCCMC_FAST_RUNS)

$(DCCMC_FAST_RUNS): dccmc-fast-%:
	mkdir -p build/run/$@
	$(PYTHON) -m slotdriver.dccmc --corner fast --seed $* --extracted $(EXTRACTED) --out build/run/$@ > build/run/$@/figures.txt
	sed 's/^/$@ /' build/run/$@/figures.txt

# Tail currents, Vds and Vds - Vdsat, and CML swings at the four corners (doc/headroom.rst)
.PHONY: headroom
headroom:
	$(PYTHON) -m slotdriver.headroom --out build/run/headroom

# README figures at typical: duty training trace and far-end bathtub; the model run is made once and kept
.PHONY: figures
figures: MODEL_RUN ?= build/run/model-typ
figures:
	test -f $(MODEL_RUN)/pulse/pulse.txt || $(PYTHON) -m slotdriver.model --corner typ --out $(MODEL_RUN)
	$(PYTHON) -m slotdriver.figures --model $(MODEL_RUN)

# De-emphasis against post code at the four corners, one deemph deck after the other
.PHONY: deemph-plot
deemph-plot:
	$(PYTHON) -m slotdriver.figures --deemph

# Closed duty loop: tx_logic in d_cosim tracking the transistor clkmux (extracted, make extract
# first) through dutysense from three codes above dccmc's code for the same sample, 3 runs at once.
# A sample takes about 3 CPU hours. One that ends more than a code from dccmc's code or in DCC_FAIL
# fails, and the other seeds still run (-k). The trace in each run folder shows how far a run got
# (python3 -m slotdriver.closedloop --seed N --progress).
CLOSEDLOOP_RUNS := $(foreach seed,$(SEEDS),closedloop-$(CORNER)-$(seed))
CYCLES ?= 450

.PHONY: closedloop $(CLOSEDLOOP_RUNS)
closedloop:
	$(MAKE) -k -j3 $(CLOSEDLOOP_RUNS)

$(CLOSEDLOOP_RUNS): closedloop-$(CORNER)-%:
	mkdir -p build/run/$@
	$(PYTHON) -m slotdriver.closedloop --corner $(CORNER) --seed $* --extracted $(EXTRACTED) --cycles $(CYCLES) \
		--out build/run/$@ > build/run/$@/figures.txt; status=$$?; sed 's/^/$@ /' build/run/$@/figures.txt; exit $$status
