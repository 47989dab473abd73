# sram16x16

sram16x16 is a 16-word by 16-bit single-port SRAM hard macro for IHP SG13G2 on sg13_lv devices. Its sense amplifiers are fired by a cascade replica bitline: a first 8-row replica bitline is discharged by one replica cell, an inverter then starts a second 8-row replica bitline, and the discharge of the second fires sense-enable through the SAE driver. Against a conventional 16-row replica bitline of equal mean delay, this halves the share of the sense-enable spread that the replica cell sets. The array stays on the always-on supply VDD through power-down, while the periphery runs on VDDP behind a PMOS header that a clocked sequencer opens and closes.

```
 clk addr[3:0] din[15:0] we ce            pd          VDD (always-on)
   |      |        |      |  |             |            |
 +-v------v--------v------v--v--+   +------v-------+   +v-----------+
 | input registers, control     |<--| sequencer    |-->| header and |--> VDDP
 | (VDDP)                       |   | (VDD)        |   | VDDP pull- |
 +--+-------------+---------+---+   +--+---+---+---+   | down       |
    | wl_en       | rwl1    | wen, pre_n  |   |   |    +------------+
 +--v---------+ +-v-------------------+    |   |   +---> wl_clamp
 | decoder,   | | replica core        |    |   +---> prst, iso_n
 | wordline   | | rbl1 -> inverter -> |    +---> ready
 | drivers    | | rbl2 -> SAE driver  |
 +--+---------+ +--------+------------+
    | wl[15:0]           | sae
 +--v--------------------v------------+
 | 16 x 16 bitcell array (VDD)        |
 | precharge, write driver (VDDP)     |
 | StrongARM sense amplifier and      |--> isolation AND (VDD) --> dout[15:0]
 | output latch (VDDP)                |
 +------------------------------------+
```

## Results

Every figure below is from the schematic: leaf cells as netlisted from xschem, upper levels as hand-written SPICE with estimated wire loads, and the sequencer as synthesised kit cells, all on transistors. None is from an extracted layout yet, and none from the model, which is not built yet. The figures are from `signoff run signoff/sram16x16.toml` in the CI run of commit 8f5ac15 (2026-12-23, .ci/run on a clean clone).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| checkerboard and inverse, bits read wrong, typical | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| checkerboard and inverse, bits read wrong | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| checkerboard and inverse at 0.9 V, bits read wrong | at most 0 | 0 |  | tt vdd=0.9 | 0 | 0 | met on the schematic (stretch) |
| clock edge to valid data | at most 4 | 2.6823 | ns | ss temp=-40 | 2.654 | 2.6823 | met on the schematic |
| bitline differential at sense-enable, mean minus three sigma | at least 60 | 961.62 | mV | ss, 3sigma of 200 samples | 961.62 | 1136.6 | met on the schematic |
| sigma of sense-enable delay, cascade replica path | no limit | 0.018668 | ns | ss, sigma of 200 samples | 0.018668 | 0.018668 | measured on the schematic (stretch) |
| sigma of sense-enable delay, conventional reference | no limit | 0.032575 | ns | ss, sigma of 200 samples | 0.032575 | 0.032575 | measured on the schematic (stretch) |
| mean sense-enable delay, cascade over conventional | at least 0.95, at most 1.05 | 1.0014 |  | ss, mean of 200 samples | 1.0014 | 1.0014 | met on the schematic |
| power-down release to ready | at most 20 | 15.44 | ns | ss temp=-40 | 15.434 | 15.44 | met on the schematic |
| bits read wrong after wake-up | at most 0 | 0 |  | ss temp=-40 | 0 | 0 | met on the schematic |
| supply current, back-to-back reads of alternating data at 100 MHz | at most 0.5 | 0.21704 | mA | tt | 0.21704 | 0.21704 | met on the schematic |
| power-down supply current | at most 2 | 0.020136 | uA | tt | 0.020136 | 0.020136 | met on the schematic |
| model access time against the transistors | at most 10 |  | % |  |  |  | not measured |
| sequencer testbench failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| unknown sequencer outputs after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| sequencer worst setup slack, slow and fast corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| sequencer worst hold slack, slow and fast corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| sequencer routing violations | at most 0 |  |  |  |  |  | not measured |
| mean sense-enable delay, cascade over conventional, within 1 % | at least 0.99, at most 1.01 | 1.0014 |  | ss, mean of 200 samples | 1.0014 | 1.0014 | met on the schematic |

