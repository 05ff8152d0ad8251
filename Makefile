# KOKSA make targets

SIGNOFF ?= signoff
PYTHON ?= python3
IVERILOG ?= iverilog
VVP ?= vvp
CONFIG := signoff/koksa.toml
CORE := signoff/koksa_core.toml
BLOCKS := benches/blocks/corners.toml
CORNERS := tt ss_cold ff_hot
BIASES := imic=15u,30u
JOBS ?= 8
GDS := build/layout/koksa_core.gds
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: typ corners mc test check pending gds layout drc lvs pex layout-png crossings restart levels \
	mic-check psrr-paths noise-contributors void-check wrong-tap-check model no-mic modes ctrl flow run-cost

# function bench at typical, both microphone biases
typ: $(GDS)
	$(SIGNOFF) sim $(CONFIG) function --corner tt --at $(BIASES)

# function bench at every corner
corners: $(GDS)
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) function --corner $$corner --at $(BIASES) || exit 1; \
	done

# settled output DC with 30 mismatch samples at every corner, then supply rejection,
# fast-loop margin and the output DC under loud bass and a lopsided signal at the extremes
mc: $(GDS)
	status=0; \
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) dc --corner $$corner --samples 30 --at $(BIASES) -j $(JOBS) --out build/runs/mc/dc_$$corner || status=1; \
	done; \
	for corner in ss_cold ff_hot; do \
	  for bench in psrr loop bass vowel; do \
	    $(SIGNOFF) sim $(BLOCKS) $$bench --corner $$corner --samples 30 --at imic=30u -j $(JOBS) --out build/runs/mc/$${bench}_$$corner || status=1; \
	  done; \
	done; \
	exit $$status

# draw the core, always anew, and only when missing or older than its script for the targets that simulate it
gds:
	mkdir -p build/layout
	$(KLAYOUT) -r layout/koksa_core.py

$(GDS): layout/koksa_core.py layout/draw.py
	@$(MAKE) --no-print-directory gds

# draw the core, then check and extract it
layout: $(GDS)
	$(MAKE) --no-print-directory drc lvs pex

drc: $(GDS)
	$(SIGNOFF) run $(CORE) --only drc --out build/signoff/koksa_core.drc
	$(PYTHON) tools/check_lu_b.py $(GDS)
	$(PYTHON) tools/check_wide_spacing.py $(GDS)

lvs: $(GDS)
	$(SIGNOFF) run $(CORE) --only lvs --out build/signoff/koksa_core.lvs

pex: $(GDS)
	$(SIGNOFF) run $(CORE) --only pex --out build/signoff/koksa_core.pex

layout-png: $(GDS)
	$(KLAYOUT) -r layout/plot_layout.py

test:
	$(PYTHON) -m pytest -v tests

# real-number model against its testbench, and a compile of the driver the model bench uses
model:
	mkdir -p build/model
	$(IVERILOG) -g2012 -o build/model/koksa_drive.vvp model/koksa.sv model/koksa_drive.sv
	$(IVERILOG) -g2012 -o build/model/koksa_tb.vvp model/koksa.sv model/koksa_tb.sv
	$(VVP) -n build/model/koksa_tb.vvp

# control logic around the model in Icarus, with its reset test
ctrl:
	IVERILOG=$(IVERILOG) VVP=$(VVP) benches/ctrl.sh

# control logic through the stock OpenROAD flow, routed GDS under build/flow
flow:
	flow/run.sh

# recorded runs outside CI: crossings of the specification's ranges, and start-up beyond the 1 ms ramp
crossings: $(GDS)
	benches/blocks/crossings.sh | tools/run_sims.sh crossings 6

restart: $(GDS)
	benches/blocks/restart.sh | tools/run_sims.sh restart 6

# output DC and THD against level at 100 Hz and 1 kHz, and recovery from a burst at twice each 1 % THD level in BURST_LEVELS
levels: $(GDS)
	benches/blocks/levels.sh | tools/run_sims.sh levels 6

# recorded runs of the design review
mic-check: $(GDS)
	$(SIGNOFF) sim $(CONFIG) mic --corner tt --at $(BIASES)

psrr-paths: $(GDS)
	$(SIGNOFF) sim $(CONFIG) psrr_paths --corner tt --at $(BIASES)

noise-contributors: $(GDS)
	$(SIGNOFF) sim $(CONFIG) noise --corner ff_hot --at imic=30u
	cat build/signoff/koksa.sim.noise/spec/noise/ff_hot_imic_30u/post.log

void-check:
	tests/void_check.sh

wrong-tap-check:
	tests/wrong_tap_check.sh

# the whole circuit with only the pad on the sense node, at every corner
no-mic: $(GDS)
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(BLOCKS) no_mic --corner $$corner --out build/runs/no_mic_$$corner || exit 1; \
	done

# recorded runs of the modes: the restart after 1 s of power-down at ss_cold, the wake without a
# microphone, a settle edge under a loud tone, and the start-up without the window at every corner
modes: $(GDS)
	$(SIGNOFF) sim $(CONFIG) window --corner ss_cold --at imic=30u --at wake=1 --at t_trigger=1 --out build/runs/modes/restart
	$(SIGNOFF) sim $(CONFIG) window --corner tt --at imic=30u --at wake=1 --at with_mic=0 --at t_after=150m --out build/runs/modes/no_mic
	$(SIGNOFF) sim $(CONFIG) window --corner tt --at imic=30u --at wake=0 --at tone_mv=80 --at step_ua=0 --out build/runs/modes/tone
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) function --corner $$corner --at imic=30u --at window=0 --at t_stop=0.35 --at t_tone=0.3 --out build/runs/modes/no_window_$$corner || exit 1; \
	done

# the ten longest runs of the last whole-circuit sign-off and its count of transient operating points
run-cost:
	$(PYTHON) tools/run_cost.py build/signoff/koksa

pending:
	@echo "signoff/pending, what is not met or not built yet:"
	@cat signoff/pending

# The drawn core's sign-off and the two guard checks run beside the whole circuit's sign-off,
# which keeps the cores busy, and their reports follow once all have ended.
check: test model $(GDS)
	$(PYTHON) tools/check_lu_b.py $(GDS)
	$(PYTHON) tools/check_wide_spacing.py $(GDS)
	mkdir -p build
	status=0; \
	$(SIGNOFF) run $(CORE) > build/koksa_core.signoff.log 2>&1 & core=$$!; \
	tests/void_check.sh > build/void_check.log 2>&1 & void=$$!; \
	tests/wrong_tap_check.sh > build/wrong_tap_check.log 2>&1 & tap=$$!; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	wait $$void || status=1; echo "tests/void_check.sh"; cat build/void_check.log; \
	wait $$tap || status=1; echo "tests/wrong_tap_check.sh"; cat build/wrong_tap_check.log; \
	wait $$core || status=1; echo "$(SIGNOFF) run $(CORE)"; cat build/koksa_core.signoff.log; \
	exit $$status
	@$(MAKE) --no-print-directory pending
