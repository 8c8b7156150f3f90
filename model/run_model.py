#!/usr/bin/env python3
"""Model bench: block runs at the run's corner, the model in Icarus, one transistor access."""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_figures as figures  # noqa: E402

ROOT = Path.cwd()
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELL = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LOGIC = ROOT / "build/logic/leoretain_ctrl.spice"
MACRO = ROOT / "macro/leoretain.spice"
BLOCKS = ["wl_driver", "precharge", "write_driver", "sense_amp", "sense_timing", "lector_cell"]

# needed read swing, from the read margin budget
DV_SENSE_MV = 285.0
# second leakage run, above the run's temperature, for the slope
LEAK_STEP_C = 20.0
COLUMNS = 16
ROWS = 16


class BenchError(Exception):
    pass


def environment():
    try:
        return {
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "corner": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            # make half-step runs the bench with step_scale at 0.5
            "step_scale": float(os.environ.get("SIGNOFF_STEP_SCALE", os.environ.get("SIGNOFF_step_scale", "1"))),
        }
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; the bench runs under signoff") from None


def includes(env):
    lines = [f".include {env['header']}", f".include {env['netlist']}"]
    lines += [f".include {ROOT / 'cells' / (block + '.spice')}" for block in BLOCKS]
    lines.append(f".include {STDCELL}")
    return lines


def wire_loads(nets):
    """The macro top level's estimated wire loads on the nets named."""
    loads = []
    for line in MACRO.read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0].startswith("cw_") and fields[1] in nets:
            loads.append(f"{fields[0]} {fields[1]} 0 {fields[3]}")
    return loads


