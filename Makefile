# lobias-demod

PYTHON ?= python3
CONFIG := signoff/demod.toml
RANGE ?= fast
AMP ?= 0.4
RANGE_fast := 0
RANGE_slow := 1
SIM_OUT := build/sim-typ

.PHONY: help sim-typ corners test unit signoff tables layout model datasheet crossings clean

help:
	@echo "make sim-typ RANGE=fast|slow [AMP=0.4]   whole chain on transistors at typical"
	@echo "make corners                             every corner, both ranges, and the mismatch run"
	@echo "make test                                unit tests, then signoff run on every configuration"
	@echo "make tables                              gm/ID and cell delay tables for the sizing script"
	@echo "make layout                              GDS of the drawn blocks in build/gds"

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

signoff: layout
	@set -e; for config in signoff/*.toml; do \
		case "$$config" in *.limits.toml) continue;; esac; \
		echo "signoff run $$config"; signoff run "$$config"; \
	done

test: unit signoff

tables:
	$(PYTHON) sizing/tables.py --out build/sizing

layout:
	$(PYTHON) layout/draw.py --out build/gds

model datasheet crossings:
	@echo "make $@: not built yet; it stands in signoff/pending" >&2; exit 2

clean:
	rm -rf build
