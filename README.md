# sram16x16

sram16x16 is a 16-word by 16-bit single-port SRAM hard macro for IHP SG13G2 on sg13_lv devices. Its sense amplifiers are fired by a cascade replica bitline: a first 8-row replica bitline is discharged by six replica cells, an inverter then starts a second 8-row replica bitline discharged by six more, and the discharge of the second fires sense-enable through the SAE driver. Against a conventional 16-row replica bitline of equal mean delay, discharged by six cells too, this cuts the share of the sense-enable spread that the replica cells set. Sense-enable fires at about half the supply of bitline differential. The array stays on the always-on supply VDD through power-down, while the periphery runs on VDDP behind a PMOS header that a clocked sequencer opens and closes.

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

The replica core (both replica bitlines, the inverter and the SAE driver) is drawn and simulated from its extracted layout in every bench that contains it: sense, pattern, read, wake, power, control, model and the core's own bench. Every other block is simulated from its schematic: leaf cells as netlisted from xschem, upper levels as hand-written SPICE with estimated wire loads, and the sequencer as synthesised kit cells, all on transistors. The read-failure rate comes from the real-number model, whose parameters the model bench measures on transistors at the same corner. signoff labels the rows of sram16x16.toml "on the schematic" because most of their cells are schematics, so the Source column says what each bench simulates. The figures are from `signoff run` on signoff/sram16x16.toml and signoff/replica_core.toml in the CI run of commit 33303c4 (2026-12-26, .ci/run on a clean clone with an empty HOME on this machine, exit 0), which ended SIGNOFF PASS on both configurations with all six planted faults caught; the benches and circuits of this commit are those of that run. doc/datasheet.rst gives the figures with their conditions, plots and the runs outside CI.

| Row | Limit | Worst | Unit | Where | Status | Source |
|---|---|---|---|---|---|---|
| checkerboard and inverse, bits read wrong, typical | at most 0 | 0 |  | tt | met on the schematic | transistors, drawn core extracted, rest schematic |
| checkerboard and inverse, bits read wrong | at most 0 | 0 |  | tt | met on the schematic | transistors, drawn core extracted, rest schematic |
| checkerboard and inverse at 0.9 V, bits read wrong | at most 0 | 0 |  | tt vdd=0.9 | met on the schematic (stretch) | transistors, drawn core extracted, rest schematic |
| clock edge to valid data | at most 4 | 2.7999 | ns | ss temp=-40 | met on the schematic | transistors, drawn core extracted, rest schematic |
| bitline differential at sense-enable, mean minus three sigma | at least 60 | 416.46 | mV | ss, 3sigma of 200 samples | met on the schematic | transistors, drawn core extracted, rest schematic |
| sigma of sense-enable delay, cascade replica path | no limit | 0.0054405 | ns | ss, sigma of 200 samples | measured on the schematic (stretch) | transistors, drawn core extracted, rest schematic |
| sigma of sense-enable delay, conventional reference | no limit | 0.0086748 | ns | ss, sigma of 200 samples | measured on the schematic (stretch) | transistors, drawn core extracted, rest schematic |
| mean sense-enable delay, cascade over conventional | at least 0.95, at most 1.05 | 0.99868 |  | ss, mean of 200 samples | met on the schematic | transistors, drawn core extracted, rest schematic |
| power-down release to ready | at most 20 | 15.431 | ns | ss temp=-40 | met on the schematic | transistors, drawn core extracted, rest schematic |
| bits read wrong after wake-up | at most 0 | 0 |  | ss temp=-40 | met on the schematic | transistors, drawn core extracted, rest schematic |
| supply current, back-to-back reads of alternating data at 100 MHz | at most 0.5 | 0.40289 | mA | tt | met on the schematic | transistors, drawn core extracted, rest schematic |
| power-down supply current | at most 2 | 0.030329 | uA | tt | met on the schematic | transistors, drawn core extracted, rest schematic |
| model access time against the transistors | at most 10 | 6.4992 | % | ss | met on the schematic | model against one transistor read (drawn core extracted, rest schematic) |
| sequencer testbench failures | at most 0 | 0 |  | tt | met | RTL, synthesised netlist and model in Icarus |
| unknown sequencer outputs after reset | at most 0 | 0 |  | tt | met | RTL, synthesised netlist and model in Icarus |
| sequencer worst setup slack, slow and fast corners, 5 % derate | at least 0 | 1.9958 | ns | tt | met | OpenROAD layout of the sequencer, kit Liberty |
| sequencer worst hold slack, slow and fast corners, 5 % derate | at least 0 | 0.1093 | ns | tt | met | OpenROAD layout of the sequencer, kit Liberty |
| sequencer routing violations | at most 0 | 0 |  | tt | met | OpenROAD layout of the sequencer, kit Liberty |
| mean sense-enable delay, cascade over conventional, within 1 % | at least 0.99, at most 1.01 | 0.99868 |  | ss, mean of 200 samples | met on the schematic | transistors, drawn core extracted, rest schematic |
| bitline differential at sense-enable, nominal, at every corner | at least 100 | 517.57 | mV | sf | met on the schematic | transistors, drawn core extracted, rest schematic |
| bitline differential at sense-enable, nominal, at 0.9 V | at least 100 | 475.65 | mV | tt vdd=0.9 | met on the schematic | transistors, drawn core extracted, rest schematic |
| bitline differential at sense-enable over the supply, nominal, at every corner | at most 0.65 | 0.56731 |  | fs | met on the schematic | transistors, drawn core extracted, rest schematic |
| bitline differential at sense-enable over the supply, nominal, at 0.9 V | at most 0.65 | 0.5285 |  | tt vdd=0.9 | met on the schematic | transistors, drawn core extracted, rest schematic |
| sense-enable delay, cascade over conventional, nominal, at every corner | at least 0.95, at most 1.05 | 0.9646 |  | sf | met on the schematic (stretch) | transistors, drawn core extracted, rest schematic |
| wen swing outside writes, over read-to-read, write-to-idle and write-to-pd, fraction of the supply | at most 0.1 | 0.0051688 |  | ff | met on the schematic | transistors, drawn core extracted, rest schematic |
| rwl_en swing outside reads, over read-to-write, write-to-idle and write-to-pd, fraction of the supply | at most 0.1 | 1.4153e-05 |  | fs | met on the schematic | transistors, drawn core extracted, rest schematic |
| wl_en swing in idle and pd cycles after a write, fraction of the supply | at most 0.1 | 5.2045e-06 |  | fs | met on the schematic | transistors, drawn core extracted, rest schematic |
| sae pulse width, shortest read | at least 1 | 5.0794 | ns | ff | met on the schematic | transistors, drawn core extracted, rest schematic |
| wordline below 0.1 of the supply to the precharge turning on, pre_n below 0.9 of it, shortest of two reads | at least 0 | 0.12109 | ns | ff | met on the schematic | transistors, drawn core extracted, rest schematic |
| model read-failure rate, log10 of its 95 % upper bound per read | at most -5 | -5.5229 |  | ss | met on the schematic | model, parameters from block runs (drawn core extracted, rest schematic) |
| sense amplifier input offset sigma, 95 % upper bound over 128 fixed-seed mismatch samples | at most 10 | 9.3328 | mV | ff | met on the schematic | transistors, sense amplifier schematic (model bench) |
| sense amplifier input offset mean, 128 fixed-seed mismatch samples | at least -10, at most 10 | 0.14648 | mV | ss | met on the schematic | transistors, sense amplifier schematic (model bench) |
| sense amplifier, sae to done at 50 %, in the read | at most 0.5 | 0.47268 | ns | ss temp=-40 | met on the schematic | transistors, drawn core extracted, rest schematic |
| sense amplifier, largest excursion of q toward the wrong level at 60 mV, fraction of the supply | at most 0.1 | 0.00052728 |  | sf | met on the schematic | transistors, sense amplifiers and column schematics |
| sense amplifier kickback, largest excursion of the high bitline while sae is high | at most 540 | 488.07 | mV | ff | met on the schematic | transistors, sense amplifiers and column schematics |
| supply current of the 16 sense amplifiers, one read every 10 ns | at most 200 | 188.04 | uA | tt | met on the schematic | transistors, sense amplifiers and column schematics |
| VDD above VDDP in a read, largest over the four reads, fraction of the supply | at most 0.05 | 0.044846 |  | ff | met on the schematic | transistors, drawn core extracted, rest schematic |
| VDD above VDDP in a read at ss, largest over the four reads, fraction of the supply | at most 0.05 | 0.038418 |  | ss temp=125 | met on the schematic | transistors, drawn core extracted, rest schematic |
| read static noise margin, butterfly, bitlines at VDD, smallest of 16 samples | at least 108 | 126.72 | mV | fs sample 9 | met on the schematic | transistors, bitcell schematic |
| read static noise margin at 0.9 V, smallest of 16 samples | at least 90 | 150.76 | mV | tt vdd=0.9 sample 9 | met on the schematic | transistors, bitcell schematic |
| hold static noise margin, wordline low, smallest of 16 samples | at least 216 | 383.58 | mV | fs sample 5 | met on the schematic | transistors, bitcell schematic |
| hold static noise margin at 0.9 V, smallest of 16 samples | at least 180 | 368.29 | mV | tt vdd=0.9 sample 5 | met on the schematic | transistors, bitcell schematic |
| write margin, bl level at which a stored 1 flips, smallest of 16 samples | at least 108 | 180.61 | mV | sf sample 4 | met on the schematic | transistors, bitcell schematic |
| write margin at 0.9 V, smallest of 16 samples | at least 90 | 175.6 | mV | tt vdd=0.9 sample 4 | met on the schematic | transistors, bitcell schematic |

