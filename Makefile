# temtoa daily targets

CORNER ?= tt
PULSE ?= A=0.25 B=50e6 TOA=20n
JOBS ?= $(shell nproc)
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl bank ring standby coupling frontend channel test signoff pending clean

all: rtl test

rtl: build/rtl/temtoa_logic.vvp

build/rtl/temtoa_logic.vvp: rtl/temtoa_logic.sv benches/frontend_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

bank:
	signoff sim signoff/temtoa.toml delay --corner $(CORNER) -j $(JOBS) --out build/signoff/bank-$(CORNER)
	signoff sim signoff/temtoa.toml coupling --corner $(CORNER) -j $(JOBS) --out build/signoff/coupling-$(CORNER)
	signoff sim signoff/temtoa.toml mismatch --corner tt --samples 30 -j $(JOBS) --out build/signoff/mismatch-tt

ring standby coupling frontend:
	signoff sim signoff/temtoa.toml $@ --corner $(CORNER) --out build/signoff/$@-$(CORNER)

# The frontend bench runs the single pulse alone when TEMTOA_PULSE is set.
channel:
	TEMTOA_PULSE="$(PULSE)" signoff sim signoff/temtoa.toml frontend --corner $(CORNER) --out build/signoff/channel-$(CORNER)
	cp build/signoff/channel-$(CORNER)/spec/frontend/$(CORNER)/codes.csv codes.csv

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || exit 1; done

pending:
	@cat signoff/pending

clean:
	rm -rf build codes.csv
