# almslice build and runs

PYTHON ?= python3
SIGNOFF ?= signoff
MODE ?= wide
CORNER ?= tt
SEED ?= 1

# Accept the specification's short corner names
override CORNER := $(patsubst ss,ss_cold,$(patsubst ff,ff_hot,$(CORNER)))

MODES := wide narrow
CORNERS := tt ss_cold ff_hot ff_1v1_hot ss_1v3_cold tt_caps_wcs ss_caps_bcs ff_caps_wcs
RUN_DIR := build/run
PLOT_DIR := build/plots
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

include mk/cosim.mk

# choice checks
one_of = $(and $(filter 1,$(words $(1))),$(filter $(2),$(1)))
digits_removed = $(subst 0,,$(subst 1,,$(subst 2,,$(subst 3,,$(subst 4,,$(subst 5,,$(subst 6,,$(subst 7,,$(subst 8,,$(subst 9,,$(1)))))))))))
positive = $(and $(filter 1,$(words $(1))),$(filter 1% 2% 3% 4% 5% 6% 7% 8% 9%,$(1)),$(if $(call digits_removed,$(1)),,yes))

# Check the choices while the Makefile is read, so that a bad one stops
# the run before cosim is built, even under -j.
ifneq ($(filter tran startup mc-cal psrr,$(MAKECMDGOALS)),)
ifeq ($(call one_of,$(MODE),$(MODES)),)
$(error unknown MODE '$(MODE)'; valid modes: $(MODES))
endif
ifeq ($(call one_of,$(CORNER),$(CORNERS)),)
$(error unknown CORNER '$(CORNER)'; valid corners: $(CORNERS) (ss and ff stand for ss_cold and ff_hot))
endif
endif
ifneq ($(filter mc-cal psrr,$(MAKECMDGOALS)),)
ifeq ($(call positive,$(SEED)),)
$(error SEED must be a positive integer, not '$(SEED)')
endif
endif

.PHONY: tran startup mc-cal psrr layout pex model-check cal-stats test clean

# run_bench: target, deck, run folder, extra run_bench.py options
define run_bench
	rm -rf $(3)
	$(PYTHON) tools/run_bench.py bench/$(2).sp --corner $(CORNER) --mode $(MODE)$(if $(4), $(4)) --out $(3)
	$(PYTHON) tools/plot_outputs.py $(3)/outputs.txt $(PLOT_DIR)/$(1)_$(CORNER)_$(MODE).png --title "$(1) $(CORNER) $(MODE)"
endef

# benches
tran: bench/tran.sp cosim
	$(call run_bench,tran,tran,$(RUN_DIR)/tran_$(CORNER)_$(MODE),--post bench/lib/tran_post.py)

startup: bench/startup.sp cosim
	$(call run_bench,startup,startup,$(RUN_DIR)/startup_$(CORNER)_$(MODE),--post bench/lib/startup_post.py)

mc-cal: bench/mc_cal.sp cosim
	$(call run_bench,mc-cal,mc_cal,$(RUN_DIR)/mc-cal_$(CORNER)_$(MODE)_s$(SEED),--seed $(SEED))

psrr: bench/psrr.sp cosim
	$(call run_bench,psrr,psrr,$(RUN_DIR)/psrr_$(CORNER)_$(MODE)_s$(SEED),--seed $(SEED))

# Stop on a deck that is not written yet, instead of make's own message.
bench/%.sp:
	@echo "missing deck $@" >&2; exit 1

# targets to come
layout pex model-check cal-stats:
	@echo "$@: not built yet"; exit 1

# the generated CLK source of the transient testbenches
.PHONY: clock-pwl
clock-pwl:
	$(PYTHON) tools/clock_pwl.py

# measurement library tests, and the generated CLK source against its generator
.PHONY: measure-tests
measure-tests:
	$(PYTHON) tests/run_measure_tests.py
	$(PYTHON) tests/run_waveform_tests.py
	@mkdir -p build
	$(PYTHON) tools/clock_pwl.py --out build/clock_pwl.inc
	cmp build/clock_pwl.inc bench/lib/clock_pwl.inc

# signoff on every configuration
test: measure-tests cosim
ifeq ($(SIGNOFF_CONFIGS),)
	@echo "test: no signoff configuration in signoff/" >&2; exit 1
else
	@status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
		echo "$(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	exit $$status
endif

clean:
	rm -rf build