signoff/replica_core.toml (kind analog), the drawn core alone:

| Row | Limit | Worst | Unit | Where | Status | Source |
|---|---|---|---|---|---|---|
| rwl1 at 50 % to sae at 50 %, sae loaded by 16 sense amplifiers | at least 0.125, at most 1.5 | 0.16183 | ns | ff | met | transistors, drawn core extracted |
| N+ areas outside NWell farther than 20 um from a substrate tie (LU.b) | at most 0 | 0 |  | tt | met | drawn core GDS |
| spaces beside wide metal lines under the kit's wide-metal rules | at most 0 | 0 |  | tt | met | drawn core GDS |

The pattern runs read all 512 bits right at every corner and at 0.9 V at tt. The wake runs give 15.40 to 15.43 ns from the pd release to ready in each of the three cases (long power-down, one-edge pulse after a write, write issued at the pd edge) at both temperature ends, and 22.25 ns to the first valid dout (first_data_ns) at ss and -40 C. The read current at tt is 0.403 mA and the power-down current 0.030 uA.

The sigma ratio is the headline figure: the spread of sense-enable delay of the cascade replica path over that of the conventional 16-row reference of equal mean delay, with six replica cells a half in the cascade and six in the reference, and their means matched within 1 % by the reference's wire load. The run gives sigma 5.441 ps for the cascade and 8.675 ps for the reference, a ratio of 0.627 from 200 samples at ss, a mean delay ratio of 0.9987 and a bitline differential at sense-enable of 416.5 mV at mean minus three sigma, against the specification's 0.8, the stretch bound of 0.75 and 60 mV. The section "Sense-enable timing" gives the design points behind the choice, and `make sense-long` on the design before the decided sense amplifier (a ratio of 0.630 over 1,000 samples, upper 95 % bound 0.661); the long run was not repeated on this design.

The model agrees with the transistor read within 3.4 % (ff) to 6.5 % (ss) and is faster at every corner. t_rwl comes from the read that the model is compared with, so the agreement covers the path from rwl1 to dout. Its 10^6 reads at ss gave no failure, so the read-failure rate is below 3 x 10^-6 a read (95 % upper bound); the nominal differential at sae in the model, 475 mV at ss against 559 mV on transistors, lies 14.9 sigma of the offset and cell-current spread above the mean offset. The sense amplifier's offset sigma is 7.58 to 8.36 mV over the five corners from 128 samples each, with upper 95 % bounds of 8.46 to 9.33 mV, measured with its inputs floating on array columns.

### The read cycle

sae ends the read. The read bench in the CI run of commit 33303c4 (transistors, drawn core extracted, rest schematic) gives, at every corner, the time from sae to the wordline below a tenth of the supply, the gap from there to pre_n falling through 90 % (the precharge turning on), the low bitline's lowest level, sae to done in the read, and the largest drop of VDDP below VDD while the 16 amplifiers decide; each is the worst of the bench's four reads.

| Corner | Access, reading a 1 / a 0 (ns) | dv at sae (mV) | sae to wordline off (ns) | Wordline off to precharge (ns) | Low bitline, lowest (mV) | sae to done (ns) | VDDP drop (mV, share of supply) |
|---|---|---|---|---|---|---|---|
| tt | 1.661 / 1.693 | 607 | 0.240 | 0.184 | 77 | 0.279 | 51.6, 4.3 % |
| ss, -40 C | 2.754 / 2.800 | 530 | 0.382 | 0.324 | 93 | 0.473 | 36.8, 3.4 % |
| ss, 125 C | 2.675 / 2.732 | 506 | 0.384 | 0.296 | 123 | 0.451 | 41.5, 3.8 % |
| ff | 1.083 / 1.102 | 673 | 0.157 | 0.121 | 67 | 0.182 | 59.2, 4.5 % |
| sf | 2.159 / 2.201 | 486 | 0.306 | 0.256 | 129 | 0.372 | 36.4, 3.4 % |
| fs | 2.126 / 2.165 | 577 | 0.302 | 0.235 | 54 | 0.358 | 47.2, 4.4 % |

The control bench holds the gap with its own two reads at every corner (row wl_pre_gap, 0.121 ns at ff to 0.308 ns), and with the planted fault wordline_stop_unconnected, whose wordlines end only with wl_en, the gap turns negative at every corner (-0.055 to -0.130 ns in the faults of the same run). In the sense_amp bench of the same run (transistors, sense amplifiers and column schematics) q moves at most 0.62 mV toward the wrong level (0.0005 of the supply) in the reads at the 60 mV floor, where it moved by 0.67 V before.

What moved against commit 397ef7e, whose figures are those of its CI run (2026-12-26) or, for reading a 1 and a 0 and the read bench's differential, of the read bench at ss on that commit (`signoff sim`, this machine, one run each), and those of this design from the CI run of commit 33303c4. Every figure is from transistors with the drawn core extracted and the rest schematic, except the model's error, which compares the model with one such transistor read:

