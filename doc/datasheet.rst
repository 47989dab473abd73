sram16x16 datasheet
===================

sram16x16 is a 16-word by 16-bit single-port SRAM hard macro for IHP SG13G2, built from sg13_lv devices. It serves as register-file and buffer storage that can be powered down while keeping its data. The array stays on the always-on supply VDD, and the periphery runs on VDDP, which a PMOS header switches off in power-down.

The sense amplifiers are fired by a cascade replica bitline. A first replica bitline of eight rows is discharged by six replica cells, an inverter (INV1) then starts a second replica bitline of eight rows with six cells of its own, and the discharge of the second fires sense-enable (sae) through a three-stage driver. Each half sees half the bitline load of a conventional 16-row replica bitline of equal mean delay with the same six cells, so the spread that the replica cells add to the sense-enable time is smaller. sae fires at about half the supply of bitline differential, and the sense amplifiers are sized for that differential. The headline figure of the macro is this spread under mismatch, given as the ratio of the sigma of the cascade's sense-enable delay to that of a conventional reference of equal mean delay.

Every figure in this datasheet names the run that made it and whether it comes from the real-number model, from the schematic, or from a netlist in which the drawn replica core is extracted. The replica core (both replica bitlines, the inverter and the SAE driver) is drawn and extracted, and every other block is simulated from its schematic with estimated wire loads, so the full-macro figures are labelled "drawn core extracted, rest schematic".

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 9 9 68

   * - Port
     - Direction
     - Supply
     - Function
   * - clk
     - in
     - VDD, VDDP
     - clock, 100 MHz; every input is registered at its rising edge. Every full-macro bench changes the inputs 0.5 ns after the previous rising edge, through a kit buffer. Setup and hold times at the pins are not characterised, so an input must not change sooner than that after the edge
   * - addr[3:0]
     - in
     - VDDP
     - word address
   * - din[15:0]
     - in
     - VDDP
     - write data
   * - we
     - in
     - VDDP
     - 1 writes, 0 reads
   * - ce
     - in
     - VDDP
     - 1 starts an access; ignored at an edge that samples pd high and while ready is 0
   * - pd
     - in
     - VDD
     - power-down, synchronous to clk; must be 1 while VDD ramps and for two rising edges after
   * - dout[15:0]
     - out
     - VDD
     - read data, held until the next read; 0 from the edge that enters OFF or WAKE until the first read after the wake-up
   * - ready
     - out
     - VDD
     - 1 when a read issued at the next rising edge returns valid data; 0 while pd is 1
   * - VDD, VSS
     - supply
     -
     - 1.08 V to 1.32 V, -40 C to 125 C

Operation
---------

Read
~~~~

A read is issued by ce = 1 and we = 0 at a rising edge of clk. The address is registered at that edge, the precharge turns off, and the wordline and the replica wordline rwl1 rise together through gates with equal loads. sae fires when the second replica bitline has discharged, at about half the supply of bitline differential, and ends the wordline and rwl1 at once through the decoder's stop inverter, which drives an input of every wordline driver. Each sense amplifier sets its output latch and raises done only once one of its two outputs has fallen well below the other, so a fall of both together moves neither. The bitlines are precharged again when the far sense amplifier's done has risen and rwl1 has fallen, after the wordline is below a tenth of the supply at every corner. dout changes once, to the word read, within the access time after the edge, and holds it until the next read. sae and done stay high until the replica bitlines are precharged after the falling edge.

::

    clk     __/^^^^^^^^^^^\__________/^^^^
    ce, we  --< read  >-------------------
    addr    --<  A    >-------------------
    pre_n   ____/^^^^^\___________________
    wl[A]   ____/^^^\_____________________
    rwl1    ____/^^^\_____________________
    sae     _______/^^^^^^^^^^\___________
    done    _________/^^^^^^^^^\__________
    dout    -----------<    word A    >---
              |<- tAC ->|

Write
~~~~~

A write is issued by ce = 1 and we = 1 at a rising edge. The write drivers are enabled (wen) with the wordline, and both fall when the access registers are cleared after the falling edge of clk, so a write takes one cycle and dout is not changed.

::

    clk     __/^^^^^\_____/^^^^^\_____
    ce, we  --<write>-----------------
    addr    --< A   >-----------------
    din     --< D   >-----------------
    wl[A]   ____/^^^^^\_______________
    wen     ____/^^^^^\_______________

Power-down and wake-up
~~~~~~~~~~~~~~~~~~~~~~

A power-down sequencer on VDD samples pd at the rising edge and has four states:

