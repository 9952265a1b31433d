# lobias-demod

PYTHON ?= python3
CONFIG := signoff/demod.toml
RANGE ?= fast
AMP ?= 0.4
RANGE_fast := 0
RANGE_slow := 1
SIM_OUT := build/sim-typ

.PHONY: help sim-typ corners test unit signoff tables gds layout model datasheet crossings plots clean

help:
	@echo "make sim-typ RANGE=fast|slow [AMP=0.4]   whole chain on transistors at typical"
	@echo "make corners                             every corner, both ranges, and the mismatch run"
	@echo "make test                                unit tests, then signoff run on every configuration"
	@echo "make tables                              gm/ID and cell delay tables for the sizing script"
	@echo "make layout                              GDS of the drawn cells, then their DRC, LVS, extraction and rows"
	@echo "make model RANGE=fast|slow AMP=0.3..0.5  the behavioural model's margins and bit error rate at each corner"
	@echo "make datasheet                           doc/datasheet.md from the last signoff run and the model"
	@echo "make crossings                           block benches at the crossings and the chain's limit cases, hours"
	@echo "make plots                               datasheet plots in doc/ from fresh chain, detector and margin runs"

# Check the arguments before any simulation starts
sim-typ:
	@case "$(RANGE)" in fast|slow) ;; *) echo "sim-typ: RANGE must be fast or slow, not '$(RANGE)'" >&2; exit 2;; esac
	@$(PYTHON) -c 'import sys; a = float(sys.argv[1]); sys.exit(0 if 0.05 <= a <= 1.0 else 1)' '$(AMP)' 2>/dev/null \
		|| { echo "sim-typ: AMP is the carrier peak in volts, 0.05 to 1.0, not '$(AMP)'" >&2; exit 2; }
	@echo "sim-typ: chain at tt, $(RANGE) range, $(AMP) V peak; a fast run takes minutes, a slow one about four times longer"
	signoff sim $(CONFIG) chain --corner tt --at amp=$(AMP) --at range=$(RANGE_$(RANGE)) --out $(SIM_OUT); \
		status=$$?; cat $(SIM_OUT)/spec/chain/*/post.log 2>/dev/null | grep '^bits sent' || true; exit $$status

corners:
	signoff run $(CONFIG) --only spec -v

unit:
	$(PYTHON) -m pytest -q tests

signoff: gds
	@set -e; for config in signoff/*.toml; do \
		case "$$config" in *.limits.toml) continue;; esac; \
		echo "signoff run $$config"; signoff run "$$config"; \
	done

test: unit signoff

tables:
	$(PYTHON) sizing/tables.py --out build/sizing

# Draw every cell, then check and extract the drawn core and simulate its rows
# Magic makes no device of an n-well's junction to the substrate, so the detector's extraction gets the junction
# that draw.py measures from XD1's well.
gds:
	$(PYTHON) layout/draw.py --out build/gds
	signoff extract signoff/core.toml envelope_detector
	$(PYTHON) layout/wells.py envelope_detector

layout: gds
	signoff run signoff/core.toml

# Run each block's bench at the crossings, then the chain's limit cases; outside CI
CROSSINGS := crossings/crossings.toml
CROSSINGS_OUT := build/crossings
BLOCK_CORNERS := ss_cold_hv,ff_hot_lv,ss_hot_hv,sf,fs,ss_cap_low,ff_cap_high
BLOCK_BENCHES := schmitt margin detector

# At most CROSSINGS_JOBS ngspice runs at once; the power-up case starts last and takes about 2 hours
CROSSINGS_JOBS ?= 3
CHAIN_CASES ?= chain_550mv chain_slow_ff_low_supply carrier_off range_change power_up

# Wait for the bias to settle within 1 mV at tt (bias_startup) before the first gap
TWAIT := 500u

CASE_chain_550mv := chain --corner ff_hot --at amp=0.55 --at range=0
CASE_chain_slow_ff_low_supply := chain --corner ff_hot_lv --at amp=0.5 --at range=1
CASE_carrier_off := carrier_off --corner tt --at amp=0.5 --at range=0
CASE_range_change := range_change --corner tt --at amp=0.5
CASE_power_up := power_up --corner tt --at amp=0.5 --at range=0 --at twait=$(TWAIT)
CASE_TARGETS := $(addprefix crossing-,$(CHAIN_CASES))

.PHONY: crossing-blocks $(CASE_TARGETS)

crossings: gds
	@mkdir -p $(CROSSINGS_OUT)
	@status=0; $(MAKE) --no-print-directory crossing-blocks || status=1; \
		echo "crossings: chain limit cases $(CHAIN_CASES), each a long run"; \
		$(MAKE) --no-print-directory -k -j $(CROSSINGS_JOBS) $(CASE_TARGETS) || status=1; \
		exit $$status

crossing-blocks:
	@mkdir -p $(CROSSINGS_OUT)
	@echo "crossings: block benches at $(BLOCK_CORNERS)"
	@status=0; for bench in $(BLOCK_BENCHES); do \
		echo "crossings: $$bench"; \
		signoff sim $(CROSSINGS) $$bench --corner $(BLOCK_CORNERS) -j 2 --out $(CROSSINGS_OUT)/$$bench \
			> $(CROSSINGS_OUT)/$$bench.log 2>&1 || { echo "crossings: $$bench missed a row or failed to run, see $(CROSSINGS_OUT)/$$bench.log" >&2; status=1; }; \
		grep "^row \|^$$bench " $(CROSSINGS_OUT)/$$bench.log || true; \
	done; exit $$status

$(CASE_TARGETS): crossing-%:
	@mkdir -p $(CROSSINGS_OUT)
	@echo "crossings: $* started"
	@signoff sim $(CROSSINGS) $(CASE_$*) -j 1 --out $(CROSSINGS_OUT)/$* > $(CROSSINGS_OUT)/$*.log 2>&1; \
		status=$$?; echo "crossings: $*"; grep -v '^Not a sign-off' $(CROSSINGS_OUT)/$*.log; \
		[ $$status -eq 0 ] || echo "crossings: $* missed a row or failed to run, see $(CROSSINGS_OUT)/$*.log" >&2; exit $$status

# Simulate the benches behind the datasheet plots, then draw them
# The margins and the model's files come from the last signoff run when it left them. A bench that misses a row
# still leaves its waveforms and logs, so plots.py, not signoff's exit status, decides what can be drawn.
PLOTS_OUT := build/plots
LAST_MARGIN := build/signoff/demod/spec/margin
MODEL_RUNS ?= build/signoff/demod/spec/model
DETECTOR_AMPS := 0.3,0.35,0.4,0.45,0.5,0.55

plots: gds
	@mkdir -p $(PLOTS_OUT)
	@echo "plots: chain at tt, 400 mV, fast range, about 3 minutes"
	@signoff sim $(CONFIG) chain --corner tt --at amp=0.4 --at range=0 --out $(PLOTS_OUT)/chain \
		> $(PLOTS_OUT)/chain.log 2>&1 || echo "plots: the chain run missed a row or failed, see $(PLOTS_OUT)/chain.log"
	@echo "plots: detector at tt, ss_cold and ff_hot, $(DETECTOR_AMPS) V, fast range, about 10 minutes"
	@signoff sim $(CONFIG) detector --corner tt,ss_cold,ff_hot --at amp=$(DETECTOR_AMPS) --at range=0 -j 2 \
		--out $(PLOTS_OUT)/detector > $(PLOTS_OUT)/detector.log 2>&1 \
		|| echo "plots: a detector run missed a row or failed, see $(PLOTS_OUT)/detector.log"
	@if ls $(LAST_MARGIN)/*_sample_*/run.log > /dev/null 2>&1; then \
		echo "plots: margins from the last signoff run in $(LAST_MARGIN)"; margin=$(LAST_MARGIN); \
	else \
		echo "plots: margin at ss_cold, ff_hot and tt, 30 samples, both ranges"; margin=$(PLOTS_OUT)/margin/spec/margin; \
		signoff sim $(CONFIG) margin --corner ss_cold,ff_hot,tt --samples 30 --at range=0,1 -j 2 \
			--out $(PLOTS_OUT)/margin > $(PLOTS_OUT)/margin.log 2>&1 \
			|| echo "plots: a margin run missed a row or failed, see $(PLOTS_OUT)/margin.log"; \
	fi; \
	$(PYTHON) doc/plots.py --chain $(PLOTS_OUT)/chain/spec/chain/tt_amp_0.4_range_0.0 \
		--detector $(PLOTS_OUT)/detector/spec/detector --margin $$margin --model $(MODEL_RUNS)

