# temtoa daily targets

CORNER ?= tt
PULSE ?= A=0.25 B=50e6 TOA=20n
JOBS ?= $(shell nproc)
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# the drawn slice, made from layout/slice.py by the layout target
GDS := build/gds/level_net.gds build/gds/comparator.gds

.PHONY: all rtl bank convergence mismatch hysteresis latency crossings ring ring-sweep standby coupling frontend channel toa-check fit estimate sweep-estimate logic flow figures layout test signoff pending clean

all: rtl test

rtl: build/rtl/temtoa_logic.vvp

build/rtl/temtoa_logic.vvp: rtl/temtoa_logic.sv benches/frontend_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

bank: layout
	signoff sim signoff/temtoa.toml delay --corner $(CORNER) -j $(JOBS) --out build/signoff/bank-$(CORNER)
	signoff sim signoff/temtoa.toml coupling --corner $(CORNER) -j $(JOBS) --out build/signoff/coupling-$(CORNER)
	$(MAKE) mismatch CORNER=tt

mismatch: layout
	signoff sim signoff/temtoa.toml mismatch --corner $(CORNER) --samples 30 -j $(JOBS) --out build/signoff/mismatch-$(CORNER)

hysteresis: layout
	signoff sim signoff/temtoa.toml hysteresis --corner $(CORNER) --out build/signoff/hysteresis-$(CORNER)

latency: layout
	signoff sim signoff/temtoa.toml latency --corner $(CORNER) -j $(JOBS) --out build/signoff/latency-$(CORNER)

# Convergence of the TDC decks at halved tolerances, outside CI (design notes, Converged ring).
convergence: $(GDS)
	signoff sim benches/convergence.toml convergence --corner $(CORNER) --out build/convergence-$(CORNER)

# Crossings of the specification's ranges beyond the sign-off corners, outside CI.
# VIEW=--schematic simulates the schematic of a block that is drawn.
CROSSINGS := fast_hot,sf_hot,sf_cold,fs_hot,fs_cold
VIEW ?=
crossings: layout
	signoff sim benches/crossings.toml delay hysteresis coupling latch_probe --corner $(CROSSINGS) -j $(JOBS) $(VIEW) --out build/crossings/corners
	signoff sim benches/crossings.toml rest_level --corner fast_hot,leaky -j $(JOBS) $(VIEW) --out build/crossings/rest_level

standby coupling frontend: layout
	signoff sim signoff/temtoa.toml $@ --corner $(CORNER) -j $(JOBS) --out build/signoff/$@-$(CORNER)

# The ring bench runs its timing deck and the five parts of its stop sweep side by side.
ring:
	signoff sim signoff/temtoa.toml ring --corner $(CORNER) -j $(JOBS) --out build/signoff/ring-$(CORNER)

ring-sweep:
	signoff sim signoff/temtoa.toml ring --corner $(CORNER) --at part=0,1,2,3,4 -j $(JOBS) --out build/signoff/ring-sweep-$(CORNER)

# The frontend bench runs the single pulse alone when TEMTOA_PULSE is set, and
# the model's stamps for the same pulse are printed beside the transistors'.
# It needs the drawn slice and the fit, and remakes neither while they are fresh.
channel: $(GDS) build/fit/$(CORNER).json
	TEMTOA_PULSE="$(PULSE)" signoff sim signoff/temtoa.toml frontend --corner $(CORNER) --at case=0 --out build/signoff/channel-$(CORNER)
	cp build/signoff/channel-$(CORNER)/spec/frontend/$(CORNER)_case_0.0/codes.csv codes.csv
	cp build/signoff/channel-$(CORNER)/spec/frontend/$(CORNER)_case_0.0/pulse.json pulse.json
	$(PYTHON) -m model.temtoa.channel --codes codes.csv --fit build/fit/$(CORNER).json --pulse-file pulse.json

# Forty drawn pulses through the whole circuit and the estimator, from the
# circuit's stamps and from the model's for the same stop edges, outside CI.
# TOA_JOBS pulses run at once; TOA_ARGS="--pulses 1,2" runs some of them.
TOA_JOBS ?= 8
TOA_ARGS ?=
toa-check: $(GDS) build/fit/$(CORNER).json
	$(PYTHON) benches/toa_check.py --corner $(CORNER) --fit build/fit/$(CORNER).json --jobs $(TOA_JOBS) --out build/toa-check-$(CORNER) $(TOA_ARGS)

# The model bench fits the delay law at one corner and keeps its parameters in build/fit.
fit: build/fit/$(CORNER).json

$(GDS) &: layout/slice.py
	$(MAKE) layout

# what the model bench runs
FIT_INPUTS := $(GDS) $(wildcard circuits/*.sp) benches/fit.py benches/tdc_runs.py benches/frontend.py benches/ring.py \
	$(wildcard model/temtoa/*.py)
build/fit/%.json: $(FIT_INPUTS)
	signoff sim signoff/temtoa.toml model --corner $* --out build/signoff/fit-$*
	mkdir -p build/fit
	cp build/signoff/fit-$*/spec/model/$*/fit.json $@

CODES ?= codes.csv
estimate: build/fit/$(CORNER).json
	$(PYTHON) -m model.temtoa.estimate $(CODES) --fit $<

sweep-estimate: build/fit/$(CORNER).json
	$(PYTHON) -m model.temtoa.sweep --fit $< --out build/sweep-$(CORNER) $(SWEEP_ARGS)

logic:
	$(PYTHON) benches/logic.py

# the logic through the stock OpenROAD flow, timed at slow and fast
flow:
	$(PYTHON) benches/flow.py

# datasheet curves from a sign-off run of temtoa, and the ToA map of the tt fit
RUN ?= build/signoff/temtoa
figures:
	$(PYTHON) -m model.temtoa.plots $(RUN) --out doc/figures
	$(PYTHON) -m model.temtoa.sweep --fit $(RUN)/spec/model/tt/fit.json --out build/sweep-figures
	cp build/sweep-figures/toa_error.png doc/figures/toa_error.png

# drawn slice (level_net, comparator) into build/gds, and its view in layout/slice.png
layout:
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/slice.py

test:
	$(PYTHON) -m pytest -q tests

# Every configuration is signed off at once, each into its own log, and the
# logs are printed in turn when each run ends.
signoff: layout
	@mkdir -p build/logs; runs=""; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		signoff run $$config -j $(JOBS) > build/logs/signoff-$$name.log 2>&1 & runs="$$runs $$!:$$name"; \
	done; \
	status=0; \
	for run in $$runs; do \
		wait $${run%%:*} || status=1; \
		cat build/logs/signoff-$${run#*:}.log; \
	done; \
	exit $$status

pending:
	@cat signoff/pending

clean:
	rm -rf build codes.csv pulse.json