| Figure | 397ef7e | This design |
|---|---|---|
| Access at ss and -40 C, reading a 1 / a 0 | 2.789 / 2.917 ns | 2.754 / 2.800 ns |
| Access at ss and 125 C, reading a 1 / a 0 | 2.742 / 2.893 ns | 2.675 / 2.732 ns |
| Differential at sae, read bench at ss and -40 C, column 15 | 596.5 mV | 529.9 mV |
| Differential at sae, sense bench, nominal at ss / mean minus three sigma of 200 samples | 604.7 / 466.3 mV | 558.8 / 416.5 mV |
| Sigma ratio, cascade over reference, 200 samples at ss | 0.639 (4.756 / 7.448 ps) | 0.627 (5.441 / 8.675 ps) |
| Mean delay ratio, 200 samples at ss | 1.0015 | 0.9987 |
| Read current at tt | 0.3595 mA | 0.4029 mA |
| Current of the row of 16 sense amplifiers (sense_amp bench, tt), share of the read current | 174.7 uA, 48.6 % | 188.0 uA, 46.7 % |
| Wake at ss and -40 C, pd release to ready / to the first valid dout | 15.433 / 22.19 ns | 15.431 / 22.25 ns |
| Model access error, worst corner | 8.7 % (ss) | 6.5 % (ss) |

The read current rose by 43.4 uA. The decided amplifier accounts for about 29 uA of it: the macro with the amplifier of 397ef7e in its place draws 0.374 mA (power bench at tt on this design with that amplifier swapped in, drawn core extracted, rest schematic, one run, this machine), and its detectors, set-reset latch and done gate switch in every read. The shorter bitline swing saves little: the low bitline still falls to 77 mV at tt, against 0 V before, because the wordline stays on for 0.24 ns after sae and the amplifier's kickback pulls the low side down, so each of the 16 columns returns about 17 fF x 77 mV less a read, about 2 uA at 100 MHz. That is an estimate from the read bench's lowest bitline level and the extracted bitline capacitance, not a separate run. The remaining 14.5 uA (0.374 against 0.3595 mA) come with the other changes of this design, the stop inverter and its line, the wider wordline drivers, the header and the control, and were not split further.

signoff/pending lists what is not met, and CI prints it. The list holds the power-down current at ff and 125 C, which the wider header raised, and the power-up from a supply ramp at the slow corners when cold.

## Setting up and running

On a machine with the tools below, two commands build and check everything from source:

```
make        # builds the netlists, the sequencer and the drawn core, then writes and reads the macro at tt, 1.2 V and 27 C
make test   # every test, then signoff run on each configuration in signoff/
```

`make` runs the read bench once at tt, 1.2 V and 27 C into build/write_read. The bench writes 0xFFFF to word 15 and 0x0000 to word 0, reads both, then writes the inverse words and reads them again, so every bit of both words changes both ways. scripts/write_read.py then prints each read with the word expected and the word sampled on dout ahead of the next edge, the access time from the clock edge to the last dout crossing, and whether every read came back right. It exits non-zero when a read is wrong or the run left no waveform.

`.ci/run` installs the Python packages, checks that every tool is present, builds the netlists, the sequencer and the drawn core from a clean build, then runs `make` beside `make -j 4 test`, since the sign-off takes every core while the main command's one read would leave seven idle. It prints the main command's output, signoff/pending, its wall time, the CPU time of every process that it waited for and the analysis seconds of the pattern run at ss, and fails when either command fails or a sign-off fails.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off command: it runs every bench at the corners of the limits file, checks the drawn core's DRC and LVS, and holds each figure to its limit |
| ngspice 45 with the kit's OSDI models | every circuit simulation |
| xschem | netlists the leaf cells |
| Magic 8.3 | draws the replica core from layout/replica_core.tcl |
| KLayout 0.30 with its Python module | the kit's DRC deck (through signoff), the project's own layout rule script and the layout plot |
| Netgen | LVS (through signoff) |
| Yosys (with read_slang) | synthesises the sequencer onto the kit's standard cells |
| Icarus Verilog | the sequencer testbench on the RTL, on the synthesised netlist and around the real-number model |
| Python 3.11 with numpy, pytest and matplotlib | measurement scripts, stimulus generator, tests, datasheet plots |
| OpenROAD and the OpenROAD flow scripts (ORFS) with the kit's ihp-sg13g2 platform | places and routes the sequencer (flow/run.sh) |
| IHP SG13G2 kit under PDK_ROOT | devices, standard cells, models and rule decks |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending with its reason, and the macro is not signed off while any row stands there.

## Ports

| Port | Direction | Supply | Function |
|---|---|---|---|
| clk | in | VDD, VDDP | clock, 100 MHz; every input is registered at its rising edge. Every full-macro bench changes the inputs 0.5 ns after the previous rising edge, through a kit buffer. Setup and hold times at the pins are not characterised, so an input must not change sooner than that after the edge |
| addr[3:0] | in | VDDP | word address |
| din[15:0] | in | VDDP | write data |
| we | in | VDDP | 1 writes, 0 reads |
| ce | in | VDDP | 1 starts an access, ignored at an edge that samples pd high and while ready is 0 |
| pd | in | VDD | power-down, synchronous to clk, must be 1 while VDD ramps and for two edges after |
| dout[15:0] | out | VDD | read data, held until the next read, and 0 from the edge that enters OFF or WAKE until the first read after the wake-up, so a one-edge pd pulse clears it too |
| ready | out | VDD | 1 when a read issued at the next rising edge returns valid data, 0 while pd is 1 |
| VDD, VSS | supply | | 1.08 V to 1.32 V, -40 C to 125 C |

ready does not mean that dout is valid. After a wake-up the first read can be issued at the rising edge that follows the rise of ready, and the wake bench records the time from the release of pd to that first valid dout (first_data_ns).

## Design

Leaf cells are xschem schematics in xschem/, with the reason for each size beside the device, and are netlisted into build/xschem/ by the Makefile. Upper levels are hand-written SPICE in spice/. Wire loads are the kit's cparasitic element on every bitline, wordline, sae, precharge, enable and clock net outside the drawn core, whose wiring comes from its extraction.

