# almslice build and runs

PYTHON ?= python3
SIGNOFF ?= signoff
MODE ?= wide
CORNER ?= tt
SEED ?= 1

# Accept the specification's short corner names
override CORNER := $(patsubst ss,ss_cold,$(patsubst ff,ff_hot,$(CORNER)))

MODES := wide narrow
CROSSINGS := ss_1v1_hot ff_1v1_hot ss_1v3_cold tt_caps_wcs ss_caps_bcs ff_caps_wcs
CORNERS := tt ss_cold ff_hot $(CROSSINGS)
WIDE := $(if $(filter narrow,$(MODE)),0,1)
RUN_DIR := build/run
PLOT_DIR := build/plots
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Take the crossings' own configuration for a crossing corner, because
# signoff/almslice.toml, which CI runs, holds the sign-off corners only.
ifneq ($(origin CONFIG),command line)
CONFIG := $(if $(filter $(CORNER),$(CROSSINGS)),config/crossings.toml,signoff/almslice.toml)
endif

include mk/cosim.mk

# choice checks
one_of = $(and $(filter 1,$(words $(1))),$(filter $(2),$(1)))
digits_removed = $(subst 0,,$(subst 1,,$(subst 2,,$(subst 3,,$(subst 4,,$(subst 5,,$(subst 6,,$(subst 7,,$(subst 8,,$(subst 9,,$(1)))))))))))
positive = $(and $(filter 1,$(words $(1))),$(filter 1% 2% 3% 4% 5% 6% 7% 8% 9%,$(1)),$(if $(call digits_removed,$(1)),,yes))

# Check the choices while the Makefile is read, so that a bad one stops
# the run before cosim is built, even under -j.
ifneq ($(filter tran func startup mc-cal psrr,$(MAKECMDGOALS)),)
ifeq ($(call one_of,$(MODE),$(MODES)),)
$(error unknown MODE '$(MODE)'; valid modes: $(MODES))
endif
ifeq ($(call one_of,$(CORNER),$(CORNERS)),)
$(error unknown CORNER '$(CORNER)'; valid corners: $(CORNERS) (ss and ff stand for ss_cold and ff_hot))
endif
ifeq ($(wildcard $(CONFIG)),)
$(error no configuration '$(CONFIG)')
endif
endif
ifneq ($(filter mc-cal psrr,$(MAKECMDGOALS)),)
ifeq ($(call positive,$(SEED)),)
$(error SEED must be a positive integer, not '$(SEED)')
endif
endif

.PHONY: tran func startup mc-cal psrr layout pex model-check cal-stats logic test clean

# Run one bench through signoff sim, then plot every run folder that it
# left, and only then give signoff's status, so that a failed row is plotted too.
# signoff_sim: target, bench, run folder, extra signoff sim options
define signoff_sim
	@rm -rf $(3) $(PLOT_DIR)/$(notdir $(3)); \
	status=0; \
	echo "$(SIGNOFF) sim $(CONFIG) $(2) --corner $(CORNER) --at wide=$(WIDE) --out $(3)$(if $(4), $(4))"; \
	$(SIGNOFF) sim $(CONFIG) $(2) --corner $(CORNER) --at wide=$(WIDE) --out $(3)$(if $(4), $(4)) || status=$$?; \
	runs=$$(find $(3)/spec/$(2) -mindepth 2 -maxdepth 2 -name outputs.txt 2>/dev/null | sort); \
	if [ -z "$$runs" ]; then \
		echo "$(1): no run folder with outputs.txt under $(3)/spec/$(2)/, so there is nothing to plot" >&2; \
		exit 1; \
	fi; \
	for data in $$runs; do \
		run=$$(basename $$(dirname $$data)); \
		$(PYTHON) tools/plot_outputs.py $$data $(PLOT_DIR)/$(notdir $(3))/$$run.png \
			--title "$(1) $(CORNER) $(MODE) ($$run)" || exit 1; \
	done; \
	exit $$status
endef

# benches
tran: bench/tran.sp cosim
	$(call signoff_sim,tran,tran,$(RUN_DIR)/tran_$(CORNER)_$(MODE))