The pattern runs read all 512 bits right at tt, ss, ff, sf and fs and at 0.9 V at tt. The wake runs give 15.4 ns from the pd release to ready in each of the three cases (long power-down, one-edge pulse, write issued at the pd edge), and 22.2 ns to the first valid dout (first_data_ns) at ss and -40 C.

The sigma ratio is the headline figure: the spread of sense-enable delay of the cascade replica path over that of the conventional 16-row reference, with their means matched within 1 % by the reference's wire load. The 200-sample ratio is 0.5731, against the specification's 0.8 and the stretch bound of 0.75. From the same 200 samples, a paired bootstrap with a fixed seed (`scripts/sigma_ratio.py`) gives an upper 95 % bound of 0.6644. The 1,000-sample run that a release needs (`make sense-long`) has not been made.

Rows that are not built yet or not met are listed in signoff/pending, which CI prints. `signoff run` ends SIGNOFF OPEN: the model, the sequencer's OpenROAD flow, the drawn replica core and the planted faults are still to come.

## Setting up and running

On a machine with the tools below, two commands build and check everything from source:

```
make        # builds the netlists and runs a write and read of the macro at typical
make test   # every test, then signoff run on each configuration in signoff/
```

`.ci/run` installs the Python packages, then runs `make test` from a clean build and prints signoff/pending.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off command: it runs every bench at the corners of signoff/sram16x16.limits.toml and holds each figure to its limit |
| ngspice 45 with the kit's OSDI models | every circuit simulation |
| xschem | netlists the leaf cells |
| Yosys (with read_slang) | synthesises the sequencer onto the kit's standard cells |
| Icarus Verilog | the sequencer testbench, on the RTL and on the synthesised netlist |
| Python 3.11 with numpy and pytest | measurement scripts, stimulus generator, tests |
| IHP SG13G2 kit under PDK_ROOT | devices, standard cells and models |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending with its reason, and the macro is not signed off while any row stands there.

## Ports

| Port | Direction | Supply | Function |
|---|---|---|---|
| clk | in | VDD, VDDP | 100 MHz clock, every input is sampled at its rising edge |
| addr[3:0] | in | VDDP | word address |
| din[15:0] | in | VDDP | write data |
| we | in | VDDP | 1 writes, 0 reads |
| ce | in | VDDP | 1 starts an access, ignored at an edge that samples pd high and while ready is 0 |
| pd | in | VDD | power-down, synchronous to clk, must be 1 while VDD ramps and for two edges after |
| dout[15:0] | out | VDD | read data, held until the next read, 0 from the edge that enters OFF until the first read after wake-up |
| ready | out | VDD | 1 when a read issued at the next rising edge returns valid data, 0 while pd is 1 |
| VDD, VSS | supply | | 1.08 V to 1.32 V, -40 C to 125 C |

ready does not mean that dout is valid. After a wake-up the first read can be issued at the rising edge that follows the rise of ready, and the wake bench records the time from the release of pd to that first valid dout (first_data_ns).

## Design

Leaf cells are xschem schematics in xschem/, with the reason for each size beside the device, and are netlisted into build/xschem/ by the Makefile. Upper levels are hand-written SPICE in spice/. Wire loads are the kit's cparasitic element on every bitline, wordline, replica bitline, sae, precharge, enable and clock net.

| Block | Source | Contents |
|---|---|---|
| bitcell | xschem/bitcell.sch | 6T cell, pull-down 0.30 um, pass gate 0.20 um, pull-up 0.15 um, with the storage node q as a port |
| precharge | xschem/precharge.sch | two pull-ups and an equaliser on VDDP |
| write_driver | xschem/write_driver.sch | 1 um NMOS stacks on bl and blb, enabled by wen |
| sense_amp | xschem/sense_amp.sch | StrongARM latch with a 1.0 x 0.5 um input pair, NAND output latch cleared by iso_n, done output |
| wl_driver | xschem/wl_driver.sch | NAND2 and wordline inverter, NMOS clamp gated by wl_clamp from VDD |
| rbl_inverter | xschem/rbl_inverter.sch | inverter between the two replica halves |
| sae_driver | xschem/sae_driver.sch | five-stage inverter chain from the second replica bitline to sae |
| header | xschem/header.sch | 40 um PMOS header, its gate driver on VDD, VDDP pull-down |
| control | xschem/control.sch | pulse generation from kit cells: wl_en, rwl_en, pre_n, rpre_n, wen |
| column, sense_row, array | spice/ | 16 cells a column, precharge and write driver; 16 sense amplifiers on sae |
| replica_core | spice/replica_core.spice | two 8-row replica bitlines, one replica cell and seven dummies each, inverter and SAE driver |
| replica_conventional | spice/replica_conventional.spice | the 16-row reference of the sense bench, with the fixed loads of both halves and a wire load (match_load) that matches its mean delay |
| decoder | spice/decoder.spice | 2-to-4 predecoders from kit gates and 16 wordline drivers |
| sequencer | rtl/sequencer.sv | power-down state machine, synthesised to kit cells (build/spice/sequencer.spice is generated from the Yosys netlist by scripts/sequencer_spice.py) |
| sram16x16 | spice/sram16x16.spice | top level with kit flip-flops as input registers (ce gated by pd in the same bank), output isolation and the blocks above |