| Block | Source | Contents |
|---|---|---|
| bitcell | xschem/bitcell.sch | 6T cell, pull-down 0.30 um, pass gate 0.20 um, pull-up 0.15 um, with both storage nodes q and qb as ports |
| precharge | xschem/precharge.sch | two pull-ups and an equaliser on VDDP |
| write_driver | xschem/write_driver.sch | 1 um NMOS stacks on bl and blb, enabled by wen |
| sense_amp | xschem/sense_amp.sch | StrongARM latch of short channels (input pair 4 x 0.2 um, cross-coupled NMOS 6 x 0.2 um, PMOS 4 x 0.2 um, tail 3 um), low-trip detectors on both outputs, an NMOS set-reset output latch that a decided pair alone moves, cleared by iso_n while sae is low, and done from the two detectors disagreeing |
| wl_driver | xschem/wl_driver.sch | NAND3 of the two predecode lines and the stop line (en, next to wlb), wordline inverter with a 1.6 um NMOS, NMOS clamp gated by wl_clamp from VDD |
| rbl_inverter | xschem/rbl_inverter.sch | INV1 between the two replica halves, 1.2 um over 0.3 um so that it trips high on the falling bitline |
| sae_driver | xschem/sae_driver.sch | three-stage inverter chain from the second replica bitline to sae, its first stage INV1's copy, skewed for the rising sae |
| header | xschem/header.sch | 160 um PMOS header in 32 fingers, its gate driver on VDD, VDDP pull-down |
| control | xschem/control.sch | the clear pulse of the access registers and the pulses wl_en, rwl_en, pre_n, rpre_n and wen, from kit cells; pre_n turns the precharge on once done is high and rwl1 low |
| column, sense_row, array | spice/ | 16 cells a column, precharge and write driver; 16 sense amplifiers on sae |
| replica_core | spice/replica_core.spice, layout/replica_core.tcl | two 8-row replica bitlines, six replica cells and two dummies each, every cell the array bitcell holding a hardwired 0 (qb at VDD) so that its own pull-down carries the replica current, a precharge device on each, the inverter and the SAE driver; drawn and simulated extracted |
| replica_wordline | spice/replica_wordline.spice | the gate and driver of rwl1 with the loads of a decoded wordline path (dummy predecode gates and wordline drivers, and an array wordline's load on rwl1), so that rwl1 rises with the wordline of the read, and its driver's stop input on sae_n, so that it falls with it too |
| replica_conventional | spice/replica_conventional.spice | the 16-row reference of the sense bench, six replica cells and ten dummies, with the fixed loads of both halves and a wire load (match_load) that matches its mean delay; its wires are plain capacitors, because the extracted core's do not follow the cap corner either |
| decoder | spice/decoder.spice | 2-to-4 predecoders from kit gates, 16 wordline drivers and the stop inverter (inv_4) that takes sae to every driver's stop input |
| access_control | spice/sram16x16.spice | periphery clock buffer (fed by the clock gate on VDD), ce gated by pd, the access decoded ahead of three kit flip-flops (act, rd, wr), and the control |
| sequencer | rtl/sequencer.sv | power-down state machine, synthesised to kit cells (build/spice/sequencer.spice is generated from the Yosys netlist by scripts/sequencer_spice.py) |
| sram16x16 | spice/sram16x16.spice | top level with kit flip-flops as address and data registers, output isolation and the blocks above |
| model | model/sram16x16.sv | real-number model of the read path, with the sequencer's RTL inside, run by Icarus (model/run_model.sh) |

A read starts at the rising edge, when the registered rd and act rise. The control raises wl_en and rwl_en straight from them, and the replica wordline rwl1 is driven through gates with the same loads as a wordline's, so that both rise together. A pulse after every falling edge clears the three access registers, as prst does in power-down, so at a rising edge they can only rise and no delayed clock races the access of the previous cycle. sae ends the wordline and rwl1 through the decoder's stop inverter, which drives an input of every wordline driver, so the wordline is below a tenth of the supply 0.38 ns after sae at ss and -40 C. Each sense amplifier sets its output latch and raises done only once one of its outputs has fallen well below the other, and the bitlines are precharged again when the far amplifier's done has risen and rwl1 has fallen, after the wordline is off at every corner. sae and done stay high until the replica bitlines are precharged after the falling edge. A write raises wen with the wordline, and both fall when the registers are cleared after the falling edge.

The sequencer samples pd at the rising edge. ON goes to DRAIN on a sampled pd, DRAIN goes to OFF on a second one or back to WAKE, OFF opens the header, and WAKE closes the header and becomes ON at the next falling edge, when the clamps and prst are released. iso_n is low in OFF and in WAKE. ready is ON and not pd. In OFF with pd high the sequencer clock is held by an OR gate, so a running clock costs one gate input. The periphery's clock passes an AND gate on VDD, enabled by the sequencer's clock_enable, which changes only at falling edges. It rises at the falling edge in WAKE and falls at the falling edge in DRAIN, so the periphery sees every edge from the first access after ready to the edge that enters DRAIN, and none in OFF.

The macro holds no feedback amplifier and no self-biased block, so it has no stability or start-up row. The power-up run (`make power-up`, below) is its start-up evidence.

## Sense-enable timing

A read needs only the differential that the sense amplifier resolves with margin: six sigma of its offset plus its mean, about 60 mV with the amplifier below. The first replica path (one replica cell a half, a 0.45 um INV1 pull-up and a five-stage SAE driver) fired sae 1.008 ns after rwl1 at ss, when the array bitline had reached VSS, so the cascade timed gate delays. The design points below were built as copies of the project with the core redrawn at each point (`python3 scripts/tradeoff.py`, on commit 5e43191 with the earlier sense amplifier and before the replica wordline path carried a decoded wordline's loads, drawn core extracted, rest schematic). k is the number of replica cells a half; every point but the first has the 1.2 over 0.3 um INV1 that trips high on the falling replica bitline and the three-stage driver. Differentials are nominal at sae; the sigmas and the mean delay ratio come from 200 samples at ss; access is the read bench at ss and -40 C, and the read current the power bench at tt.

| Point | dv ss (mV) | dv ff (mV) | dv mean - 3 sigma, ss (mV) | sigma cascade / conventional (ps) | Sigma ratio | Mean ratio | Access ss (ns) | Read current tt (mA) |
|---|---|---|---|---|---|---|---|---|
| k1, five-stage driver (the first path) | 1,046 | 1,252 | 951 | 30.89 / 46.33 | 0.667 | 0.9983 | 3.294 | 0.4064 |
| k2 | 640 | 833 | 506 | 11.79 / 20.70 | 0.569 | 1.0014 | 2.816 | 0.4038 |
| k3 | 541 | 734 | 425 | 7.48 / 13.02 | 0.575 | 1.0036 | 2.748 | 0.4037 |
| k4 | 488 | 677 | 381 | 5.77 / 9.91 | 0.582 | 1.0011 | run stopped (doc/failures.rst) | 0.4037 |
| k6, chosen | 467 | 651 | 364 | 4.65 / 7.78 | 0.598 | 1.0019 | 2.693 | 0.4046 |

Nominal runs only: k5 gave 480 mV at ss and 669 mV at ff, and k3 with a driver of twice the width 594 and 794 mV. More cells a half shorten the path and lower the differential, while the sigma ratio rises slowly, since each half's spread falls with the square root of its cells and the gates' share of the path grows. Every point keeps the ratio under 0.75, the differential's mean minus three sigma far above 100 mV and the means within 1 %, so the point with the smallest differential at ss, k6, was taken. A sense-enable that the differential needs no longer waits for the full swing: the access time at ss fell from 3.294 to 2.693 ns at that commit.

The chosen path was then refitted: the sense amplifier was resized for this differential (its figures below), and the replica wordline was given the loads of a decoded wordline, which moved the nominal differential at ss from 467 to 578 mV and, with the resized amplifier, to the figures of the final design below. The project row bl_differential_ceiling holds the nominal differential at sae under 0.65 of the supply at every corner and at 0.9 V, so that a sense-enable that comes late fails as one that comes early fails bl_differential_floor; its planted case (three of the six replica cells of each half lost) is caught.

With the decided sense amplifier, and sae loading the decoder's stop inverter in the macro and in the reference alike, the CI run of commit 33303c4 (sense bench, drawn core extracted, rest schematic) gives a nominal differential at sae of 558.8 mV at ss (0.517 of the supply), 652.2 mV at tt (0.543), 728.8 mV at ff (0.552), 517.6 mV at sf (0.479), 612.7 mV at fs (0.567) and 475.6 mV at tt and 0.9 V (0.528), and nominal mean delay ratios of cascade over reference of 0.9997, 1.0091, 0.9843, 0.9646, 1.0151 and 0.9867 there. Its 200 samples at ss give a sigma of 5.441 ps for the cascade and 8.675 ps for the reference, a ratio of 0.627. Both spreads grew against the design before (4.756 and 7.448 ps), in which sae drove neither the stop inverter and its 10 fF of wire nor the larger amplifier; the share of each was not separated. `make sense-long` ran 1,000 samples of the same bench at ss on the design before the decided amplifier (commits 51953e3 and 1fbe558, whose sense benches differ only in the operating-point guesses, which left every checked figure unchanged): sigma 4.912 ps for the cascade and 7.795 ps for the reference, a ratio of 0.630 with a paired-bootstrap upper 95 % bound of 0.661 (`scripts/sigma_ratio.py`, fixed seed), against the specification's 0.8, a mean delay ratio of 1.0002, and a differential at sae of 462.8 mV at mean minus three sigma. The target itself then stopped, because `signoff sim` also runs the bench's 0.9 V case at ss, which gives no figure since the run ends at 2.8 ns (doc/failures.rst, "Operating point of the sense bench in a mismatch sample"), so scripts/sigma_ratio.py was run on its folder by hand. It was not run on the decided amplifier.

## Layout

![replica core](doc/replica_core_layout.png)

layout/replica_core.tcl draws the replica core in Magic for IHP SG13G2 and writes build/layout/replica_core.gds (`make layout`). One bitcell of 3.75 x 3.25 um is drawn once and placed in 16 rows of one column, mirrored in pairs as in an array. Rows 0 to 7 form rbl1 and rows 8 to 15 rbl2, on separate Metal2 lines, and the replica cells are rows 1 to 6 of each half, between a dummy row on either side. Straps in the parent, the same for every row, tie qb and blb to VDD and the wordline to VSS or to its replica wordline. INV1 and the first driver stage sit against the column, each behind an identical strap with its precharge device, and the other two driver stages are packed beside the second half. Every port is labelled on Metal2 in the top cell. The core covers 762 um2 and carries 66.6 fF of extracted wiring (signoff's area and pex figures, `signoff run signoff/replica_core.toml` on commit c6ab78f).

signoff/replica_core.toml judges the core alone (kind analog): the kit's KLayout DRC, LVS by Netgen, and the delay from rwl1 to sae with its 16 sense amplifiers simulated extracted at tt, ss and ff (row replica_delay, 0.125 to 1.5 ns), and the delay of each half (half1_ns, half2_ns) and the capacitance a row of each replica bitline (rbl1_row_ff, rbl2_row_ff) as figures. scripts/layout_rules.py measures two of the kit's rules on the GDS: LU.b (every part of an N+ area outside NWell within 20 um of a substrate tie) and the wide-metal spacing rules, each held to no violation. Its tests in tests/test_layout_rules.py build small layouts from tests/cases/layout_rules/ that must pass or fail. The image is made by `$PYTHON_EXE layout/plot.py` after `make layout`.

## Benches

Benches are plain ngspice decks in bench/. The full-macro benches include bench/macro.spice, which feeds VDD through 1 ohm, drives every input through a kit buffer from its own supply, and loads dout and ready with a kit buffer input and 15 fF. They start at full supply in OFF with VDDP discharged, the state that the power-up leaves, with the sequencer's flip-flops set to OFF down to their latches (bench/sequencer_off.spice, whose names tests/test_macro_start.py checks against the synthesised netlist) and every cell of the array stored, and the first edge wakes the macro. They solve the operating point by dynamic gmin stepping at once, a factor of 100 a step, since direct iteration never converges on the leakage-set nodes of OFF, with shunts of 1 Tohm on every node, without which no operating point was found at ss and -40 C with the decided sense amplifier. They take steps of up to 0.1 ns between the clock edges, since steps of 0.5 and 0.25 ns stopped the wake-up at sf and at ss, when the sense amplifiers regenerate on the rising VDDP (doc/failures.rst, "Wake-up at sf with the node shunts"). Their input waveforms, starting states and expected reads are written by scripts/stimulus.py (generated files, committed, checked by `make check-stimulus`).

| Bench | Figures | What it does |
|---|---|---|
| pattern | errors | checkerboard and inverse written to and read from every word, 512 bit reads, with read-to-write and write-to-idle transitions |
| read | access_ns, access_rise_ns, access_fall_ns, dv_at_sae_mv, sae_to_wl_off_ns, wl_pre_gap_ns, resolve_ns, bl_low_min_mv, vddp_sag_mv, vddp_sag_of_supply | word 15 and word 0 read with every bit changing both ways: access to the last dout crossing, for a 1 and a 0 and the slower of both, the differential of column 15 at sae, sae to the wordline at 10 % of the supply, the wordline at 10 % to pre_n below 90 %, sae to done at 50 %, the low bitline's lowest level and the largest drop of VDDP below VDD, each the worst of the four reads (meas/access.py, meas/read_cycle.py) |
| sense | dv_mv, dv_of_supply, sae_cascade_ns, sae_conventional_ns, sae_delay_ratio | from an operating point, word 0 through the decoder and the replica core and reference through their replica wordline paths, each timed from its own rwl1, with the full row of sense amplifiers on each sae |
| sense_amp | resolve_ns, kickback_mv, sense_current_ua, q_wrong_mv, q_wrong_of_supply, resolve_floor_ns | the row of 16 sense amplifiers, bit 15 on floating bitlines of an array column set apart through transmission gates that open before sae: a read of a 1 at 100 mV, then reads of a 1 and a 0 at the specification's 60 mV floor, each after a read of the other value, with q's largest excursion toward the wrong level in them |
| wake | wake_ns, first_data_ns, errors | from a stored array, a long power-down, a write followed by a one-edge pd pulse, and a write issued at the pd edge, with dout checked at 0 in WAKE, then every word read back |
| power | idd_read_ma, idd_pd_ua | whole cycles of back-to-back reads of alternating data, then power-down with the clock running |
| control | wen_spurious, rwl_en_spurious, wl_en_spurious, sae_width_ns, wl_pre_gap_ns, sae_to_wl_off_ns | access_control and the sequencer with their real loads (replica path, the decoder with word 0 read, 16 precharge and write drivers, the far sense amplifier) through read-to-read, read-to-write, write-to-idle and write-to-pd, from WAKE |
| replica (replica_core.toml) | sae_delay_ns | the drawn core from rwl1 to sae, with 16 sense amplifiers on sae |
| layout_rules (replica_core.toml) | lu_b, wide_metal_space | violation counts of the project's own rule script on the GDS |
| sequencer | failures, reset_unknowns | the Icarus testbench of the sequencer on RTL and on the synthesised netlist (tb/sequencer_tb.sv), and the self-checking bench around the model (tb/model_tb.sv): power-down entry in every state, release at several clock phases, a one-edge pd pulse, an access at the pd edge and reads right after ready |
| model | access_error_pct, sa_offset_sigma_mv, sa_offset_sigma_upper_mv, sa_offset_mean_mv, read_fail_log10_upper | at the corner given: the trip points, replica slopes and stage delays from one block run of the read path, the array cell's read current from 64 mismatch samples, the sense amplifier's offset from 128 mismatch samples in eight decks of 16, with the chi-squared upper 95 % bound of its sigma (a bisection of seven steps between -100 and 100 mV with one input at VDD, the inputs floating on array columns whose cells hold their data on the supplies, so that only their access transistors are simulated), one short full-macro read on transistors (access time, t_rwl and t_wl), these three side by side and the eight offset decks side by side (one ngspice each, at a lower priority than the other benches' runs), then the model; at ss also 10^6 model reads with mismatch draws (meas/model.py) |
| margins | read_snm_mv, hold_snm_mv, write_margin_mv | one bitcell instance a mismatch sample: the two half-cell curves of the butterfly with the bitlines at VDD (read) or the wordline low (hold), and bl swept down until a stored 1 flips (meas/margins.py) |
| flow | setup_slack_ns, hold_slack_ns, route_violations | the synthesised sequencer netlist, with tie cells on its constant resets, through ORFS at the kit's slow and fast Liberty corners with a 5 % derate (flow/run.sh) |

The project's own rows in signoff/sram16x16.toml hold the spurious enable levels to at most 0.1 of the supply at every corner, the sae pulse to at least 1.0 ns at ff, the mean delays of cascade and reference within 1 % at ss over 200 samples, the nominal bitline differential at sense-enable to at least 100 mV and at most 0.65 of the supply at every corner and at 0.9 V, the sense amplifier's resolve time in the read at ss at both temperature ends, the largest excursion of q toward the wrong level at the specification's 60 mV floor at every corner, its kickback and the row's current, the drop of VDDP below VDD in a read to at most 0.05 of the supply at every corner, the gap from the wordline below a tenth of the supply to the precharge turning on to at least 0 at every corner, and record the nominal mean delay ratio at every corner (stretch, 0.95 to 1.05). They also hold the chi-squared upper 95 % bound of the sense amplifier's offset sigma over 128 samples to at most 10 mV at every corner and its mean within 10 mV at ss, so that six sigma of offset fit inside the specification's 60 mV, the model's read-failure rate at ss to a 95 % upper bound of at most 10^-5 a read, and the bitcell's static margins (read and hold noise margin at fs and 125 C, write margin at sf and -40 C, all three at tt and 0.9 V, every one of 16 mismatch samples at least 10 % of the supply, the hold margin 20 %).

Six planted faults check that the rows catch a slip, each a patch applied to a copy:

| Fault | Slip | Caught by |
|---|---|---|
| tests/faults/control_clear_undelayed.patch | the clear pulse of the access registers without its delay | row wen_spurious |
| tests/faults/rwl2_via_missing.patch | a via left out between the inverter and rwl2 in the drawn core | LVS of replica_core.toml |
| tests/faults/sequencer_wake_ignores_pd.patch | WAKE goes on to ON whatever pd is | row sequencer_bench |
| tests/faults/sense_amp_input_narrow.patch | one input device of the sense amplifier drawn at 0.4 um in place of 4 um | row sense_offset_mean, a figure of the model bench |
| tests/faults/wordline_stop_unconnected.patch | the stop inputs of the 16 wordline drivers tied to VDDP in place of sae_n, so the wordline of a read ends only with wl_en | row wl_pre_gap (control bench) |
| tests/faults/replica_cells_lost.patch | three of the six replica cells of each half drawn with their wordlines on ground | row bl_differential_ceiling |

meas/ holds the measurement scripts that the benches call after each run, with their tests in tests/.

The sense bench includes guesses for its operating point (bench/sense_op.spice): every node's voltage in its nominal operating point at ss and -40 C as a share of the supply, except the nodes inside the drawn core, written by scripts/op_guess.py (`make op-guesses`). Without them ngspice solved the operating point by dynamic gmin stepping, about 800 Newton iterations of a mismatch sample's 1,400, since the stacks of the sense amplifiers and of the and gates under a low enable are set by leakage alone; with them direct iteration converges in about 20 to the same solution. The full-macro benches still solve theirs by gmin stepping, because their start at ss and -40 C stopped with guesses (doc/failures.rst, "Operating points by gmin stepping").

## Runs outside CI

| Target | What it runs |
|---|---|
| `make sense-long` | the sense bench with 1,000 mismatch samples at ss; fails unless the upper 95 % bound of the sigma ratio is at most 0.8 |
| `make crossings` | crossings/crossings.toml: the sense, control, read and power benches at the crossings of the specification's ranges, power-down current by part at the hot points, and the read current of array and replica cells |
| `make power-up` | VDD ramped from 0 V over 40 ns with pd high and no initial state, then the release of pd, a write and a read, at tt |
| `make flow` | the sequencer through ORFS alone, in build/flow |
| `make op-guesses` | the sense bench at ss and -40 C, then scripts/op_guess.py, which rewrites its operating-point guesses (bench/sense_op.spice) from that run's operating point |
| `make array-loads` | a 16-row column and a 16-cell row of the drawn bitcell, extracted and probed against the schematic's loads (scripts/array_loads.py) |
| `python3 scripts/tradeoff.py` | design points of the replica path built as copies of the project under build/tradeoff, each matched, simulated and tabled |
| `make model-check` | the model on the parameter file tests/cases/model/params_tt.txt with 1,000 reads |
| `make plots RUN=... WAVES=...` | the datasheet's plots in doc/ from a run folder (scripts/plots.py) |

The figures below are from `make crossings` and `make power-up`, run on commit 4767f0d on this machine (nominal, drawn core extracted, the rest schematic; about 78 CPU minutes), before the sense amplifier was resized for its offset and before the replica path was shortened, so every figure of it describes the design of that commit. The resize slowed the read (3.195 ns against 2.851 ns at ss and -40 C in CI) and raised the read current, so the access and read-current figures of this table are those of the earlier sense amplifier and were not run again. Every block works at every crossing. The one limit missed is the power-down current at ff and 125 C, which the specification binds at typical only: 2.52 uA at 1.08 V and 2.94 uA at 1.32 V, listed in signoff/pending for the integrator. With the 160 um header of the decided sense amplifier it is 3.93 and 4.60 uA (`signoff sim crossings/crossings.toml power` at ff_hot_low and ff_hot on the circuits of commit 977b707, drawn core extracted, rest schematic, one run each), and 0.030 uA at tt.

| Crossing | Bench | Figure | Value | Unit | Limit | Status |
|---|---|---|---|---|---|---|
| ss (ss, 1.08 V, -40 C, wcs passives) | sense | dv_mv | 1134 | mV | at least 60 | met |
| ss (ss, 1.08 V, -40 C, wcs passives) | sense | sae_cascade_ns | 1.041 | ns |  | no limit |
| ss (ss, 1.08 V, -40 C, wcs passives) | sense | sae_conventional_ns | 1.04 | ns |  | no limit |
| ss (ss, 1.08 V, -40 C, wcs passives) | sense | sae_delay_ratio | 1.001 |  | 0.95 to 1.05 | met |
| ff_hot_low (ff, 1.08 V, 125 C, bcs passives) | sense | dv_mv | 1107 | mV | at least 60 | met |
| ff_hot_low (ff, 1.08 V, 125 C, bcs passives) | sense | sae_cascade_ns | 0.6046 | ns |  | no limit |
| ff_hot_low (ff, 1.08 V, 125 C, bcs passives) | sense | sae_conventional_ns | 0.6093 | ns |  | no limit |
| ff_hot_low (ff, 1.08 V, 125 C, bcs passives) | sense | sae_delay_ratio | 0.9922 |  | 0.95 to 1.05 | met |
| ss_bcs (ss, 1.08 V, -40 C, bcs passives) | sense | dv_mv | 1141 | mV | at least 60 | met |
| ss_bcs (ss, 1.08 V, -40 C, bcs passives) | sense | sae_cascade_ns | 1.04 | ns |  | no limit |
| ss_bcs (ss, 1.08 V, -40 C, bcs passives) | sense | sae_conventional_ns | 1.039 | ns |  | no limit |
| ss_bcs (ss, 1.08 V, -40 C, bcs passives) | sense | sae_delay_ratio | 1.001 |  | 0.95 to 1.05 | met |
| ff_wcs (ff, 1.32 V, -40 C, wcs passives) | sense | dv_mv | 1357 | mV | at least 60 | met |
| ff_wcs (ff, 1.32 V, -40 C, wcs passives) | sense | sae_cascade_ns | 0.3823 | ns |  | no limit |
| ff_wcs (ff, 1.32 V, -40 C, wcs passives) | sense | sae_conventional_ns | 0.3841 | ns |  | no limit |
| ff_wcs (ff, 1.32 V, -40 C, wcs passives) | sense | sae_delay_ratio | 0.9953 |  | 0.95 to 1.05 | met |
| ss (ss, 1.08 V, -40 C, wcs passives) | read | access_ns | 2.851 | ns | at most 4 | met |
| ff_hot_low (ff, 1.08 V, 125 C, bcs passives) | read | access_ns | 1.693 | ns | at most 4 | met |
| ss_bcs (ss, 1.08 V, -40 C, bcs passives) | read | access_ns | 2.836 | ns | at most 4 | met |
| ff_wcs (ff, 1.32 V, -40 C, wcs passives) | read | access_ns | 1.093 | ns | at most 4 | met |
| ss (ss, 1.08 V, -40 C, wcs passives) | power | idd_read_ma | 0.2057 | mA | at most 0.5 | met |
| ss (ss, 1.08 V, -40 C, wcs passives) | power | idd_pd_ua | 0.005813 | uA | at most 2 | met |
| ff_hot_low (ff, 1.08 V, 125 C, bcs passives) | power | idd_read_ma | 0.2231 | mA | at most 0.5 | met |
| ff_hot_low (ff, 1.08 V, 125 C, bcs passives) | power | idd_pd_ua | 2.523 | uA | at most 2 | missed |
| ss_bcs (ss, 1.08 V, -40 C, bcs passives) | power | idd_read_ma | 0.2 | mA | at most 0.5 | met |
| ss_bcs (ss, 1.08 V, -40 C, bcs passives) | power | idd_pd_ua | 0.005167 | uA | at most 2 | met |
| ff_wcs (ff, 1.32 V, -40 C, wcs passives) | power | idd_read_ma | 0.2674 | mA | at most 0.5 | met |
| ff_wcs (ff, 1.32 V, -40 C, wcs passives) | power | idd_pd_ua | 0.02756 | uA | at most 2 | met |
| ss (ss, 1.08 V, -40 C, wcs passives) | control | wen_spurious | 0.003474 |  | at most 0.1 | met |
| ss (ss, 1.08 V, -40 C, wcs passives) | control | rwl_en_spurious | 1.514e-05 |  | at most 0.1 | met |
| ss (ss, 1.08 V, -40 C, wcs passives) | control | wl_en_spurious | 2.833e-06 |  | at most 0.1 | met |
| ss (ss, 1.08 V, -40 C, wcs passives) | control | sae_width_ns | 4.465 | ns | at least 1 | met |
| ff_hot_low (ff, 1.08 V, 125 C, bcs passives) | control | wen_spurious | 0.006136 |  | at most 0.1 | met |
| ff_hot_low (ff, 1.08 V, 125 C, bcs passives) | control | rwl_en_spurious | 2.049e-05 |  | at most 0.1 | met |
| ff_hot_low (ff, 1.08 V, 125 C, bcs passives) | control | wl_en_spurious | 5.181e-06 |  | at most 0.1 | met |
| ff_hot_low (ff, 1.08 V, 125 C, bcs passives) | control | sae_width_ns | 4.705 | ns | at least 1 | met |
| ss_bcs (ss, 1.08 V, -40 C, bcs passives) | control | wen_spurious | 0.004164 |  | at most 0.1 | met |
| ss_bcs (ss, 1.08 V, -40 C, bcs passives) | control | rwl_en_spurious | 1.563e-05 |  | at most 0.1 | met |
| ss_bcs (ss, 1.08 V, -40 C, bcs passives) | control | wl_en_spurious | 3.043e-06 |  | at most 0.1 | met |
| ss_bcs (ss, 1.08 V, -40 C, bcs passives) | control | sae_width_ns | 4.474 | ns | at least 1 | met |
| ff_wcs (ff, 1.32 V, -40 C, wcs passives) | control | wen_spurious | 0.004928 |  | at most 0.1 | met |
| ff_wcs (ff, 1.32 V, -40 C, wcs passives) | control | rwl_en_spurious | 2.482e-05 |  | at most 0.1 | met |
| ff_wcs (ff, 1.32 V, -40 C, wcs passives) | control | wl_en_spurious | 2.116e-06 |  | at most 0.1 | met |
| ff_wcs (ff, 1.32 V, -40 C, wcs passives) | control | sae_width_ns | 4.825 | ns | at least 1 | met |

Power-down current by part, from a copy of the top level with each part of VDD fed through its own ammeter (bench/power_split.sp, top level written by scripts/split_supply.py), against the power bench at the same point. At ff, 1.32 V and 125 C the always-on array and replica core draw 54 % of it, the sequencer 20 %, the header 17 % and the isolation gates 9 %. The negative VDDP current is charge that the running clock pumps from the input drivers through the periphery's input gates into the VDDP pull-down, as read from the run and not traced further.

| Point | Array and replica, uA | Header, uA | Sequencer, uA | Isolation gates, uA | Decoupling, uA | Sum of parts, uA | Split bench total, uA | Power bench, uA | Sum against power bench | VDDP current, header to periphery, uA |
|---|---|---|---|---|---|---|---|---|---|---|
| tt (tt, 1.20 V, 27 C) | 0.004394 | 0.001678 | 0.01582 | 0.002451 | 0.000351 | 0.02469 | 0.02469 | not run | not run | -0.5766 |
| ss_hot (ss, 1.08 V, 125 C, wcs passives) | 0.01898 | 0.01539 | 0.0268 | 0.007543 | 0.0003926 | 0.0691 | 0.0691 | 0.06385 | +8.2 % | -0.8072 |
| ff_hot (ff, 1.32 V, 125 C, bcs passives) | 1.59 | 0.5045 | 0.5911 | 0.2521 | 0.001097 | 2.939 | 2.939 | 2.943 | -0.1 % | -0.546 |
| fs_high_hot (fs, 1.32 V, 125 C) | 0.2955 | 0.04296 | 0.1262 | 0.01773 | -0.0006368 | 0.4817 | 0.4817 | 0.488 | -1.3 % | -0.801 |

Read current of an array cell holding 0 and of a replica cell (bench/cell_current.sp). The replica cell draws the array cell's current within 0.1 % at every point, while a cell with its storage node tied to VSS, as in the first cut, drew 1.64 to 1.73 times as much.

| Point | Array cell, uA | Replica cell, uA | Replica over array | Pass gate alone, uA | Pass gate alone over array |
|---|---|---|---|---|---|
| tt (tt, 1.20 V, 27 C) | 53.73 | 53.73 | 1.0000 | 87.9 | 1.6361 |
| ss (ss, 1.08 V, -40 C, wcs passives) | 29.03 | 29.03 | 1.0000 | 49.59 | 1.7079 |
| ff (ff, 1.32 V, -40 C, bcs passives) | 90.05 | 90.05 | 1.0000 | 147.7 | 1.6399 |
| sf (sf, 1.08 V, -40 C) | 33.32 | 33.32 | 1.0000 | 57.47 | 1.7245 |
| fs (fs, 1.08 V, 125 C) | 40.09 | 40.1 | 1.0003 | 69.26 | 1.7276 |
| ss_hot (ss, 1.08 V, 125 C, wcs passives) | 27.87 | 27.87 | 1.0000 | 46.52 | 1.6692 |
| ff_hot (ff, 1.32 V, 125 C, bcs passives) | 74.06 | 74.13 | 1.0009 | 122.3 | 1.6508 |

The power-up run ramps VDD and the driver supply from 0 V over 40 ns with pd high and no initial state. At tt it reaches ready 15.03 ns after the release of pd and reads the written word right. Earlier runs of the same deck, on the tree before that commit, converged at ff and fs as well and stopped with "timestep too small" at ss and sf at -40 C, where all 256 cells leave mid-rail together (doc/failures.rst, "Supply ramp on transistors"), which signoff/pending lists.

## CPU time

A CI run may take 60 minutes of wall time for .ci/run on a clean clone on this machine's 8 cores. The machine's speed varies from day to day by up to half, so .ci/run prints its wall time, the CPU minutes of itself and of every process that it waited for, and the analysis seconds of the pattern run at ss, the same deck in every run, as the measure of the day's speed.

| Run (.ci/run on a clean clone, this machine) | Wall time | CPU time | Pattern run at ss, s of analysis | Verdict |
|---|---|---|---|---|
| commit 85c22ae, 2026-12-27, empty HOME, the same figures as 33303c4 | 51 min 57 s | 389.1 min | 1,784 | SIGNOFF PASS on both configurations |
| commit 3e39507, 2026-12-26, empty HOME, the same figures as 33303c4 | 50 min 52 s | 385.5 min | 1,748 | SIGNOFF PASS on both configurations |
| commit 33303c4, 2026-12-26, empty HOME | 53 min 42 s | 407.2 min | 1,951 | SIGNOFF PASS on both configurations |
| commit 4f384ad, 2026-12-26, empty HOME | 60 min 3 s | 427.5 min | 1,811 | SIGNOFF PASS on both configurations |
| CI run of commit c30db7c, 2026-12-26 | 88 min | 415.1 min | not printed | SIGNOFF FAIL (spec) |
| CI run of commit 397ef7e, 2026-12-26 | 42.5 min | 225.1 min | 1,240 to 1,400 (all six pattern runs) | SIGNOFF PASS on both configurations |
| CI run of commit 4e44843, 2026-12-25 | 71 min | 395.7 min | 2,232 | SIGNOFF PASS on both configurations |

.ci/run builds the netlists, the sequencer and the drawn core, then runs the main command beside the test command, since the main command's one read would otherwise leave seven cores idle. Most of the time is signoff's spec group, which runs the benches eight runs at a time in the order of the rows, the specification's rows first, and its planted faults, which signoff runs after the spec group with one core each. In the run of 33303c4 the spec group took 2,987 s and the faults 220 s. That run is within the 60 minutes by 6. On a day as slow as that of the run of 4e44843, whose pattern run at ss took 2,232 s against 1,951 s, the same work would take about 61 minutes, an estimate scaled by that ratio. The six pattern runs start first and hold six cores for about half an hour, while the other two take the read runs at ss and the 200 sense samples. The two wake runs, about a quarter of an hour each, follow these and end the group together with the read runs of the project's VDDP rows, which wait for the model bench.

The model bench runs its block runs, its eight offset decks and its macro read side by side, one ngspice each, at a lower priority than the other benches' runs (doc/failures.rst, "Sign-off time of a run of commit 4f384ad"). That keeps the planted fault sense_amp_input_narrow, which reruns the model bench at ss alone on one core, to a few minutes, against about 25 with its decks one after another. The full-macro decks take steps of up to 0.1 ns between the clock edges, since 0.5 and 0.25 ns stopped the wake-up at sf and at ss, which costs about 9 % of a pattern run: 1,638 s of analysis at tt against 1,497 s with 0.5 ns, side by side on this machine.

ngspice reports the analysis time of each run at the end of its log (`python3 scripts/cpu_times.py build/signoff/sram16x16` lists them). In the run of 33303c4 the benches' runs took, summed over each bench's runs:

| Bench | Runs | Analysis, s |
|---|---|---|
| pattern | tt, ss, ff, sf, fs, tt at 0.9 V | 1,924, 1,951, 1,955, 1,921, 1,823, 1,729 |
| wake | ss at -40 and 125 C | 904, 812 |
| read | ss at -40 and 125 C, tt, ff, sf, fs | 379, 326, 301, 303, 285, 291 |
| power | tt | 395 |
| sense | 200 samples at ss, nominal at five corners and at 0.9 V, and five for the planted fault replica_cells_lost | 2,647 in all |
| control | five corners, and five for each of two planted faults | 522 in all |
| sense_amp | five corners | 118 |
| model | tt, ss, ff, sf, fs, each log counted once | 4,511, 3,980, 4,088, 3,879, 3,920 |
| model, planted fault sense_amp_input_narrow | ss | 1,163, in 3.6 minutes of wall time |

These are the seconds that each run's analysis lasted, so a run that shared its core counts the time that it waited: the model bench's eight decks and the runs beside them took longer in these figures than the CPU time that they used. The macro has about 3,600 transistors on PSP models, and model evaluation takes over 90 % of a run, so the cost follows the Newton iterations. No block, load or bench case was dropped to save time, and the six pattern runs, which the specification's rows on the main function need at every corner and at 0.9 V, remain the largest part of the total. doc/failures.rst holds every setting tried for the full-macro benches and the CPU time of each CI run before.

## Documents

doc/datasheet.rst is the macro's reference manual: ports, timing, operating modes, every figure with its limit, corner and source, the model and its read-failure rate, the bitcell's static margins, the power-down current by part, and the plots (doc/*.png, written by `make plots` from a run folder, and the layout image by layout/plot.py). Its table of figures, doc/results.rst, is generated from the CI run by scripts/datasheet_tables.py. doc/design_review.rst holds the reviews of the plan, of the first cut and of the model and flow, with the run that covers each finding, and doc/failures.rst the design failures met so far.