func: bench/func.sp cosim
	$(call signoff_sim,func,func,$(RUN_DIR)/func_$(CORNER)_$(MODE))

startup: bench/startup.sp cosim
	$(call signoff_sim,startup,startup,$(RUN_DIR)/startup_$(CORNER)_$(MODE))

# A mismatch run holds at least two samples, and SEED picks another draw of them.
mc-cal: bench/mc_cal.sp cosim
	$(call signoff_sim,mc-cal,mc_cal,$(RUN_DIR)/mc_cal_$(CORNER)_$(MODE)_s$(SEED),--samples 2 --seed $(SEED))

psrr: bench/psrr.sp cosim
	$(call signoff_sim,psrr,psrr,$(RUN_DIR)/psrr_$(CORNER)_$(MODE)_s$(SEED),--samples 2 --seed $(SEED))

# Stop on a deck that is not written yet, instead of make's own message.
bench/%.sp:
	@echo "missing deck $@" >&2; exit 1

# Draw the slice array in KLayout itself, because the kit registers its PCells
# there and not in the klayout Python module.
KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
layout:
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r tools/draw_slice_array.py

# capacitance extraction of the array, and its wiring capacitance
pex: layout
	$(SIGNOFF) extract signoff/slice_array.toml slice_array
	$(PYTHON) tools/wiring_capacitance.py build/extracted/slice_array.spice

# layout picture for the README
.PHONY: layout-plot
layout-plot: layout
	$${PYTHON_EXE:-$(PYTHON)} tools/plot_layout.py build/gds/slice_array.gds doc/slice_array_layout.png

# controller testbench and reset test
logic: bench/logic/almslice_cal_tb.sv bench/logic/almslice_cal_reset_tb.sv
	$(SIGNOFF) sim $(CONFIG) logic --corner tt --out $(RUN_DIR)/logic

# Model against transistors on the four samples of model_agreement.
# MODEL_SAMPLES and MODEL_SEED select other draws.
MODEL_SAMPLES ?= 4
MODEL_SEED ?= 0
model-check: cosim
	$(SIGNOFF) sim $(CONFIG) model --corner tt --samples $(MODEL_SAMPLES) --seed $(MODEL_SEED) \
		--out $(RUN_DIR)/model_s$(MODEL_SAMPLES)_seed$(MODEL_SEED)

# long model record of calibration over many offset draws, kept in its log
CAL_STATS_DRAWS ?= 100000
cal-stats: cosim
	@mkdir -p $(RUN_DIR)
	bash -o pipefail -c 'CALSTATS_DRAWS=$(CAL_STATS_DRAWS) $(SIGNOFF) sim $(CONFIG) calstats --corner tt \
		--out $(RUN_DIR)/cal_stats | tee $(RUN_DIR)/cal_stats.log'

# the generated CLK source of the transient testbenches
.PHONY: clock-pwl
clock-pwl:
	$(PYTHON) tools/clock_pwl.py

# measurement library tests, and the generated CLK source against its generator
.PHONY: measure-tests
measure-tests:
	$(PYTHON) tests/run_measure_tests.py
	$(PYTHON) tests/run_waveform_tests.py
	$(PYTHON) tests/run_pex_tests.py
	$(PYTHON) tests/run_model_tests.py
	$(PYTHON) tests/run_logic_bench_tests.py
	$(PYTHON) tests/run_model_bench_tests.py
	@mkdir -p build
	$(PYTHON) tools/clock_pwl.py --out build/clock_pwl.inc
	cmp build/clock_pwl.inc bench/lib/clock_pwl.inc

# signoff on every configuration, the array's after its layout is drawn
test: measure-tests cosim layout
ifeq ($(SIGNOFF_CONFIGS),)
	@echo "test: no signoff configuration in signoff/" >&2; exit 1
else
	@status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
		echo "$(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	echo "open items of signoff/pending:"; \
	cat signoff/pending || status=1; \
	exit $$status
endif

clean:
	rm -rf build