A read starts at the rising edge. After a delay gate that covers the input flip-flops, the control raises wl_en and rwl_en together, and the replica wordline rwl1 is driven through the same gates as a wordline. sae stays high until the replica bitlines are precharged at the falling edge, the wordline falls as soon as sae rises, and the bitlines are precharged again once the far sense amplifier reports done. A write raises wen with the wordline, and both fall at the falling edge.

The sequencer samples pd at the rising edge. ON goes to DRAIN on a sampled pd, DRAIN goes to OFF on a second one or back to WAKE, OFF opens the header and clears iso_n, and WAKE closes the header and becomes ON at the next falling edge, when the clamps and prst are released. ready is ON and not pd. In OFF with pd high the sequencer clock is held by an OR gate, so a running clock costs one gate input.

## Benches

Benches are plain ngspice decks in bench/. The full-macro benches include bench/macro.spice, which ramps VDD through 1 ohm with pd high, drives every input through a kit buffer from its own supply, and loads dout and ready with a kit buffer input and 15 fF. Their input waveforms and expected reads are written by scripts/stimulus.py (generated files, committed, checked by `make check-stimulus`).

| Bench | Figures | What it does |
|---|---|---|
| pattern | errors | checkerboard and inverse written to and read from every word, 512 bit reads |
| read | access_ns | word 15 and word 0 read with every bit changing both ways, access to the last dout crossing |
| sense | dv_mv, sae_cascade_ns, sae_conventional_ns, sae_delay_ratio | replica core and reference side by side, each timed from its own rwl1, with the full row of sense amplifiers on each sae |
| wake | wake_ns, first_data_ns, errors | a long power-down, a one-edge pd pulse, and a write issued at the pd edge, then every word read back |
| power | idd_read_ma, idd_pd_ua | whole cycles of back-to-back reads of alternating data, then power-down with the clock running |
| sequencer | failures, reset_unknowns | the Icarus testbench of the sequencer on RTL and on the synthesised netlist |

meas/ holds the measurement scripts that the benches call after each run, with their tests in tests/.

## CPU time

These are the CPU times of the ngspice runs of the CI run of commit 8f5ac15 (2026-12-23, .ci/run on a clean clone), as ngspice counts them at the end of each log (collected by `scripts/cpu_times.py`). The whole `.ci/run` took 41 minutes of wall time on 8 cores.

| Bench | Run | CPU s |
|---|---|---|
| pattern | ff | 1633 |
| pattern | fs | 1495 |
| pattern | sf | 1612 |
| pattern | ss | 1674 |
| pattern | tt | 1594 |
| pattern | tt_vdd_0.9 | 1421 |
| power | tt | 389 |
| read | ss_temp_-40 | 334 |
| read | ss_temp_125 | 296 |
| wake | ss_temp_-40 | 1187 |
| wake | ss_temp_125 | 1061 |
| sense | 200 samples at ss | 1231 (mean 6.2 a sample) |

One full-macro cycle of 10 ns costs about 23 s of CPU at tt (the pattern run at tt, 69 cycles, 27 minutes). The pattern run is therefore above the aim of 20 CPU minutes a corner, and has minutes = 40. The macro has 3,549 transistors on PSP models, and each clock edge moves the flip-flops, decoder, replica path, sense amplifiers and bitlines, so most of the cost is model evaluation at the edges, where the step falls to tens of picoseconds. The benches run with a tolerance of 5e-4 and the KLU solver. A tolerance of 1e-3 was faster but failed to converge at some corners, and in standalone read runs at tt it gave an access time 3.5 % longer than 1e-4 (1.675 ns against 1.618 ns).

## Documents

doc/design_review.rst holds the review of the plan with the run that covers each finding, and doc/failures.rst the design failures met so far.
