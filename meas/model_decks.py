import re

STDCELLS = "{pdk_root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def preamble(title, header, netlist, pdk_root, extra=()):
    lines = [title, f".include {header}", f".include {netlist}", f".include {STDCELLS.format(pdk_root=pdk_root)}"]
    lines += [f".include {path}" for path in extra]
    return "\n".join(lines) + "\n"


def control(analysis, saves=()):
    save = f"save {' '.join(saves)}\n" if saves else ""
    return f".control\nset num_threads=1\n{save}{analysis}\n.endc\n.end\n"


TRIP = """
Vvddp vddp 0 {vdd}
Vin in 0 0
Xinv1 in inv1_out vddp 0 rbl_inverter
Xdriver in driver_out vddp 0 sae_driver
Xinv1_load inv1_out 0 cparasitic c=5f
Xdriver_load driver_out 0 cparasitic c=5f

.meas dc inv1_trip_v when v(inv1_out)='vdd/2' fall=1
.meas dc driver_trip_v when v(driver_out)='vdd/2' cross=1
"""


def read_path(inv1_trip, driver_trip):
    # every cell starts stored, alternating down each column
    states = []
    for word in range(16):
        for column in range(2):
            one = (word + column) % 2
            states.append(f".ic v(xcolumn{column}.q{word})={'{vdd}' if one else 0} "
                          f"v(xcolumn{column}.qb{word})={0 if one else '{vdd}'}")
    states = "\n".join(states)
    return f"""
Vvdd vdd 0 {{vdd}}
Vvddp vddp 0 {{vdd}}
Vdriver vdrv 0 {{vdd}}
.param inv1_trip={inv1_trip:.6g} driver_trip={driver_trip:.6g}

* precharge released at 1 ns, wordlines at 1.2 ns, latches cleared before
Vpre pre_src 0 PWL(0 0 1.0n 0 1.1n {{vdd}})
Xdrv_pre pre_n pre_src vdrv 0 sg13g2_buf_4
Vrst rst_src 0 PWL(0 0 0.5n 0 0.6n {{vdd}})
Xdrv_rst rst_n rst_src vdrv 0 sg13g2_buf_4
Ven en_src 0 PWL(0 0 1.2n 0 1.3n {{vdd}})
Xdrv_wl_en wl_en en_src vdrv 0 sg13g2_buf_4
Xdrv_rwl_en rwl_en en_src vdrv 0 sg13g2_buf_4

* word 0 through the decoder and rwl1 through the replica wordline path
Xdecoder 0 vddp 0 vddp 0 vddp 0 vddp wl_en 0 sae sae_n
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp 0 decoder
Xwire_wl_en wl_en 0 cparasitic c=4f
Xrwl rwl1 rwl_en 0 sae_n vddp 0 replica_wordline
Xwire_wl0 wl0 0 cparasitic c=21f

Xreplica rwl1 pre_n sae vdd vddp 0 replica_core

* word 0 holds 0 in column 0 and 1 in column 1
Xcolumn0 bl0 blb0 wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n 0 0 vdd vddp 0 column
Xcolumn1 bl1 blb1 wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n 0 0 vdd vddp 0 column
Xsense bl0 blb0 bl1 blb1 vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp
+ sae rst_n q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 done vddp 0 sense_row
{states}

* output isolation gate and the load of a macro output
Xiso1 dout1 q1 vdd vdd 0 sg13g2_and2_1
Xload_dout1 load_dout1 dout1 vdrv 0 sg13g2_buf_1
Xwire_dout1 dout1 0 cparasitic c=15f

.meas tran t_rwl1 when v(rwl1)='vdd/2' rise=1 td=1.2n
.meas tran t_rbl1_high when v(xreplica.rbl1)='inv1_trip+0.05' fall=1 td=1.2n
.meas tran t_rbl1_trip when v(xreplica.rbl1)='inv1_trip' fall=1 td=1.2n
.meas tran t_rbl1_low when v(xreplica.rbl1)='inv1_trip-0.05' fall=1 td=1.2n
.meas tran t_rwl2 when v(xreplica.rwl2)='vdd/2' rise=1 td=1.2n
.meas tran t_rbl2_high when v(xreplica.rbl2)='driver_trip+0.05' fall=1 td=1.2n
.meas tran t_rbl2_trip when v(xreplica.rbl2)='driver_trip' fall=1 td=1.2n
.meas tran t_rbl2_low when v(xreplica.rbl2)='driver_trip-0.05' fall=1 td=1.2n
.meas tran t_sae when v(sae)='vdd/2' rise=1 td=1.2n
.meas tran t_q1 when v(q1)='vdd/2' rise=1 td=1.2n
.meas tran t_dout1 when v(dout1)='vdd/2' rise=1 td=1.2n
.meas tran t_bl_high when v(bl0)='vdd-0.02' fall=1 td=1.2n
.meas tran t_bl_low when v(bl0)='vdd-0.08' fall=1 td=1.2n
.meas tran bl_high_at_sae find v(blb0) when v(sae)='vdd/2' rise=1 td=1.2n
.meas tran bl_low_at_sae find v(bl0) when v(sae)='vdd/2' rise=1 td=1.2n
.meas tran rbl1_slope param='0.1/(t_rbl1_low-t_rbl1_high)'
.meas tran rbl2_slope param='0.1/(t_rbl2_low-t_rbl2_high)'
.meas tran bl_slope param='0.06/(t_bl_low-t_bl_high)'
.meas tran t_inv1 param='t_rwl2-t_rbl1_trip'
.meas tran t_driver param='t_sae-t_rbl2_trip'
.meas tran t_sense param='t_q1-t_sae'
.meas tran t_out param='t_dout1-t_q1'
.meas tran t_rwl1_to_sae param='t_sae-t_rwl1'
.meas tran dv_at_sae param='bl_high_at_sae-bl_low_at_sae'
"""


