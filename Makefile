# slotdriver: build, lane at typical, tests and sign-off

PYTHON ?= python3
CORNER ?= typ

.PHONY: all build lane test unit signoff pending channel budget dccsweep handoff clean

all: build

# RTL compiled from source, Icarus and Verilator lint
build:
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/lane_logic.vvp rtl/*.sv
	verilator --lint-only -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL rtl/*.sv --top-module lane_logic

# Whole transistor lane at one corner, far-end eye PNG
lane: build
	$(PYTHON) -m slotdriver.lane --corner $(CORNER) --out build/run/lane-$(CORNER) --plot doc/img/eye_$(CORNER).png

# Own tests, then every sign-off configuration, then the open items
test: build unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^[[:space:]]*$$'

# Longer runs and figures
channel:
	$(PYTHON) -m slotdriver.channel --plot

budget:
	$(PYTHON) -m slotdriver.budget

dccsweep:
	$(PYTHON) -m slotdriver.dccsweep --corner $(CORNER) --duty 0.42

handoff:
	$(PYTHON) -m slotdriver.handoff --corner $(CORNER) --out build/run/handoff-$(CORNER)

clean:
	rm -rf build