.. list-table::
   :header-rows: 1
   :widths: 12 30 58

   * - State
     - Entered
     - Effect
   * - ON
     - from WAKE at the falling edge after its rising edge, with pd low
     - accesses allowed; ready is 1 while pd is 0
   * - DRAIN
     - from ON at an edge that samples pd high, or from WAKE
     - the access of the previous cycle completes; no new access starts; dout is held
   * - OFF
     - from DRAIN at a second edge that samples pd high
     - header open, VDDP pulled down, wordlines clamped low from VDD, access registers held cleared, dout forced to 0, sequencer clock stopped
   * - WAKE
     - from OFF or DRAIN at an edge that samples pd low
     - header closed, VDDP recharges; clamps released at the next falling edge

A pd pulse of one edge (ON, DRAIN, WAKE) never opens the header but does clear dout, as the wake-up after a long power-down does. The array keeps its data in OFF. ready rises when a read issued at the next rising edge returns valid data; the time from the falling pd (at the sampling edge) to ready is the wake-up time tWAKE.

::

    clk     _/^\_/^\_/^\_/^\_ ... _/^\_/^\_/^\_/^\_
    pd      ^^^^^^^^^^^^^\____ ... ________________
    state   OFF     | WAKE         | ON
    VDDP    ________/^^^^^^^^ ... ^^^^^^^^^^^^^^^^
    ready   _______________________/^^^^^^^^^^^^^^
            |<------- tWAKE ------->|

Power-up
~~~~~~~~

pd must be 1 while VDD ramps and for two rising edges after it. The two edges take the sequencer to OFF from whatever state its flip-flops power up in, and the next edge with pd low wakes the macro. The macro contains no feedback amplifier and no self-biased block, so it has no start-up circuit to check beyond this sequence. A transistor run of the power-up (``make power-up`` on commit 4767f0d, before the sense amplifier resize, drawn core extracted, rest schematic, VDD ramped over 40 ns) at tt reached ready 15.03 ns after the release of pd and read the written word back. At ss and sf at -40 C it stops with "timestep too small" while all 256 cells leave mid-rail together, so the power-up on transistors stands at tt, ff and fs only.

Electrical characteristics
--------------------------

The table below holds every row of the sign-off configurations with its limit, the corner of its worst value and where the figure comes from. Limits marked in the specification are the specification's; the others are the project's own rows, and a stretch row gates nothing. signoff marks the rows of a configuration of kind models "on the schematic" because most of its cells are schematics, while the drawn replica core is extracted in every bench that contains it, which the Source column states.

.. include:: results.rst

The table is written by scripts/datasheet_tables.py from the run's own table, and the plots below by scripts/plots.py (``make plots``) from the waveforms and logs of the same run, the CI run of commit 33303c4, which ended SIGNOFF PASS on both configurations.

The corners are tt (1.20 V, 27 C), ss (1.08 V, -40 C, worst-case passives), ff (1.32 V, -40 C, best-case passives), sf (1.08 V, -40 C) and fs (1.08 V, 125 C). The access time is also run at ss and 125 C, the wake-up at ss at both temperature ends.

.. image:: read_ss_cold.png

A read at ss, 1.08 V and -40 C (read bench, the CI run of commit 33303c4). The wordline and rwl1 rise together, sae fires after both replica halves have discharged and ends the wordline, done rises once the amplifiers have decided, pre_n then turns the precharge on, and dout changes once.

.. image:: wake.png

A wake-up at ss, 1.08 V and -40 C after a long power-down (wake bench, the CI run of commit 33303c4). VDDP recharges once the header closes, and ready rises at the falling edge that ends WAKE.

Sense-enable timing under mismatch
----------------------------------

.. image:: sae_histogram.png

The sense bench places the replica core and the conventional 16-row reference side by side, each timed from its own rwl1 and each loaded by a full row of 16 sense amplifiers on its sae. The reference carries the fixed loads of both cascade halves and a wire load that matches its mean delay to the cascade's within 1 %. Both share the seeds of each mismatch sample. In the CI run of commit 33303c4 the 200 mismatch samples at ss, 1.08 V and -40 C give a sigma of 5.441 ps for the cascade and 8.675 ps for the reference, a ratio of 0.627 against the specification's 0.8 and the stretch bound of 0.75, with a mean delay ratio of 0.9987 and a bitline differential at sense-enable of 416.5 mV at mean minus three sigma against the specification's 60 mV. Six replica cells a half fire sae at 0.48 to 0.57 of the supply at every corner; the README's section "Sense-enable timing" gives the design points that led to this choice.

.. image:: bl_differential.png

The nominal bitline differential at sense-enable at every corner and at 0.9 V (sense bench, the CI run of commit 33303c4), against the project's floor of 100 mV, which catches a loss of tracking between the replica path and the array, the project's ceiling of 0.65 of the supply, which catches a sense-enable that comes late, and the specification's 60 mV.

Real-number model
-----------------