READ_PATH_SAVES = ["v(rwl1)", "v(xreplica.rbl1)", "v(xreplica.rwl2)", "v(xreplica.rbl2)", "v(sae)", "v(q1)",
                   "v(dout1)", "v(bl0)", "v(blb0)"]


def cells(count):
    lines = ["""
Vvdd vdd 0 {vdd}
Vdriver vdrv 0 {vdd}
Vwl wl_src 0 PWL(0 0 1.0n 0 1.1n {vdd})
"""]
    # one wordline buffer for every 16 cells, as a row has
    for group in range((count + 15) // 16):
        lines.append(f"Xdrv_wl{group} wl{group} wl_src vdrv 0 sg13g2_buf_4")
        lines.append(f"Xwire_wl{group} wl{group} 0 cparasitic c=14f")
    # the bitline sources serve as ammeters
    for index in range(count):
        lines.append(f"Vbl{index} bl{index} 0 {{vdd}}")
        lines.append(f"Xcell{index} bl{index} vdd wl{index // 16} q{index} qb{index} vdd 0 bitcell")
        lines.append(f".ic v(q{index})=0 v(qb{index})={{vdd}}")
        lines.append(f".meas tran cell_amps{index} avg i(Vbl{index}) from=2.5n to=3n")
    return "\n".join(lines) + "\n"


def subcircuit(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise ValueError(f"no .subckt {name} in the netlist")
    return match.group(0)


def held_cell(netlist):
    """The bitcell's access transistors alone, as bitcell_held."""
    # With q and qb on supplies the four latch transistors lie between ideal
    # sources and load no floating node, so only the devices on bl or blb stay.
    lines = subcircuit(netlist, "bitcell").splitlines()
    ports = lines[0].split()[2:]
    if ports[:2] != ["bl", "blb"] or len(ports) != 7:
        raise ValueError(f"bitcell ports {' '.join(ports)}, expected bl blb wl q qb VDD VSS")
    access = [line for line in lines[1:] if line[:1].upper() in ("X", "M") and {"bl", "blb"} & set(line.split()[1:])]
    if len(access) != 2:
        raise ValueError(f"{len(access)} bitcell devices on bl or blb, expected the two access transistors")
    return "\n".join([f".subckt bitcell_held {' '.join(ports)}"] + access + [".ends"]) + "\n"


def held_column(text, netlist):
    """The array column of spice/column.spice with each cell's storage nodes on its own supply pins."""
    # The bitline sees a cell only through its off pass gates, so a held cell
    # loads it as a stored one. Cells left bistable need an initial condition
    # each, which makes the operating point of a deck of 32 columns about ten
    # times slower.
    match = re.search(r"^\.subckt\s+column\s.*?^\.ends\b", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise ValueError("no .subckt column in the column netlist")
    lines = []
    cells = 0
    for line in match.group(0).splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            line = " ".join([words[0], "column_held"] + words[2:])
        elif words and words[-1].lower() == "bitcell":
            if len(words) != 9:
                raise ValueError(f"bitcell instance with {len(words) - 2} pins: {line}")
            vdd, vss = words[6], words[7]
            words[4:6] = [vdd, vss] if cells % 2 else [vss, vdd]
            words[-1] = "bitcell_held"
            line = " ".join(words)
            cells += 1
        lines.append(line)
    if not cells:
        raise ValueError("no bitcell in the column")
    return "\n".join(lines) + "\n\n" + held_cell(netlist)


def sense_offsets(offsets_v, sample_ns):
    lines = ["""
Vvdd vdd 0 {vdd}
Vvddp vddp 0 {vdd}
Vdriver vdrv 0 {vdd}
Vrst rst_src 0 PWL(0 0 0.1n 0 0.2n {vdd})
Xdrv_rst rst_n rst_src vdrv 0 sg13g2_buf_4
Vsae sae_src 0 PWL(0 0 0.5n 0 0.6n {vdd})
Vset set_src 0 PWL(0 0 0.25n 0 0.35n {vdd})
Xdrv_set set set_src vdrv 0 sg13g2_buf_4
Xdrv_set_n set_n set_src vdrv 0 sg13g2_inv_4
"""]
    for group in range((len(offsets_v) + 15) // 16):
        lines.append(f"Xdrv_sae{group} sae{group} sae_src vdrv 0 sg13g2_buf_4")
        lines.append(f"Xwire_sae{group} sae{group} 0 cparasitic c=10f")

    # the higher input starts at vdd and the other is lowered by the differential,
    # as on a precharged bitline pair when sae rises
    for index, dv in enumerate(offsets_v):
        lines.append(f"Vbl{index} bl_src{index} 0 {{vdd-({max(-dv, 0.0):.6e})}}")
        lines.append(f"Vblb{index} blb_src{index} 0 {{vdd-({max(dv, 0.0):.6e})}}")
        lines.append(f"Xsa{index} bl{index} blb{index} sae{index // 16} rst_n q{index} done{index} vddp 0 sense_amp")
        lines.append(f"Xload{index} out{index} q{index} vddp vddp 0 sg13g2_and2_1")
        lines.append(f".meas tran q_volts{index} find v(q{index}) at={sample_ns:g}n")
        lines.append(f".meas tran done_volts{index} find v(done{index}) at={sample_ns:g}n")

    # Each input floats on a column of the array, wordlines low, precharge and
    # write driver off, so that the amplifier's kickback moves its bitlines as
    # in a read. Minimum transmission gates set the levels, low ones too in the
    # wide search, and open before sae. They follow the amplifiers in the deck,
    # so that the amplifiers draw the same mismatch as with fixed inputs.
    for index in range(len(offsets_v)):
        for line in ("bl", "blb"):
            node, source = f"{line}{index}", f"{line}_src{index}"
            lines.append(f"Xset_p_{node} {node} set {source} vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1")
            lines.append(f"Xset_n_{node} {node} set_n {source} 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1")
        lines.append(f"Xcolumn{index} bl{index} blb{index} {' '.join(['0'] * 16)} vddp 0 0 vdd vddp 0 column_held")
    return "\n".join(lines) + "\n"