# Simulate the model's blocks at each corner, then print its margins and bit error rate at AMP
# signoff sim also judges the model's rows and exits non-zero on a missed one, so make judges the command's own
# lines instead: every corner must print its prediction.
MODEL_OUT := build/model
MODEL_CORNERS := tt,ss_cold,ff_hot

model:
	@case "$(RANGE)" in fast|slow) ;; *) echo "model: RANGE must be fast or slow, not '$(RANGE)'" >&2; exit 2;; esac
	@$(PYTHON) -c 'import sys; a = float(sys.argv[1]); sys.exit(0 if 0.3 <= a <= 0.5 else 1)' '$(AMP)' 2>/dev/null \
		|| { echo "model: AMP is the carrier peak in volts, 0.3 to 0.5 (the model's range), not '$(AMP)'" >&2; exit 2; }
	@$(MAKE) --no-print-directory gds
	@echo "model: block simulations at $(MODEL_CORNERS), $(RANGE) range; a fast run takes about 5 minutes, a slow one about 20"
	@rm -rf $(MODEL_OUT)
	@signoff sim $(CONFIG) model --corner $(MODEL_CORNERS) --at range=$(RANGE_$(RANGE)) --at amp=$(AMP) -j 3 \
		--out $(MODEL_OUT) > $(MODEL_OUT).log 2>&1 || true
	@lines=$$(grep -h '^model: [a-z_]*, ' $(MODEL_OUT)/spec/model/*/command.log 2>/dev/null); echo "$$lines"; \
		[ $$(echo "$$lines" | grep -c '^model: ') -eq 3 ] \
		|| { echo "model: a corner gave no prediction, see $(MODEL_OUT).log" >&2; exit 1; }

# Write the datasheet from the last sign-off reports, running the sign-off first where there are none
REPORTS := build/signoff/demod/report.json build/signoff/core/report.json

datasheet:
	@for report in $(REPORTS); do [ -f $$report ] || { \
		echo "datasheet: no $$report yet, so make signoff runs first (about 25 minutes on 8 cores)"; \
		$(MAKE) --no-print-directory signoff || exit 1; break; }; done
	$(PYTHON) doc/datasheet.py

clean:
	rm -rf build
