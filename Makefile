# twigdac: set-up, tests, the whole DAC at typical, and sign-off

PYTHON ?= python3
# The kit's PCells need the klayout module, which $(PYTHON_EXE) carries
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
TYPICAL_BENCHES := dac_function dac_static dac_span dac_noise dac_settling dac_carry main_loop buffer_loop bias_startup dac_power dac_powerdown dac_psrr
DUAL_BENCHES := dual_function dual_static dual_span dual_noise dual_settling dual_buffer_loop dual_startup dual_power

.PHONY: setup test typical dual signoff generated pending layout ramp decoder plots skew

# Tools that the machine must carry, and Python packages from PyPI
setup:
	@for tool in ngspice signoff patch iverilog vvp openroad yosys; do command -v $$tool >/dev/null || { echo "setup: $$tool is not installed"; exit 1; }; done
	@test -f "$(FLOW_HOME)/Makefile" || { echo "setup: FLOW_HOME does not hold the OpenROAD flow"; exit 1; }
	@$(LAYOUT_PYTHON) -c "import klayout.db" || { echo "setup: $(LAYOUT_PYTHON) has no klayout module"; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test:
	$(PYTHON) -m pytest -q tests

# The whole DAC at the typical corner, without mismatch samples
typical: layout
	signoff sim signoff/twigdac.toml $(TYPICAL_BENCHES) --corner typical --samples 0

# The two-channel DAC at the typical corner, without mismatch samples
dual: layout
	signoff sim signoff/dual.toml $(DUAL_BENCHES) --corner typical --samples 0 --out build/sim/dual_typical

# The drawn core: build/core.gds and the picture of the array
layout:
	$(LAYOUT_PYTHON) layout/core.py

# The drawn core first, then the single channel and the dual side by side, each with at most
# four runs at once on 8 cores and one each on 2. With eight ngspice runs side by side each took
# about 40 % more CPU than alone (dac_static, 79 against 56 CPU-s a sample). The dual's log is
# printed when both have ended.
SIGNOFF_JOBS ?= $(shell jobs=$$(nproc); [ $$jobs -gt 4 ] && jobs=4; echo $$jobs)
DUAL_JOBS ?= $(shell jobs=$$(( $$(nproc) / 2 )); [ $$jobs -gt 4 ] && jobs=4; [ $$jobs -lt 1 ] && jobs=1; echo $$jobs)

signoff: layout pending
	@echo "== signoff run signoff/core.toml"; signoff run signoff/core.toml -j $(SIGNOFF_JOBS)
	@mkdir -p build; status=0; \
	signoff run signoff/dual.toml -j $(DUAL_JOBS) > build/signoff_dual.log 2>&1 & dual=$$!; \
	echo "== signoff run signoff/twigdac.toml"; signoff run signoff/twigdac.toml -j $(SIGNOFF_JOBS) || status=1; \
	wait $$dual || status=1; \
	echo "== signoff run signoff/dual.toml"; cat build/signoff_dual.log; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

generated:
	$(PYTHON) benches/codes.py > benches/function_codes.spice
	$(PYTHON) benches/cut.py > benches/loop_cut.spice
	$(PYTHON) benches/cut.py dual > benches/dual_loop_cut.spice

# The decoder's routed netlist and its SPICE, both committed; the flow takes about 2 CPU-minutes
decoder:
	rm -rf build/logic_flow
	$(PYTHON) -m flow.run_flow --work build/logic_flow --update
	$(PYTHON) -m flow.netlist_to_spice flow/decoder_routed.v -o spice/decoder.spice

# Datasheet plots from the last sign-off run, with the full ramp where make ramp has run
plots:
	$(PYTHON) doc/plots.py build/signoff/twigdac/spec $(if $(wildcard build/sim/ramp/spec/dac_ramp),--ramp build/sim/ramp/spec/dac_ramp)

# Block benches once at the crossings of the specified ranges, outside CI (doc/crossings.md)
CROSSINGS := fast_hot_low slow_cold_high slow_passives_fast fast_passives_slow
CROSSING_BENCHES := main_loop buffer_loop opamp_noise dac_span dac_settling dac_carry dac_noise bias_startup dac_wakeup cmdiv_ac

# The span rows are held at 1.08 V, so the 1.32 V crossings also get dac_span at their own supply
.PHONY: crossings
crossings: layout
	@mkdir -p build/sim; status=0; for corner in $(CROSSINGS); do \
	  echo "== crossing $$corner"; \
	  signoff sim signoff/crossings/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 -j 3 \
	    --out build/sim/crossings_$$corner > build/sim/crossings_$$corner.log 2>&1 || status=1; \
	  cat build/sim/crossings_$$corner.log; \
	done; \
	for corner in slow_cold_high fast_passives_slow; do \
	  echo "== crossing $$corner, dac_span at 1.32 V"; \
	  signoff sim signoff/crossings/crossings.toml dac_span --corner $$corner --samples 0 -j 3 --at vdd=1.32 \
	    --out build/sim/crossings_$${corner}_span > build/sim/crossings_$${corner}_span.log 2>&1 || status=1; \
	  cat build/sim/crossings_$${corner}_span.log; \
	done; exit $$status

# The full 1024-code ramp at typical, in eight runs of 128 operating points, outside CI (doc/ramp.md).
# The model's nominal ramp at typical comes from its own run.
RAMP_JOBS ?= 8
ramp: layout
	signoff sim signoff/extra/extra.toml dac_ramp --corner typical --samples 0 -j $(RAMP_JOBS) \
	  --at first=0,128,256,384,512,640,768,896 --out build/sim/ramp
	signoff sim signoff/twigdac.toml model --corner typical --samples 0 --out build/sim/ramp_model
	$(PYTHON) -m measure.ramp build/sim/ramp/spec/dac_ramp --model build/sim/ramp_model/spec/model/typical/model.json \
	  | tee build/sim/ramp.txt

# Spread of the switch-gate edges at the 511 to 512 carry, drivers alone (doc/logic.md)
skew:
	@for corner in typical slow; do \
	  signoff sim signoff/extra/extra.toml logic_skew --corner $$corner --samples 0 --out build/sim/skew_$$corner || exit 1; \
	done