model/sram16x16.sv describes the read path by its equations and instantiates the sequencer's RTL, so that ready and power-down behave as on transistors. The wordline and rwl1 rise after the registered access (t_wl, t_rwl). Each replica half discharges its bitline from VDD to the trip of the stage that it drives at the slope measured on transistors, INV1 and the SAE driver add their delays, and sae fires. The bitline differential at sae is the cell read current times the time from the wordline to sae over the bitline capacitance, at most the supply, and a read fails when that differential is below the sense amplifier's offset. The sense and output delays complete the access time.

The command bench ``model`` makes every parameter at the corner that it is given: the trip points of INV1 and the SAE driver, the replica slopes, the stage delays and the bitline slope from one block run of the read path, the array cell's read current and its sigma from 64 mismatch samples, the sense amplifier's offset mean and sigma from 128 mismatch samples, in eight decks of 16 amplifiers with a seed each, with its inputs floating on array columns whose cells hold their data on the supplies (only their access transistors are simulated), and the chi-squared upper 95 % bound of the sigma, which the project's row holds at 10 mV, and the transistor access time, with the delays from the clock to rwl1 and to the wordline (t_rwl, t_wl), from one short full-macro read. It then runs the model and prints access_error_pct, the model's access time against that transistor read.

The figures below are from the model bench in the CI run of commit 33303c4 (transistors with the drawn core extracted, the rest schematic, and the model on the parameters of the same run).

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistor access, ns
     - Model access, ns
     - Error, %
     - Offset sigma, mV
     - Offset sigma, upper 95 % bound, mV
     - Offset mean, mV
     - dv at sae, transistors, mV
     - dv at sae, model, mV
   * - tt
     - 1.660
     - 1.584
     - 4.6
     - 8.28
     - 9.24
     - 0.10
     - 652
     - 544
   * - ss
     - 2.762
     - 2.582
     - 6.5
     - 7.58
     - 8.46
     - 0.15
     - 559
     - 475
   * - ff
     - 1.085
     - 1.048
     - 3.4
     - 8.36
     - 9.33
     - 0.01
     - 729
     - 615
   * - sf
     - 2.169
     - 2.039
     - 6.0
     - 7.67
     - 8.56
     - 0.04
     - 518
     - 454
   * - fs
     - 2.134
     - 2.044
     - 4.2
     - 8.35
     - 9.32
     - 0.15
     - 615
     - 581

The model is faster than the transistor read at every corner, by 3.4 to 6.5 %, inside the specification's 10 %. t_rwl comes from the read that the model is compared with, so the agreement covers the path from rwl1 to dout. The block run of the read path that gives the stage delays feeds VDDP from a source, while the macro read goes through the header, which may account for part of it; this was not traced. The transistor access of the model bench is that of one read of word 15, and the read bench's worst case, which reads word 0 and word 15 with every bit changing both ways, is the access time of the table above.

