PYTHON ?= build/venv/bin/python
SIGNOFF ?= signoff
CORNER ?= tt
WIRE ?= 1

BLOCK_BENCHES := tx_clkbuf tx_ser4 tx_leg tx_driver tx_strobe_drv \
                 rx_strobe rx_ckgen rx_strobe_path rx_dline rx_dline_live rx_slicer rx_slicer_offset rx_vref_dac
# every bench but the slicer's speed bench carries seed 1 of the threshold mismatch
SEEDED := $(filter-out rx_slicer,$(BLOCK_BENCHES))
# signoff runs rx_dline at ss and ff (delay_line, about 20 CPU minutes) and rx_dline_live at ss
TEST_BENCHES := $(filter-out rx_dline rx_dline_live,$(BLOCK_BENCHES))

.PHONY: all venv channel model lane benches $(BLOCK_BENCHES) test test-benches signoff-run pytest plots synth solver-synth crossed strobe-seeds clean

all: venv channel model

venv: build/venv/.done

build/venv/.done: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet -r requirements.txt
	touch $@

channel: venv
	$(PYTHON) tools/make_channel.py

# MODEL BENCH
# The real-number model around the logic, built once for every bench that runs it.
MODEL_SOURCES := $(wildcard model/*.sv model/*.svh rtl/*.sv) tools/desmo/model.py

model: build/model/desmo_bench

MODEL_JOBS ?= 4

build/model/desmo_bench: $(MODEL_SOURCES) | venv
	$(PYTHON) tools/desmo/model.py build --jobs $(MODEL_JOBS)

# LOGIC SYNTHESIS
synth:
	flow/synth.sh

solver-synth:
	flow/synth.sh ds_solver

# LANE AT ONE CORNER
lane: all
	$(SIGNOFF) sim signoff/desmo.toml lane --corner $(CORNER)

# BLOCK BENCHES
benches: $(BLOCK_BENCHES)

$(BLOCK_BENCHES): all
	@mkdir -p build/bench
	@seed=""; case " $(SEEDED) " in *" $@ "*) seed="--seed 1";; esac; \
	run=$@.$(CORNER).wire$(WIRE); \
	/usr/bin/time -f "cpu_seconds = %U" -o build/bench/$$run.cpu \
	  $(PYTHON) tools/run_bench.py benches/$@.sp --corner $(CORNER) --wire $(WIRE) $$seed \
	  > build/bench/$$run.out; \
	status=$$?; echo "== $@ $(CORNER) wire $(WIRE) $$seed"; cat build/bench/$$run.out build/bench/$$run.cpu; \
	exit $$status

pytest: all model
	$(PYTHON) -m pytest -q tests

# The unit tests and the block benches run beside signoff, each target's output
# printed whole when it ends.
test: all model
	$(MAKE) -j3 --output-sync=target pytest test-benches signoff-run

test-benches: all
	$(MAKE) -j4 $(TEST_BENCHES)

signoff-run: all model
	$(SIGNOFF) run signoff/desmo.toml

# CROSSED CORNERS
# Every block bench at the locked ss and ff and at four crossed conditions. A
# condition is named after the corner it crosses, which the table sets it against.
CROSSED_DIR ?= build/crossed
CROSSED := ss_cold ff_hot_low ss_rc_fast ff_rc_slow
crossed_ss := --corner ss
crossed_ff := --corner ff
crossed_ss_cold := --corner ss --temp 0
crossed_ff_hot_low := --corner ff --temp 95 --vdd 0.665
crossed_ss_rc_fast := --corner ss --param rpass=0.8 --param cpass=0.8
crossed_ff_rc_slow := --corner ff --param rpass=1.2 --param cpass=1.2
CROSSED_RUNS := $(foreach condition,ss ff $(CROSSED),\
                  $(foreach bench,rx_dline $(filter-out rx_dline,$(BLOCK_BENCHES)),\
                    $(CROSSED_DIR)/$(bench).$(condition).out))


crossed: $(CROSSED_RUNS)
	$(PYTHON) tools/run_bench.py --table $(CROSSED_DIR) --conditions ss ff $(CROSSED)

# A run that stops still leaves its .out with exit_status, so the table can show it.
$(CROSSED_DIR)/%.out: | build/venv/.done
	@mkdir -p $(CROSSED_DIR)
	@bench=$(basename $*); seed=""; case " $(SEEDED) " in *" $$bench "*) seed="--seed 1";; esac; \
	/usr/bin/time -f "cpu_seconds = %U" -o $(CROSSED_DIR)/$*.cpu \
	  $(PYTHON) tools/run_bench.py benches/$$bench.sp $(crossed_$(patsubst .%,%,$(suffix $*))) \
	  $$seed --out $(CROSSED_DIR) > $(CROSSED_DIR)/$*.part 2> $(CROSSED_DIR)/$*.err; \
	echo "exit_status = $$?" >> $(CROSSED_DIR)/$*.part; \
	mv $(CROSSED_DIR)/$*.part $@; echo "== $* $$(tail -n 1 $@), $$(cat $(CROSSED_DIR)/$*.cpu)"

# STROBE PATH OVER 20 SEEDS
# The ck_e to ck_o split at three delay codes and the strobe duty, at ss with both wire loads.
SEEDS_DIR ?= build/strobe_seeds


strobe-seeds: | build/venv/.done
	@mkdir -p $(SEEDS_DIR)
	@failed=0; for wire in 1 2; do \
	  /usr/bin/time -f "cpu_seconds = %U" -o $(SEEDS_DIR)/ss_wire$$wire.cpu \
	    $(PYTHON) tools/strobe_duty_seeds.py --corner ss --wire $$wire --jobs 2 --out $(SEEDS_DIR) \
	    > $(SEEDS_DIR)/ss_wire$$wire.out; \
	  status=$$?; echo "== strobe seeds, ss, wire $$wire"; \
	  cat $(SEEDS_DIR)/ss_wire$$wire.out $(SEEDS_DIR)/ss_wire$$wire.cpu; \
	  [ $$status -eq 0 ] || failed=1; \
	done; exit $$failed

# WIRE LOADS DOUBLED
# The transistor lane, slicer_offset and every block bench at tt, ss and ff with
# wire 1 and wire 2, one run each. A wire-2 column is set against its corner.
WIRE2_DIR ?= build/wire2
WIRE2_BENCHES ?= lane slicer_offset $(BLOCK_BENCHES)
WIRE2_CONDITIONS ?= tt tt_wire2 ss ss_wire2 ff ff_wire2
# runs at once, and how many of them may be lanes
WIRE2_JOBS ?= 4
WIRE2_LANES ?= 2
wire2_tt := --corner tt --wire 1
wire2_tt_wire2 := --corner tt --wire 2
wire2_ss := --corner ss --wire 1
wire2_ss_wire2 := --corner ss --wire 2
wire2_ff := --corner ff --wire 1
wire2_ff_wire2 := --corner ff --wire 2

# longest first
wire2_first := $(filter lane rx_dline slicer_offset,$(WIRE2_BENCHES))
WIRE2_RUNS := $(foreach bench,$(wire2_first) $(filter-out $(wire2_first),$(WIRE2_BENCHES)),\
                $(foreach condition,$(WIRE2_CONDITIONS),$(WIRE2_DIR)/$(bench).$(condition).out))

# A lane holds three ngspice processes while it characterises, so each lane waits
# for the one WIRE2_LANES places before it. The defaults peak at 8 processes.
wire2_lanes := $(filter $(WIRE2_DIR)/lane.%,$(WIRE2_RUNS))
wire2_queue = $(if $2,$(eval $(firstword $2): | $(firstword $1))$(call wire2_queue,\
                $(wordlist 2,$(words $1),$1) $(firstword $2),$(wordlist 2,$(words $2),$2)))
$(call wire2_queue,$(wordlist 1,$(WIRE2_LANES),$(wire2_lanes)),\
  $(filter-out $(wordlist 1,$(WIRE2_LANES),$(wire2_lanes)),$(wire2_lanes)))
$(wire2_lanes): | build/model/desmo_bench

.PHONY: wire2 wire2-runs

wire2: | build/venv/.done
	@$(MAKE) --no-print-directory -j$(WIRE2_JOBS) wire2-runs
	$(PYTHON) tools/run_bench.py --table $(WIRE2_DIR) --benches $(WIRE2_BENCHES) \
	  --conditions $(WIRE2_CONDITIONS)

wire2-runs: $(WIRE2_RUNS)

# command of one run
wire2_command = $(if $(wire2_$2),,$(error no condition $2 for $1))$(strip \
  $(if $(filter lane,$1),tools/corner.py lane $(wire2_$2) --out $(WIRE2_DIR)/lane/$2,\
  $(if $(filter slicer_offset,$1),tools/corner.py slicer_offset $(wire2_$2) --jobs 1 --out $(WIRE2_DIR)/slicer_offset,\
  tools/run_bench.py benches/$1.sp $(wire2_$2) $(if $(filter $1,$(SEEDED)),--seed 1) --out $(WIRE2_DIR)/runs)))

# As in crossed, a run that stops still leaves its .out with exit_status.
$(WIRE2_DIR)/%.out: | build/venv/.done
	@mkdir -p $(WIRE2_DIR)
	@/usr/bin/time -f "cpu_seconds = %U" -o $(WIRE2_DIR)/$*.cpu \
	  $(PYTHON) $(call wire2_command,$(basename $*),$(patsubst .%,%,$(suffix $*))) \
	  > $(WIRE2_DIR)/$*.part 2> $(WIRE2_DIR)/$*.err; \
	echo "exit_status = $$?" >> $(WIRE2_DIR)/$*.part; \
	mv $(WIRE2_DIR)/$*.part $@; echo "== $* $$(tail -n 1 $@), $$(cat $(WIRE2_DIR)/$*.cpu)"

plots: all model
	$(PYTHON) tools/plot_channel.py
	$(PYTHON) tools/plot_model.py

clean:
	rm -rf build