def run_ngspice(env, name, lines):
    deck = env["dir"] / f"{name}.sp"
    log = env["dir"] / f"{name}.log"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(
        ["ngspice", "-b", deck.name, "-o", log.name],
        cwd=env["dir"],
        env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"),
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
        check=False,
    )
    text = log.read_text() if log.exists() else ""
    if result.returncode != 0:
        raise BenchError(f"ngspice {name} exited with {result.returncode}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "timestep too small" in lowered:
            raise BenchError(f"ngspice {name}: {line.strip()}")
        if "transient op started" in lowered or "gmin stepping failed" in lowered:
            raise BenchError(f"ngspice {name}: operating point failed ({line.strip()})")
    return text


def write_spiceinit(env):
    kit = (PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text()
    (env["dir"] / ".spiceinit").write_text(kit + "\nset num_threads=1\n")


def cell_state_ic(instance, value_of):
    """Every cell's state, the replica row's too, since a free latch can settle at its metastable point."""
    lines = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            q = value_of(row, column)
            node = f"{instance}.xcell_{row}_{column}"
            lines.append(f".ic v({node}_q)={{vdd*{q}}} v({node}_qb)={{vdd*{1 - q}}}")
    for column in range(COLUMNS):
        lines.append(f".ic v({instance}.xrep_{column}_q)=0 v({instance}.xrep_{column}_qb)={{vdd}}")
    return lines


# logic read path

def kit_pins():
    pins = {}
    for line in STDCELL.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    return pins


def logic_instances(netlist):
    """(name, output, inputs, cell, nets) of every kit cell in the synthesised logic."""
    pins = kit_pins()
    text = Path(netlist).read_text().replace("\n+", " ")
    ports = set()
    cells = []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            ports = set(fields[2:])
        elif fields[0].lower().startswith("x") and fields[-1] in pins:
            cell = fields[-1]
            nets = dict(zip(pins[cell], fields[1:-1]))
            outputs = [pin for pin in pins[cell] if pin in ("X", "Y", "Q", "L_HI", "L_LO")]
            if len(outputs) != 1:
                continue
            inputs = [nets[pin] for pin in pins[cell] if pin not in outputs + ["VDD", "VSS"]]
            cells.append((fields[0], nets[outputs[0]], inputs, cell, fields[1:-1]))
    if not cells:
        raise BenchError(f"no kit cells found in {netlist}")
    return ports, cells


def read_path_lines(netlist=LOGIC):
    """Kit cells from read_go to sae, samp and the row enables, plus pre_b's buffer.

    The path is traced in the synthesised netlist, so a change in the logic's
    delay line reaches the model's sense delay.
    """
    ports, cells = logic_instances(netlist)
    drivers = {output: (name, inputs, cell, nets) for name, output, inputs, cell, nets in cells}
    tie_high = {output for name, output, inputs, cell, nets in cells if cell == "sg13g2_tiehi"}
    if "read_go" not in drivers or "pre_b" not in drivers:
        raise BenchError("read_go or pre_b has no driver in the logic netlist")

    reached = {"read_go"}
    chosen = []
    grew = True
    while grew:
        grew = False
        for name, output, inputs, cell, nets in cells:
            if name in (entry[0] for entry in chosen) or not reached.intersection(inputs):
                continue
            chosen.append((name, output, inputs, cell, nets))
            if output not in ports and output not in reached:
                reached.add(output)
            grew = True
    if "sae" not in {entry[1] for entry in chosen}:
        raise BenchError("sae is not reached from read_go in the logic netlist")

    def tie(net):
        if net in reached:
            return net
        if net == "row_select_0" or net in tie_high:
            return "vddd"
        if net.startswith("row_select_"):
            return "vss"
        raise BenchError(f"no tie for {net} on the read path")

    lines = ["* the logic's read path, traced from read_go"]
    for name, output, inputs, cell, nets in chosen:
        lines.append(" ".join([name] + [net if net in (output, "vddd", "vss") else tie(net) for net in nets] + [cell]))

    # drivers of read_go and pre_b, first input from the stimulus, the rest tied high
    for net, stimulus in (("read_go", "go_in"), ("pre_b", "pre_in")):
        name, inputs, cell, nets = drivers[net]
        mapped = []
        first = True
        for pin_net in nets:
            if pin_net in inputs:
                mapped.append(stimulus if first else "vddd")
                first = False
            else:
                mapped.append(pin_net)
        lines.append(" ".join([name] + mapped + [cell]))
    return lines


def read_path_deck(env):
    """Word-line delay, sense delay, latch time and the read charges."""
    half = env["vdd"] / 2
    lines = ["read_path: logic read path, word-line drivers on the extracted array, sense amplifiers"]
    lines += includes(env)
    lines += [
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vdd}",
        "vss vss 0 0",
        "vwl vwl 0 {vdd}",
        "vsense vsense 0 {vdd}",
        "vpre vpre 0 {vdd}",
        "vvref vref_source 0 {vdd-0.15}",
        "rvref vref_source vref 1k",
        "cvref vref 0 1p",
        "",
        "* read_go high from 1 ns to 3 ns, pre_b rises at 1 ns",
        "vgo go_n 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd})",
        "xgo go_in go_n vddd 0 sg13g2_inv_1",
        "vpre_in pre_n 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)",
        "xpre_in pre_in pre_n vddd 0 sg13g2_inv_1",
    ]
    lines += read_path_lines()

    # rows, the replica and the array, bitlines held at vdda
    lines.append("")
    lines.append("* word-line drivers and the extracted array")
    for row in range(ROWS):
        lines.append(f"xwl_{row} vss ren_row_{row} wwl_{row} rwl_{row} vwl vss wl_driver")
    lines.append("xwl_rep vss rep_ren rep_wwl rep_rwl vwl vss wl_driver")
    word_lines = " ".join(f"wwl_{row}" for row in range(ROWS)) + " " + " ".join(f"rwl_{row}" for row in range(ROWS))
    lines.append(f"xarray {word_lines} " + " ".join(["vdda"] * (3 * COLUMNS)) + " rep_wwl rep_rwl vdda vdda vss bitcell_array")
    lines += cell_state_ic("xarray", lambda row, column: 0 if column < COLUMNS // 2 else 1)

    # sense amplifiers, columns 0 to 7 read 1 and 8 to 15 read 0 at the needed swing
    lines.append("")
    lines.append("* sense amplifiers, rbl held at vdd or the needed swing below it")
    lines.append("xtiming samp sae iso_b pre_b_latch tail_on head_b vdd_out vsense vss sense_timing")
    for column in range(COLUMNS):
        level = "{vdd}" if column < COLUMNS // 2 else f"{{vdd-{DV_SENSE_MV / 1000}}}"
        lines.append(f"vrbl_{column} rbl_{column} 0 {level}")
        lines.append(f"xsa_{column} iso_b pre_b_latch tail_on head_b rbl_{column} vref sa_q{column} sa_qb{column} vdd_out vsense vss sense_amp")
        lines.append(f"xload_q{column} load_q{column} sa_q{column} vddd vss sg13g2_inv_1")
        lines.append(f"xload_qb{column} load_qb{column} sa_qb{column} vddd vss sg13g2_inv_1")

    lines.append("")
    lines.append("* precharge gates on pre_b")
    for column in range(COLUMNS):
        lines.append(f"xpre_{column} pre_b pre_bl{column} pre_blb{column} pre_rbl{column} vpre precharge")
        for net in ("bl", "blb", "rbl"):
            lines.append(f"vpre_{net}{column} pre_{net}{column} 0 {{vdd}}")
    nets = {"samp", "sae", "iso_b", "pre_b_latch", "tail_on", "head_b", "vdd_out", "pre_b"}
    nets |= {f"sa_q{column}" for column in range(COLUMNS)}
    lines.append("* wire loads as in the macro top level")
    lines += wire_loads(nets)

    outputs = " ".join(f"sa_q{column} sa_qb{column}" for column in range(COLUMNS))
    lines += [
        "",
        ".option klu",
        ".control",
        "set num_threads=1",
        f"save ren_row_0 rwl_0 sae pre_b vwl#branch vsense#branch {outputs}",
        "* a latch resolves in tens of ps, so the step is bounded by 10 ps",
        f"tran 10p 9n 0 {10 * env['step_scale']:g}p",
        f"meas tran t_ren when v(ren_row_0)={half} rise=1",
        f"meas tran t_rwl when v(rwl_0)={half} rise=1",
        f"meas tran t_sae when v(sae)={half} rise=1",
        f"meas tran t_sae_fall when v(sae)={half} fall=1",
        f"meas tran t_pre_low when v(pre_b)={0.1 * env['vdd']} rise=1",
        f"meas tran t_pre_high when v(pre_b)={0.9 * env['vdd']} rise=1",
        "meas tran q_wl integ vwl#branch from=0.5n to=9n",
        "meas tran q_sense integ vsense#branch from=0.5n to=9n",
        "let t_latched = 0",
    ]
    for column in range(COLUMNS):
        node = f"sa_q{column}" if column < COLUMNS // 2 else f"sa_qb{column}"
        lines += [
            f"meas tran t_q{column} when v({node})={half} rise=1",
            f"let t_latched = (t_latched + t_q{column} + abs(t_latched - t_q{column})) / 2",
        ]
    lines += [
        "let t_wl_ns = (t_rwl - t_ren) * 1e9",
        "let t_sense_delay_ns = (t_sae - t_ren) * 1e9",
        "let t_latch_ns = (t_latched - t_sae) * 1e9",
        "let t_pre_ns = (t_pre_high - t_pre_low) * 1e9",
        "let q_wl_fc = -q_wl * 1e15",
        "let q_sense_fc = -q_sense * 1e15",
        "let sae_fall_ns = t_sae_fall * 1e9",
        "echo \"t_wl_ns = $&t_wl_ns\"",
        "echo \"t_sense_delay_ns = $&t_sense_delay_ns\"",
        "echo \"t_latch_ns = $&t_latch_ns\"",
        "echo \"t_pre_ns = $&t_pre_ns\"",
        "echo \"q_wl_fc = $&q_wl_fc\"",
        "echo \"q_sense_fc = $&q_sense_fc\"",
        "echo \"sae_fall_ns = $&sae_fall_ns\"",
        "rusage time",
        ".endc",
        ".end",
    ]
    text = run_ngspice(env, "read_path", lines)
    found = figures.parse_figures(text, ["t_wl_ns", "t_sense_delay_ns", "t_latch_ns", "t_pre_ns", "q_wl_fc", "q_sense_fc", "sae_fall_ns"])

    # the sense charge is counted to 9 ns and needs the reset after sae to be over
    if found["sae_fall_ns"] > 7.0:
        raise BenchError(f"sae falls at {found['sae_fall_ns']:.2f} ns, too late for the 9 ns read-path run")
    return found


def capacitance_deck(env):
    """Line capacitances of column 0 and row 0 on the extracted array, from ramps."""
    vdd = env["vdd"]
    swing = DV_SENSE_MV / 1000
    # net, start level, end level, ramp start in ns
    ramps = [("rbl_0", vdd, vdd - swing, 1), ("bl_0", vdd, 0.0, 3), ("rwl_0", 0.0, vdd, 5), ("wwl_0", 0.0, vdd, 7)]
    lines = ["capacitance: read bitline, bitline and word lines of the extracted array, with the column blocks"]
    lines += includes(env)
    lines += ["vdda vdda 0 {vdd}", "vss vss 0 0"]
    ramped = {net for net, *_ in ramps}
    for net, start, end, at in ramps:
        lines.append(f"v{net} {net} 0 pwl(0 {start} {at}n {start} {at + 1}n {end})")
    nets = []
    for kind in ("wwl", "rwl"):
        nets += [f"{kind}_{row}" for row in range(ROWS)]
    for kind in ("bl", "blb", "rbl"):
        nets += [f"{kind}_{column}" for column in range(COLUMNS)]
    for net in nets:
        if net in ramped:
            continue
        level = "0" if "wl" in net else "{vdd}"
        lines.append(f"v{net} {net} 0 {level}")
    lines.append("xarray " + " ".join(nets) + " vss vss vdda vdda vss bitcell_array")
    lines += cell_state_ic("xarray", lambda row, column: 0 if column < COLUMNS // 2 else 1)

    # column 0's own blocks, in their state while the line moves
    lines += [
        "* column 0: precharge off, write driver off, sense input open",
        "xpre_0 vdda bl_0 blb_0 rbl_0 vdda precharge",
        "xwd_0 vss vss vss bl_0 blb_0 vss write_driver",
        "vvref vref 0 {vdd-0.15}",
        "xsa_0 vss vdda vss vdda rbl_0 vref sa_q0 sa_qb0 vss vdda vss sense_amp",
        "xload_q0 load_q0 sa_q0 vdda vss sg13g2_inv_1",
        "xload_qb0 load_qb0 sa_qb0 vdda vss sg13g2_inv_1",
        ".option klu",
        ".control",
        "set num_threads=1",
        "save " + " ".join(f"v{net}#branch" for net in ramped),
        "tran 10p 9n 0 20p",
    ]
    for net, start, end, at in ramps:
        lines += [
            f"meas tran q_{net} integ v{net}#branch from={at - 0.2}n to={at + 1.5}n",
            f"let c_{net}_ff = abs(q_{net} / {end - start}) * 1e15",
            f"echo \"c_{net}_ff = $&c_{net}_ff\"",
        ]
    lines += ["rusage time", ".endc", ".end"]
    text = run_ngspice(env, "capacitance", lines)
    return figures.parse_figures(text, [f"c_{net}_ff" for net, *_ in ramps])


def read_current_deck(env):
    """Read current of one lector_cell holding 0, rbl half way through its swing."""
    lines = ["read_current: one lector_cell holding 0, read word line up"]
    lines += includes(env)
    lines += [
        "vdd vdd 0 {vdd}",
        f"vrbl rbl 0 {{vdd-{DV_SENSE_MV / 2000}}}",
        "xcell 0 vdd vdd vdd rbl vdd 0 0 lector_cell",
        ".ic v(xcell.q)=0 v(xcell.qb)={vdd}",
        ".control",
        "set num_threads=1",
        "save vrbl#branch xcell.q xcell.qb",
        "tran 10p 2n",
        "meas tran i_rbl avg vrbl#branch from=1n to=2n",
        "meas tran q_low find v(xcell.q) at=2n",
        "let i_read_ua = -i_rbl * 1e6",
        "let q_low_mv = q_low * 1e3",
        "echo \"i_read_ua = $&i_read_ua\"",
        "echo \"q_low_mv = $&q_low_mv\"",
        ".endc",
        ".end",
    ]
    text = run_ngspice(env, "read_current", lines)
    found = figures.parse_figures(text, ["i_read_ua", "q_low_mv"])
    if found["q_low_mv"] > 0.1 * env["vdd"] * 1000:
        raise BenchError(f"read cell lost its 0, q at {found['q_low_mv']:.1f} mV")
    return found


def periphery_leakage_deck(env):
    """Retention current of one of each periphery block, at two temperatures."""
    lines = ["periphery_leakage: one block of each kind in its retention bias on a supply of its own"]
    lines += includes(env)
    lines += [
        "vddd vddd 0 {vdd}",
        "vss vss 0 0",
        "vvref vref 0 {vdd-0.15}",
        "vwl leak_wl 0 {vdd}",
        "xwl vss vss wl_wwl wl_rwl leak_wl vss wl_driver",
        "* the write driver leaks from the precharged bitlines",
        "vwd leak_wd 0 {vdd}",
        "xwd vss vss vss leak_wd leak_wd vss write_driver",
        "vpre leak_pre 0 {vdd}",
        "xpre vss leak_pre leak_pre leak_pre leak_pre precharge",
        "vtiming leak_timing 0 {vdd}",
        "xtiming vss vss iso_b pre_b_latch tail_on head_b vdd_out leak_timing vss sense_timing",
        "vsa leak_sa 0 {vdd}",
        "vsa_rbl sa_rbl 0 {vdd}",
        "xsa iso_b pre_b_latch tail_on head_b sa_rbl vref sa_q sa_qb vdd_out leak_sa vss sense_amp",
        "xload_q load_q sa_q vddd vss sg13g2_inv_1",
        "xload_qb load_qb sa_qb vddd vss sg13g2_inv_1",
        ".control",
        "set num_threads=1",
    ]
    for step, temp in enumerate((env["temp"], env["temp"] + LEAK_STEP_C)):
        lines.append(f"option temp={temp}")
        lines.append("op")
        for block in ("wl", "wd", "pre", "timing", "sa"):
            lines += [f"let i_{block}_{step}_na = -i(v{block}) * 1e9", f"echo \"i_{block}_{step}_na = $&i_{block}_{step}_na\""]
    lines += [".endc", ".end"]
    text = run_ngspice(env, "periphery_leakage", lines)
    names = [f"i_{block}_{step}_na" for block in ("wl", "wd", "pre", "timing", "sa") for step in (0, 1)]
    return figures.parse_figures(text, names)


def array_leakage_deck(env):
    """Array current in retention at the settled footed ground, from a DC sweep.

    The plain operating point of the array with the footer off does not
    converge, so the cells' ground is held by a source and swept, and the
    settled level is where that source carries no current. The high node of
    every cell is tied to vdda, where a settled cell holds it.
    """
    lines = ["array_leakage: extracted array in retention, all 0 and all 1, footed ground swept"]
    lines += includes(env)
    lines += ["vss vss 0 0"]
    word_lines = " ".join(["vss"] * (2 * ROWS))
    bitlines = " ".join(["array_vdd{s}"] * (3 * COLUMNS))
    for state in (0, 1):
        lines.append(f"varray{state} array_vdd{state} 0 {{vdd}}")
        lines.append(f"xarray{state} {word_lines} {bitlines.format(s=state)} vss vss vss array_vdd{state} vss bitcell_array")
        lines.append(f"vground{state} xarray{state}.vgnd 0 0.1")
        high = "qb" if state == 0 else "q"
        for row in range(ROWS):
            for column in range(COLUMNS):
                lines.append(f"vhold{state}_{row}_{column} array_vdd{state} xarray{state}.xcell_{row}_{column}_{high} 0")
        # Left free, the replica cells found a DC solution at their
        # metastable point that drew 17.5 uA at tt, 27 C.
        for column in range(COLUMNS):
            lines.append(f"vhold{state}_rep_{column} array_vdd{state} xarray{state}.xrep_{column}_qb 0")
    lines += [".option klu", ".control", "set num_threads=1", "save varray0#branch varray1#branch vground0#branch vground1#branch"]
    for step, temp in enumerate((env["temp"], env["temp"] + LEAK_STEP_C)):
        lines.append(f"option temp={temp}")
        for state in (0, 1):
            lines += [
                f"dc vground{state} 0 0.3 0.005",
                "let ground = -1",
                f"meas dc ground when i(vground{state})=0 cross=1",
                f"meas dc i_array find i(varray{state}) when i(vground{state})=0 cross=1",
                "if (ground le 0) or (ground ge 0.3)",
                f"  echo \"error: no settled footed ground below 0.3 V, state {state}\"",
                "end",
                f"let vgnd_{state}_{step}_v = ground",
                f"let i_array_{state}_{step}_na = -i_array * 1e9",
                f"echo \"vgnd_{state}_{step}_v = $&vgnd_{state}_{step}_v\"",
                f"echo \"i_array_{state}_{step}_na = $&i_array_{state}_{step}_na\"",
            ]
    lines += ["rusage time", ".endc", ".end"]
    text = run_ngspice(env, "array_leakage", lines)
    names = [f"{kind}_{state}_{step}{unit}" for kind, unit in (("vgnd", "_v"), ("i_array", "_na")) for state in (0, 1) for step in (0, 1)]
    return figures.parse_figures(text, names)


def transistor_access(env):
    """One read on the whole macro with the extracted array, as the read_access bench runs it."""
    source = (ROOT / "benches/read_access.sp").read_text().replace("$ROOT", str(ROOT)).splitlines()
    lines = ["transistor_access: whole macro, logic as transistors, extracted array"]
    lines += includes(env)
    lines += [f".param step_scale={env['step_scale']:g}" if line.startswith(".param step_scale=") else line
              for line in source[1:]]
    text = run_ngspice(env, "transistor_access", lines)
    found = figures.parse_figures(text, ["t_access_ns", "columns_not_latched", "t_sae_ns"])
    if found["columns_not_latched"] != 0:
        raise BenchError("a column did not latch in the transistor access")
    return found


def run_icarus(env, parameters):
    """Model in Icarus at the measured parameters, with a write and a read of one word."""
    overrides = ",\n".join(f"      .{name}({value:.6g})" for name, value in parameters.items())
    top = f"""`timescale 1ps / 1ps
// Generated by model/run_model.py at corner {env['corner']}.
module model_top;
  logic pre_b = 0, wen = 0, samp = 0, sae = 0, foot = 1, rep_wen = 0, rep_ren = 0;
  logic [15:0] wd = 0, wdb = 0, wen_row = 0, ren_row = 0;
  wire [15:0] sa_q;
  wire pre_fb, rep_wwl, rep_rwl;
  realtime enable;

  leoretain_model #(
{overrides}
  ) dut (.*);

  initial #1000000 begin
    $display("error: the model read nothing");
    $finish;
  end

  initial begin
    #1000 pre_b = 1;
    #2000 wen = 1; wd = 16'h00ff; wdb = 16'hff00; wen_row[5] = 1; rep_wen = 1;
    #5000 wen_row = 0; rep_wen = 0; wen = 0; wd = 0; wdb = 0;
    #2000 pre_b = 0;
    #5000 pre_b = 1;
    #2000 ren_row[5] = 1; rep_ren = 1; samp = 1; sae = 1; enable = $realtime;
    @(sa_q);
    $display("event_access_ns = %.6f", ($realtime - enable) / 1000.0);
    $display("event_read_ok = %0d", sa_q === 16'h00ff);
    $display("model_access_ns = %.6f", dut.access_ns);
    $display("read_energy_pj = %.6f", dut.read_energy_pj);
    $display("write_energy_pj = %.6f", dut.write_energy_pj);
    $display("model_retention_ua = %.6f", dut.retention_ua);
    $finish;
  end
endmodule
"""
    (env["dir"] / "model_top.sv").write_text(top)
    build = subprocess.run(
        ["iverilog", "-g2012", "-o", "model_top.vvp", str(ROOT / "model/leoretain_model.sv"), "model_top.sv"],
        cwd=env["dir"], capture_output=True, text=True, check=False)
    if build.returncode != 0:
        raise BenchError("iverilog failed: " + build.stderr.strip())
    run = subprocess.run(["vvp", "-n", "model_top.vvp"], cwd=env["dir"], capture_output=True, text=True, check=False)
    (env["dir"] / "model_top.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError("vvp failed: " + run.stderr.strip())
    found = figures.parse_figures(run.stdout, ["event_access_ns", "event_read_ok", "model_access_ns",
                                               "read_energy_pj", "write_energy_pj", "model_retention_ua"])
    if found["event_read_ok"] != 1:
        raise BenchError("the model did not read back the word it wrote")
    return found


def main():
    env = environment()
    env["dir"].mkdir(parents=True, exist_ok=True)
    print(f"model bench at {env['corner']}, step bounds scaled by {env['step_scale']:g}")
    write_spiceinit(env)
    for path in [STDCELL, LOGIC, MACRO] + [ROOT / "cells" / f"{block}.spice" for block in BLOCKS]:
        if not path.exists():
            raise BenchError(f"{path} is missing; run make all first")

    path = read_path_deck(env)
    caps = capacitance_deck(env)
    read = read_current_deck(env)
    periphery = periphery_leakage_deck(env)
    array = array_leakage_deck(env)

    # retention sum at the run's temperature and LEAK_STEP_C above, the worse state
    def total(step):
        worse_array = max(array[f"i_array_0_{step}_na"], array[f"i_array_1_{step}_na"])
        return {
            "I_ARRAY_NA": worse_array,
            "I_WL_DRIVER_NA": periphery[f"i_wl_{step}_na"],
            "I_WRITE_DRIVER_NA": periphery[f"i_wd_{step}_na"],
            "I_PRECHARGE_NA": periphery[f"i_pre_{step}_na"],
            "I_SENSE_TIMING_NA": periphery[f"i_timing_{step}_na"],
            "I_SENSE_AMP_NA": periphery[f"i_sa_{step}_na"],
        }

    def summed(shares):
        return (shares["I_ARRAY_NA"] + 17 * shares["I_WL_DRIVER_NA"] + 16 * shares["I_WRITE_DRIVER_NA"]
                + 16 * shares["I_PRECHARGE_NA"] + shares["I_SENSE_TIMING_NA"] + 16 * shares["I_SENSE_AMP_NA"])

    leak_run, leak_hot = total(0), total(1)
    decade = figures.leakage_decade_c(summed(leak_run), env["temp"], summed(leak_hot), env["temp"] + LEAK_STEP_C)

    vdd = env["vdd"]
    q_wl_drive = path["q_wl_fc"] / 2 - caps["c_rwl_0_ff"] * vdd
    parameters = {
        "VDD_V": vdd,
        "TEMP_C": env["temp"],
        "T_WL_NS": path["t_wl_ns"],
        "T_PRE_NS": path["t_pre_ns"],
        "T_SENSE_DELAY_NS": path["t_sense_delay_ns"],
        "T_LATCH_NS": path["t_latch_ns"],
        "C_RBL_FF": caps["c_rbl_0_ff"],
        "I_READ_UA": read["i_read_ua"],
        "DV_SENSE_MV": DV_SENSE_MV,
        "C_RWL_FF": caps["c_rwl_0_ff"],
        "C_WWL_FF": caps["c_wwl_0_ff"],
        "C_BL_FF": caps["c_bl_0_ff"],
        "Q_SENSE_FC": path["q_sense_fc"],
        "Q_WL_DRIVE_FC": q_wl_drive,
        **leak_run,
        "T_LEAK_C": env["temp"],
        "LEAK_DECADE_C": decade,
    }
    for name, value in parameters.items():
        print(f"{name.lower()} = {value:.6g}")

    model = run_icarus(env, parameters)
    transistor = transistor_access(env)

    check = figures.access_ns(parameters["T_WL_NS"],
                              figures.develop_ns(parameters["C_RBL_FF"], DV_SENSE_MV, parameters["I_READ_UA"]),
                              parameters["T_SENSE_DELAY_NS"], parameters["T_LATCH_NS"])
    if abs(check - model["model_access_ns"]) > 1e-3:
        raise BenchError(f"model access {model['model_access_ns']} ns against {check:.4f} ns from its equation")

    print(f"vgnd_v = {max(array['vgnd_0_0_v'], array['vgnd_1_0_v']):.4g}")
    print(f"model_access_ns = {model['model_access_ns']:.4f}")
    print(f"event_access_ns = {model['event_access_ns']:.4f}")
    print(f"transistor_access_ns = {transistor['t_access_ns']:.4f}")
    print(f"transistor_sense_delay_ns = {transistor['t_sae_ns']:.4f}")
    print(f"read_energy_pj = {model['read_energy_pj']:.4f}")
    print(f"write_energy_pj = {model['write_energy_pj']:.4f}")
    print(f"model_retention_ua = {model['model_retention_ua']:.4f}")
    error = figures.access_error_pct(model["model_access_ns"], transistor["t_access_ns"])
    print(f"access_error_pct = {error:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        sys.exit(1)