The read-failure rate comes from the model alone. At ss, 1.08 V and -40 C the model draws a cell current and an offset for each of 10^6 reads with a fixed seed and counts the reads whose bitline differential at sense-enable falls below the offset draw. In the CI run of commit 33303c4 none of the 10^6 reads failed, so the rate is at most 3.0 x 10^-6 a read at 95 % confidence (read_fail_log10_upper = -5.52, against the project's row of -5). The nominal differential at sense-enable, 475 mV in the model and 559 mV on transistors, lies 14.9 sigma of the combined offset and cell-current spread above the mean offset. Before the sense-enable was retimed it was the whole supply and lay 131 sigma above it, which described no real margin; the model's differential below the supply now does.

Sequencer
---------

rtl/sequencer.sv is synthesised by Yosys onto the kit's standard cells, and the same netlist is simulated on transistors in every full-macro bench. flow/run.sh places and routes that netlist with the OpenROAD flow scripts on the kit's ihp-sg13g2 platform, with tie cells added on the constant resets of its flip-flops, and times it at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate and a 10 ns clock. In the CI run of commit 4e44843 the worst setup slack is 1.996 ns at the slow corner, the worst hold slack 0.109 ns at the fast corner, and the detailed router reports no violation. The kit gives OpenRCX rules for one corner, so both corners read the same extracted parasitics. The sequencer's testbench checks power-down entry in every state, release at several clock phases, a one-edge pd pulse, an access at the pd edge and reads right after ready, on the RTL, on the synthesised netlist and around the model, and a reset test fails on any unknown output.

Bitcell static margins
----------------------

The margins bench takes one bitcell instance for each mismatch sample. The read and hold noise margins come from the butterfly of its two half-cell transfer curves, with the wordline high and both bitlines at VDD (read) or the wordline low (hold), as the side of the largest square in the smaller lobe. The write margin is the bl level at which a stored 1 flips as bl is swept down from VDD with the wordline high and blb at VDD. The rows hold every sample to at least 10 % of the supply (read and write) and 20 % (hold).

The figures below are from the margins bench in the CI run of commit f5fe19c (bitcell schematic, 16 fixed-seed mismatch samples each); the bitcell has not changed since, and the CI run of commit 51953e3 gave the same smallest margins.

.. list-table::
   :header-rows: 1

   * - Margin
     - Condition
     - Floor, mV
     - Mean, mV
     - Smallest, mV
     - Sigma, mV
   * - read noise margin
     - fs, 1.08 V, 125 C
     - 108
     - 152.1
     - 126.7
     - 11.9
   * - read noise margin
     - tt, 0.9 V, 27 C
     - 90
     - 180.0
     - 150.8
     - 12.9
   * - hold noise margin
     - fs, 1.08 V, 125 C
     - 216
     - 394.7
     - 383.6
     - 7.3
   * - hold noise margin
     - tt, 0.9 V, 27 C
     - 180
     - 378.7
     - 368.3
     - 6.4
   * - write margin
     - sf, 1.08 V, -40 C
     - 108
     - 235.5
     - 180.6
     - 29.7
   * - write margin
     - tt, 0.9 V, 27 C
     - 90
     - 231.5
     - 175.6
     - 30.1

Sixteen samples show the spread of the margins but not their tails. The smallest read margin at fs and 125 C lies 2.1 sigma below its mean, and a floor of 108 mV sits 3.7 sigma below it.

Power-down current
------------------

The power-down current is bound at typical only, 2 uA at 1.2 V and 27 C, where the power bench gives 0.0303 uA (the CI run of commit 33303c4). An integrator budgets the worst case. ``make crossings`` measured it at the hot corners by part, from a copy of the top level with each part of VDD fed through its own ammeter (commit 4767f0d, before the sense amplifier was resized, which does not draw from VDD in power-down):

.. list-table::
   :header-rows: 1

   * - Point
     - Array and replica, uA
     - Header, uA
     - Sequencer, uA
     - Isolation gates, uA
     - Total, uA
   * - tt, 1.20 V, 27 C
     - 0.0044
     - 0.0017
     - 0.0158
     - 0.0025
     - 0.0247
   * - ss, 1.08 V, 125 C
     - 0.0190
     - 0.0154
     - 0.0268
     - 0.0075
     - 0.0691
   * - fs, 1.32 V, 125 C
     - 0.296
     - 0.043
     - 0.126
     - 0.018
     - 0.482
   * - ff, 1.32 V, 125 C
     - 1.59
     - 0.50
     - 0.59
     - 0.25
     - 2.94

At ff and 125 C the current exceeds the typical bound of 2 uA (2.52 uA at 1.08 V, 2.94 uA at 1.32 V in that commit), and the always-on array and replica core draw 54 % of it. The header is now 160 um wide, four times the width of that commit, to hold VDDP while the 16 sense amplifiers decide, and its off-state leakage grows with it: the power bench of ``make crossings`` gives 3.93 uA at ff, 1.08 V and 125 C and 4.60 uA at 1.32 V (``signoff sim crossings/crossings.toml power`` at ff_hot_low and ff_hot on the circuits of commit 977b707, drawn core extracted, rest schematic, one run each). The split by part was not run again.

Crossings and long runs
-----------------------

``make crossings`` ran the sense, control, read and power benches at the crossings of the specification's ranges (ss with best-case passives, ff at 1.08 V and 125 C, ff with worst-case passives), on commit 4767f0d. Every block worked at every crossing, and the access time was at most 2.851 ns. The sense amplifier was resized and the sense-enable retimed after that run, and the crossings were not run again on this design, so these figures describe the design of that commit.

``make sense-long`` ran the sense bench with 1,000 mismatch samples at ss on the design before the decided sense amplifier (commits 51953e3 and 1fbe558, drawn core extracted, rest schematic), and was not run again on this design: sigma 4.912 ps for the cascade and 7.795 ps for the reference, a ratio of 0.630 with an upper 95 % bound of 0.661 from a paired bootstrap, against the specification's 0.8, a mean delay ratio of 1.0002 and a bitline differential at sense-enable of 462.8 mV at mean minus three sigma.

Layout
------

.. image:: replica_core_layout.png

The replica core is drawn in Magic by layout/replica_core.tcl. One bitcell of 3.75 x 3.25 um is drawn once and placed in 16 rows of one column, mirrored in pairs as in an array. Rows 0 to 7 form rbl1 and rows 8 to 15 rbl2, and the replica cells are rows 1 to 6 of each half, between a dummy row on either side. INV1 and the first driver stage sit against the column, each behind an identical strap with its precharge device, and the other two driver stages are packed beside the second half. The core covers 762 um2. The rest of the macro is not drawn.
