PYTHON ?= build/venv/bin/python
SIGNOFF ?= signoff
CORNER ?= tt
WIRE ?= 1

BLOCK_BENCHES := tx_clkbuf tx_ser4 tx_leg tx_driver tx_strobe_drv \
                 rx_strobe rx_ckgen rx_strobe_path rx_dline rx_slicer rx_slicer_offset rx_vref_dac
SEEDED := rx_strobe rx_strobe_path rx_dline rx_slicer_offset
# rx_dline takes about 11 CPU minutes and signoff runs it at ss and ff (delay_line)
TEST_BENCHES := $(filter-out rx_dline,$(BLOCK_BENCHES))

.PHONY: all venv channel lane benches $(BLOCK_BENCHES) test pytest plots clean

all: venv channel

venv: build/venv/.done

build/venv/.done: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet -r requirements.txt
	touch $@

channel: venv
	$(PYTHON) tools/make_channel.py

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

pytest: all
	$(PYTHON) -m pytest -q tests

test: pytest
	$(MAKE) -j4 $(TEST_BENCHES)
	$(SIGNOFF) run signoff/desmo.toml

plots: all
	$(PYTHON) tools/plot_channel.py

clean:
	rm -rf build
