CELLS := bitcell precharge write_driver sense_amp wl_driver rbl_inverter sae_driver header control
NETLISTS := $(CELLS:%=build/xschem/%.spice)
SEQUENCER := build/spice/sequencer.spice
CONFIG := signoff/sram16x16.toml
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR ?= /tmp

.PHONY: all netlists sequencer stimulus check-stimulus write-read test pytest sequencer-bench signoff sense-long clean

all: write-read

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym scripts/netlist_xschem.sh
	scripts/netlist_xschem.sh $*

sequencer: $(SEQUENCER)

build/synth/sequencer.json: rtl/sequencer.sv synth/sequencer.tcl
	mkdir -p build/synth
	yosys -q -l build/synth/sequencer.log -c synth/sequencer.tcl

$(SEQUENCER): build/synth/sequencer.json scripts/sequencer_spice.py
	python3 scripts/sequencer_spice.py

# the stimulus files are committed; this rewrites them from their generator
stimulus:
	python3 scripts/stimulus.py

check-stimulus:
	rm -rf build/stimulus && mkdir -p build/stimulus
	python3 scripts/stimulus.py --out build/stimulus
	for file in build/stimulus/*; do cmp $$file bench/$$(basename $$file); done

# the main job: a write and read of the macro at typical
write-read: netlists sequencer
	signoff sim $(CONFIG) read --corner tt

test: netlists sequencer check-stimulus pytest sequencer-bench signoff

pytest:
	OPENBLAS_NUM_THREADS=1 python3 -m pytest -q tests

sequencer-bench: sequencer
	tb/run_sequencer.sh rtl
	tb/run_sequencer.sh netlist

signoff: netlists sequencer
	signoff run $(CONFIG)

# 1,000 mismatch samples of the sense bench; fails unless the upper 95 % bound of the sigma ratio is at most 0.8
sense-long: netlists sequencer
	signoff sim $(CONFIG) sense --corner ss --samples 1000
	python3 scripts/sigma_ratio.py build/signoff/sram16x16.sim.sense/spec/sense

clean:
	rm -rf build
