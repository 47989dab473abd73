CELLS := bitcell precharge write_driver sense_amp wl_driver rbl_inverter sae_driver header control
NETLISTS := $(CELLS:%=build/xschem/%.spice)
SEQUENCER := build/spice/sequencer.spice
CONFIG := signoff/sram16x16.toml
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR ?= /tmp

.PHONY: all netlists sequencer flow stimulus check-stimulus write-read test pytest sequencer-bench signoff sense-long crossings power-up layout clean op-guesses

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

# the sequencer through the kit's OpenROAD flow, in build/flow
flow: sequencer
	flow/run.sh

# the stimulus files are committed; this rewrites them from their generator
stimulus:
	python3 scripts/stimulus.py

check-stimulus:
	rm -rf build/stimulus && mkdir -p build/stimulus
	python3 scripts/stimulus.py --out build/stimulus
	for file in build/stimulus/*; do cmp $$file bench/$$(basename $$file); done

# the main job: a write and read of the macro at tt, 1.2 V and 27 C
WRITE_READ := build/write_read

write-read: netlists sequencer layout
	signoff sim $(CONFIG) read --corner tt --at temp=27 --out $(WRITE_READ)
	python3 scripts/write_read.py $(WRITE_READ)

test: netlists sequencer check-stimulus pytest sequencer-bench signoff

pytest: sequencer
	OPENBLAS_NUM_THREADS=1 python3 -m pytest -q tests

sequencer-bench: sequencer
	tb/run_sequencer.sh rtl
	tb/run_sequencer.sh netlist

.PHONY: model-check
model-check:
	model/run_model.sh tests/cases/model/params_tt.txt --reads 1000

# after the sequencer testbench, whose folders signoff's sequencer bench writes too
signoff: netlists sequencer layout | sequencer-bench
	signoff run $(CONFIG)
	signoff run signoff/replica_core.toml

# 1,000 mismatch samples of the sense bench; fails unless the upper 95 % bound of the sigma ratio is at most 0.8
sense-long: netlists sequencer
	signoff sim $(CONFIG) sense --corner ss --samples 1000 --out build/sense_long
	python3 scripts/sigma_ratio.py build/sense_long/spec/sense

# datasheet plots from a finished run, with the read and wake waveforms taken
# from the run folders in WAVES where RUN lacks them
.PHONY: plots
RUN ?= build/signoff/sram16x16
plots:
	python3 scripts/plots.py --run $(RUN) $(WAVES:%=--waves %) --out doc

# outside CI, and never part of test
CROSSINGS := crossings/crossings.toml
SPLIT := build/spice/sram16x16_split.spice

$(SPLIT): spice/sram16x16.spice scripts/split_supply.py
	python3 scripts/split_supply.py

crossings: netlists sequencer layout $(SPLIT)
	signoff sim $(CROSSINGS) cell_current -j 2
	signoff sim $(CROSSINGS) sense -j 2
	signoff sim $(CROSSINGS) control -j 2
	signoff sim $(CROSSINGS) power_split -j 2
	signoff sim $(CROSSINGS) power -j 2
	signoff sim $(CROSSINGS) read -j 2
	python3 scripts/crossings.py table > build/signoff/crossings.md
	cat build/signoff/crossings.md

# outside CI: VDD ramped from 0 V with pd high, then a wake-up, a write and a read
power-up: netlists sequencer layout
	signoff sim $(CROSSINGS) power_up
	python3 scripts/crossings.py power-up

# drawn replica core, GDS from the Magic script
LAYOUT := build/layout/replica_core.gds
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(LAYOUT)

$(LAYOUT): layout/replica_core.tcl layout/bitcell.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/replica_core.tcl < /dev/null
	test -s $@

# outside CI: the operating-point guesses that the sense bench includes,
# rewritten from its nominal operating point at ss and -40 C
op-guesses: netlists sequencer layout
	rm -rf build/op_guess
	signoff sim $(CONFIG) sense --corner ss --samples 0 --out build/op_guess
	python3 scripts/op_guess.py build/op_guess/spec/sense/ss bench/sense_op.spice

# outside CI: bitline and wordline capacitance of the drawn bitcell against the schematic array
.PHONY: array-loads
array-loads: netlists
	python3 scripts/array_loads.py

clean:
	rm -rf build
