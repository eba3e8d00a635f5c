# temtoa daily targets

CORNER ?= tt
PULSE ?= A=0.25 B=50e6 TOA=20n
JOBS ?= $(shell nproc)
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl bank ring standby frontend channel test signoff pending clean

all: rtl test

rtl: build/rtl/temtoa_logic.vvp

build/rtl/temtoa_logic.vvp: rtl/temtoa_logic.sv benches/frontend_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

bank:
	signoff sim signoff/temtoa.toml delay mismatch --corner $(CORNER) -j $(JOBS) --out build/signoff/bank-$(CORNER)

ring standby frontend:
	signoff sim signoff/temtoa.toml $@ --corner $(CORNER) --out build/signoff/$@-$(CORNER)

channel:
	$(PYTHON) benches/frontend.py --corner $(CORNER) --pulse "$(PULSE)" --codes codes.csv

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || exit 1; done

pending:
	@cat signoff/pending

clean:
	rm -rf build codes.csv
