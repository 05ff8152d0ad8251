# KOKSA make targets

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/koksa.toml
CORNERS := tt ss_cold ff_hot
BIASES := imic=15u,30u

.PHONY: typ corners mc test check pending mic-check psrr-paths noise-contributors void-check

# function bench at typical, both microphone biases
typ:
	$(SIGNOFF) sim $(CONFIG) function --corner tt --at $(BIASES)

# function bench at every corner
corners:
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) function --corner $$corner --at $(BIASES) || exit 1; \
	done

# settled output DC with 30 mismatch samples at every corner
mc:
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) dc --corner $$corner --samples 30 --at $(BIASES) || exit 1; \
	done

test:
	$(PYTHON) -m pytest -v tests

# recorded runs of the design review
mic-check:
	$(SIGNOFF) sim $(CONFIG) mic --corner tt --at $(BIASES)

psrr-paths:
	$(SIGNOFF) sim $(CONFIG) psrr_paths --corner tt --at $(BIASES)

noise-contributors:
	$(SIGNOFF) sim $(CONFIG) noise --corner ff_hot --at imic=30u
	cat build/signoff/koksa.sim.noise/spec/noise/ff_hot_imic_30u/post.log

void-check:
	tests/void_check.sh

pending:
	@echo "signoff/pending, what is not met or not built yet:"
	@cat signoff/pending

check: test void-check
	$(SIGNOFF) run $(CONFIG)
	@$(MAKE) --no-print-directory pending
