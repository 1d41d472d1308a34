"""Liberty view per corner, from the project's characterisation (:mod:`kanaryflop.libchar`).

File names pair with the kit's: lib/kanaryflop__tt_025C_1v80.lib with
sky130_fd_sc_hd__tt_025C_1v80.lib, and so on. Units are the kit's (ns, pF, V, mA, kohm, nW;
internal power tables are energies in pJ). Every number is written to 4 significant digits.

Also here: a small reader for Liberty text (:func:`parse`), used by the checks to read tables
back from a file, so that what is checked is what a tool reads.
"""
from __future__ import annotations

import ast
import re
from dataclasses import dataclass, field

from kanaryflop.tech import sky130 as tech

DEFAULT_MAX_TRANSITION = 1.5   # ns: the last point of the slew axis


def corner_name(corner: str) -> str:
    """tt -> tt_025C_1v80, ff -> ff_n40C_1v95 (the kit's naming)."""
    t = tech.CORNER_TEMPS[corner]
    temp = f"n{abs(t):02.0f}C" if t < 0 else f"{t:03.0f}C"
    v = tech.CORNER_VDD[corner]
    return f"{corner}_{temp}_{int(v)}v{round((v - int(v)) * 100):02d}"


def file_name(corner: str) -> str:
    return f"{tech.LIBRARY}__{corner_name(corner)}.lib"


def num(x: float) -> str:
    """4 significant digits, no exponent where it can be avoided."""
    v = float(f"{x:.4g}")
    if v == 0:
        return "0"
    s = f"{v:.12f}".rstrip("0").rstrip(".")
    return s if abs(v) >= 1e-6 else f"{v:.4g}"


# --- boolean functions ---------------------------------------------------------------------------

def _expr(node, ops) -> str:
    if isinstance(node, ast.BoolOp):
        op = ops["and"] if isinstance(node.op, ast.And) else ops["or"]
        return op.join(_wrap(v, ops) for v in node.values)
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.Not):
        return ops["not"] + _wrap(node.operand, ops)
    if isinstance(node, ast.BinOp) and isinstance(node.op, ast.BitXor):
        return f"{_wrap(node.left, ops)}{ops['xor']}{_wrap(node.right, ops)}"
    if isinstance(node, ast.Name):
        return node.id
    if isinstance(node, ast.Constant) and node.value in (0, 1, True, False):
        return ops["1"] if node.value else ops["0"]
    raise ValueError(f"unsupported expression: {ast.dump(node)}")


def _wrap(node, ops) -> str:
    s = _expr(node, ops)
    return s if isinstance(node, (ast.Name, ast.Constant)) else f"({s})"


LIBERTY_OPS = {"and": " & ", "or": " | ", "not": "!", "xor": " ^ ", "1": "1", "0": "0"}
VERILOG_OPS = {"and": " & ", "or": " | ", "not": "~", "xor": " ^ ", "1": "1'b1", "0": "1'b0"}


def translate(expr: str, ops: dict) -> str:
    """A Topology function (Python boolean syntax) in Liberty or Verilog syntax."""
    return _expr(ast.parse(expr, mode="eval").body, ops)


def evaluate_liberty(func: str, values: dict[str, int]) -> int:
    """Evaluate a Liberty function string (! & | ^, parentheses, ' postfix not, space-free
    names) for one input vector."""
    s = re.sub(r"([A-Za-z_][A-Za-z0-9_]*)'", r"(!\1)", func)
    s = s.replace("!", " not ").replace("&", " and ").replace("|", " or ").replace("*", " and ")
    s = s.replace("+", " or ")
    env = {k: bool(v) for k, v in values.items()}
    return int(bool(eval(s, {"__builtins__": {}}, env)))   # noqa: S307 (operators only)


# --- writer --------------------------------------------------------------------------------------

def _index(vals) -> str:
    return '"' + ", ".join(num(v) for v in vals) + '"'


def _table(name: str, template: str, i1, i2, values, ind: str) -> list[str]:
    rows = [", ".join(num(v) for v in row) for row in values]
    out = [f'{ind}{name} ("{template}") {{',
           f"{ind}    index_1({_index(i1)});", f"{ind}    index_2({_index(i2)});"]
    body = (", \\\n" + ind + "        ").join(f'"{r}"' for r in rows)
    out += [f"{ind}    values({body});", f"{ind}}}"]
    return out


def _templates(shapes: set[tuple[int, int]]) -> list[str]:
    out = []
    for n1, n2 in sorted(shapes):
        idx1 = ", ".join(str(k + 1) for k in range(n1))
        idx2 = ", ".join(str(k + 1) for k in range(n2))
        out += [f'    lu_table_template ("kf_delay_{n1}x{n2}") {{',
                '        variable_1 : "input_net_transition";',
                '        variable_2 : "total_output_net_capacitance";',
                f'        index_1("{idx1}");', f'        index_2("{idx2}");', "    }",
                f'    power_lut_template ("kf_power_{n1}x{n2}") {{',
                '        variable_1 : "input_transition_time";',
                '        variable_2 : "total_output_net_capacitance";',
                f'        index_1("{idx1}");', f'        index_2("{idx2}");', "    }"]
    return out


def _seq_templates(res: dict) -> list[str]:
    """Constraint (related CLK slew x constrained D slew, the kit's ``vio`` layout), 1-D
    min-pulse-width and 1-D input power templates for the sequential cells."""
    n_c = sorted({len(a["index_1"]) for c in res["cells"].values() for a in c["arcs"]
                  if a["kind"] == "constraint" and a["timing_type"] != "min_pulse_width"})
    n_m = sorted({len(a["index_1"]) for c in res["cells"].values() for a in c["arcs"]
                  if a["kind"] == "constraint" and a["timing_type"] == "min_pulse_width"})
    n_p = sorted({len(p["power_index"]) for c in res["cells"].values()
                  for p in c["pins"].values() if "power_index" in p})
    out = []
    for n in n_c:
        idx = ", ".join(str(k + 1) for k in range(n))
        out += [f'    lu_table_template ("kf_constraint_{n}x{n}") {{',
                '        variable_1 : "related_pin_transition";',
                '        variable_2 : "constrained_pin_transition";',
                f'        index_1("{idx}");', f'        index_2("{idx}");', "    }"]
    for n in n_m:
        idx = ", ".join(str(k + 1) for k in range(n))
        out += [f'    lu_table_template ("kf_mpw_{n}") {{',
                '        variable_1 : "related_pin_transition";',
                f'        index_1("{idx}");', "    }"]
    for n in n_p:
        idx = ", ".join(str(k + 1) for k in range(n))
        out += [f'    power_lut_template ("kf_inpower_{n}") {{',
                '        variable_1 : "input_transition_time";',
                f'        index_1("{idx}");', "    }"]
    return out


def render(res: dict, set_clear_form: str = "d_latch") -> str:
    """The Liberty text of one corner's characterisation (libchar.run.characterise);
    ``set_clear_form``: the set/clear latch's group (LATCH_FORMS; lib/ has "d_latch")."""
    corner = res["corner"]
    name = corner_name(corner)
    vdd = res["vdd"]
    shapes = {(len(c["index_1"]), len(c["index_2"])) for c in res["cells"].values()}
    kinds = {c.get("netlist_kind", "rc_extracted") for c in res["cells"].values()}
    on = ("cell\'s R+C extracted layout, " if kinds == {"rc_extracted"}
          else "cell\'s netlist as its cell group states, ")
    L = [f'library ("{tech.LIBRARY}__{name}") {{',
         '    /* kanaryflop: characterised by kanaryflop.libchar from ngspice runs on each ' + on,
         f'       {tech.NGSPICE_LIB.name} corner {corner}, {res["temp"]:g} C, {vdd:g} V. */',
         '    technology ("cmos");',
         '    delay_model : "table_lookup";',
         '    bus_naming_style : "%s[%d]";',
         '    time_unit : "1ns";',
         '    voltage_unit : "1V";',
         '    current_unit : "1mA";',
         '    pulling_resistance_unit : "1kohm";',
         '    leakage_power_unit : "1nW";',
         '    capacitive_load_unit (1, "pf");',
         '    revision : 1.0;',
         '    default_cell_leakage_power : 0;',
         '    default_fanout_load : 1;',
         '    default_inout_pin_cap : 0;',
         '    default_input_pin_cap : 0;',
         '    default_output_pin_cap : 0;',
         '    default_leakage_power_density : 0;',
         f'    default_max_transition : {num(DEFAULT_MAX_TRANSITION)};',
         '    input_threshold_pct_rise : 50;',
         '    input_threshold_pct_fall : 50;',
         '    output_threshold_pct_rise : 50;',
         '    output_threshold_pct_fall : 50;',
         '    slew_lower_threshold_pct_rise : 20;',
         '    slew_lower_threshold_pct_fall : 20;',
         '    slew_upper_threshold_pct_rise : 80;',
         '    slew_upper_threshold_pct_fall : 80;',
         '    slew_derate_from_library : 1;',
         '    nom_process : 1;',
         f'    nom_temperature : {num(res["temp"])};',
         f'    nom_voltage : {num(vdd)};',
         f'    operating_conditions ("{name}") {{',
         '        process : 1;',
         f'        temperature : {num(res["temp"])};',
         f'        voltage : {num(vdd)};',
         '    }',
         f'    default_operating_conditions : "{name}";',
         f'    voltage_map ("VPWR", {num(vdd)});',
         '    voltage_map ("VGND", 0);',
         f'    voltage_map ("VPB", {num(vdd)});',
         '    voltage_map ("VNB", 0);',
         *_templates(shapes), *_seq_templates(res)]
    for cell, c in res["cells"].items():
        if c.get("sequential") in SET_CLEAR:
            L += _set_clear_cell(cell, c, set_clear_form)
        else:
            L += _seq_cell(cell, c) if c.get("sequential") else _cell(cell, c)
    L.append("}")
    return "\n".join(L) + "\n"


# Every cell is marked dont_use: synthesis (ABC, dfflibmap) never maps ordinary logic onto a
# library cell, and the resizer never swaps one in or out (razor_1 -> razor_2), while the
# instances a design names stay, timed as any other (README, Liberty and dont_use).
DONT_USE = "        dont_use : true;"


def _cell(cell: str, c: dict) -> list[str]:
    i1, i2 = c["index_1"], c["index_2"]
    shape = f"{len(i1)}x{len(i2)}"
    leak = c["leakage"]
    L = ["", f'    cell ("{cell}") {{',
         f"        area : {num(c['area'])};", DONT_USE,
         f'        cell_footprint : "{c["footprint"]}";',
         f"        cell_leakage_power : {num(sum(x['power'] for x in leak) / len(leak))};"]
    for x in leak:
        cond = "&".join(p if v else f"!{p}" for p, v in x["state"].items())
        L += ["        leakage_power () {", f"            value : {num(x['power'])};",
              f'            when : "{cond}";', "        }"]
    for pg, typ, bias in (("VPWR", "primary_power", "VPB"), ("VGND", "primary_ground", "VNB"),
                          ("VPB", "nwell", None), ("VNB", "pwell", None)):
        L += [f'        pg_pin ("{pg}") {{', f'            pg_type : "{typ}";',
              f'            voltage_name : "{pg}";']
        if bias:
            L.append(f'            related_bias_pin : "{bias}";')
        else:
            L.append('            physical_connection : "device_layer";')
        L.append("        }")
    for pin in c["inputs"]:
        p = c["pins"][pin]
        L += [f'        pin ("{pin}") {{', '            direction : "input";',
              f"            capacitance : {num(p['capacitance'])};",
              f"            rise_capacitance : {num(p['rise_capacitance'])};",
              f"            fall_capacitance : {num(p['fall_capacitance'])};",
              f"            max_transition : {num(i1[-1])};",
              '            related_power_pin : "VPWR";', '            related_ground_pin : "VGND";']
        if "rise_power" in p:
            L += ["            internal_power () {",
                  '                rise_power ("scalar") {',
                  f'                    values ("{num(p["rise_power"])}");', "                }",
                  '                fall_power ("scalar") {',
                  f'                    values ("{num(p["fall_power"])}");', "                }",
                  "            }"]
        L.append("        }")
    for out in c["outputs"]:
        func = translate(c["function"][out], LIBERTY_OPS)
        L += [f'        pin ("{out}") {{', '            direction : "output";',
              f'            function : "{func}";',
              f"            max_capacitance : {num(c['max_capacitance'])};",
              f"            max_transition : {num(i1[-1])};",
              '            related_power_pin : "VPWR";', '            related_ground_pin : "VGND";',
              '            power_down_function : "(!VPWR + VGND)";']
        for a in c["arcs"]:
            if a["pin"] != out:
                continue
            if a["kind"] != "combinational":
                # sequential kinds (clock-to-Q with timing_type rising_edge, and on input pins
                # setup_rising/hold_rising, recovery/removal, min_pulse_width) get writers here
                raise NotImplementedError(f"{cell}: no Liberty writer for {a['kind']} arcs yet")
            t = a["tables"]
            ind = " " * 16
            L += ["            timing () {", f'                related_pin : "{a["related"]}";',
                  f'                timing_sense : "{a["sense"]}";',
                  '                timing_type : "combinational";']
            for q in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                L += _table(q, f"kf_delay_{shape}", i1, i2, t[q], ind)
            L += ["            }", "            internal_power () {",
                  f'                related_pin : "{a["related"]}";']
            for q in ("rise_power", "fall_power"):
                L += _table(q, f"kf_power_{shape}", i1, i2, t[q], ind)
            L.append("            }")
        L.append("        }")
    L.append("    }")
    return L


# --- sequential cells ----------------------------------------------------------------------------

# The storage of a sequential family as Liberty sees it: the flip-flop (IQ, clocked on the
# rising clock) and, where the family has one, the shadow latch (IS, transparent while CLK = 1);
# the error flag's function in terms of both and of the clock ({clock}: the cell's clock pin).
# The Razor's compare is gated by the clock: ERR is held low while CLK is high (the shadow is
# transparent) and is Q xor S while CLK is low. Its arcs: falling_edge CLK -> ERR (rise only:
# the flag) and rising_edge CLK -> ERR (fall only: the clear).
SEQ_STORAGE = {
    "razor_ff": {"ff": ("IQ", "IQN"), "latch": ("IS", "ISN"), "q": "IQ",
                 "err": "(IQ ^ IS) & !{clock}"},
}


def _pg_pins() -> list[str]:
    L = []
    for pg, typ, bias in (("VPWR", "primary_power", "VPB"), ("VGND", "primary_ground", "VNB"),
                          ("VPB", "nwell", None), ("VNB", "pwell", None)):
        L += [f'        pg_pin ("{pg}") {{', f'            pg_type : "{typ}";',
              f'            voltage_name : "{pg}";']
        if bias:
            L.append(f'            related_bias_pin : "{bias}";')
        else:
            L.append('            physical_connection : "device_layer";')
        L.append("        }")
    return L


def _table1(name: str, template: str, i1, values, ind: str) -> list[str]:
    return [f'{ind}{name} ("{template}") {{', f"{ind}    index_1({_index(i1)});",
            f'{ind}    values("{", ".join(num(v) for v in values)}");', f"{ind}}}"]


def _stateful_header(cell: str, c: dict) -> list[str]:
    """Opening of a sequential or set/clear cell: area, footprint, the netlist it was
    characterised on, leakage (average and per state) and the supply pins."""
    leak = c["leakage"]
    L = ["", f'    cell ("{cell}") {{',
         f"        area : {num(c['area'])};", DONT_USE,
         f'        cell_footprint : "{c["footprint"]}";',
         f"        /* characterised on the {c['netlist_kind'].replace('_', ' ')} netlist */",
         f"        cell_leakage_power : {num(sum(x['power'] for x in leak) / len(leak))};"]
    for x in leak:
        cond = "&".join(p if v else f"!{p}" for p, v in x["state"].items())
        L += ["        leakage_power () {", f"            value : {num(x['power'])};",
              f'            when : "{cond}";', "        }"]
    return L + _pg_pins()


def _seq_cell(cell: str, c: dict) -> list[str]:
    """A sequential cell: ff (and shadow latch) groups, clock-to-output and error-flag arcs,
    setup/hold against both clock edges (the detection window), min pulse widths."""
    st = SEQ_STORAGE[c["sequential"]]
    i1, i2 = c["index_1"], c["index_2"]
    shape = f"{len(i1)}x{len(i2)}"
    clk, data, q, err = c["clock"], c["data"], c["q"], c["err"]
    ind = " " * 16
    L = _stateful_header(cell, c)
    iq, iqn = st["ff"]
    L += [f'        ff ("{iq}", "{iqn}") {{', f'            clocked_on : "{clk}";',
          f'            next_state : "{data}";', "        }"]
    if st.get("latch") and c.get("shadow"):
        isv, isn = st["latch"]
        L += [f'        latch ("{isv}", "{isn}") {{', f'            enable : "{clk}";',
              f'            data_in : "{data}";', "        }"]
    cons = [a for a in c["arcs"] if a["kind"] == "constraint"]
    for pin in c["inputs"]:
        p = c["pins"][pin]
        L += [f'        pin ("{pin}") {{', '            direction : "input";',
              f"            capacitance : {num(p['capacitance'])};",
              f"            rise_capacitance : {num(p['rise_capacitance'])};",
              f"            fall_capacitance : {num(p['fall_capacitance'])};",
              f"            max_transition : {num(i1[-1])};",
              '            related_power_pin : "VPWR";', '            related_ground_pin : "VGND";']
        if pin == clk:
            L.append('            clock : "true";')
        L.append("            internal_power () {")
        if "power_index" in p:
            n = len(p["power_index"])
            for qn in ("rise_power", "fall_power"):
                L += _table1(qn, f"kf_inpower_{n}", p["power_index"], p[qn], ind)
        else:
            for qn in ("rise_power", "fall_power"):
                L += [f'{ind}{qn} ("scalar") {{', f'{ind}    values ("{num(p[qn])}");',
                      f"{ind}}}"]
        L.append("            }")
        for a in cons:
            if a["pin"] != pin:
                continue
            n = len(a["index_1"])
            L += ["            timing () {", f'                related_pin : "{a["related"]}";',
                  f'                timing_type : "{a["timing_type"]}";']
            for qn in ("rise_constraint", "fall_constraint"):
                if a["timing_type"] == "min_pulse_width":
                    L += _table1(qn, f"kf_mpw_{n}", a["index_1"], a["tables"][qn], ind)
                else:
                    L += _table(qn, f"kf_constraint_{n}x{n}", a["index_1"], a["index_2"],
                                a["tables"][qn], ind)
            L.append("            }")
        L.append("        }")
    funcs = {q: st["q"], err: st["err"].format(clock=clk) if st.get("latch") and c.get("shadow")
             else None}
    for out in c["outputs"]:
        L += [f'        pin ("{out}") {{', '            direction : "output";']
        if funcs.get(out):
            L.append(f'            function : "{funcs[out]}";')
        L += [f"            max_capacitance : {num(c['max_capacitance'])};",
              f"            max_transition : {num(i1[-1])};",
              '            related_power_pin : "VPWR";', '            related_ground_pin : "VGND";',
              '            power_down_function : "(!VPWR + VGND)";']
        power = []
        for a in c["arcs"]:
            if a["pin"] != out or a["kind"] == "constraint":
                continue
            t = a["tables"]
            _check_edges(cell, a)
            L += ["            timing () {", f'                related_pin : "{a["related"]}";']
            if a["kind"] == "combinational":
                L += [f'                timing_sense : "{a["sense"]}";',
                      '                timing_type : "combinational";']
                if a.get("when"):
                    L += [f'                when : "{a["when"]}";',
                          f'                sdf_cond : "{a["when"]}";']
            else:
                L.append(f'                timing_type : "{a["kind"]}";')
            for qn in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                if qn in t:
                    L += _table(qn, f"kf_delay_{shape}", i1, i2, t[qn], ind)
            L.append("            }")
            if "rise_power" in t or "fall_power" in t:
                power.append(a)
        for a in power:
            # an arc that moves its output one way only (ERR's falling_edge set) has that
            # edge's energy only
            L += ["            internal_power () {",
                  f'                related_pin : "{a["related"]}";']
            for qn in ("rise_power", "fall_power"):
                if qn in a["tables"]:
                    L += _table(qn, f"kf_power_{shape}", i1, i2, a["tables"][qn], ind)
            L.append("            }")
        L.append("        }")
    L.append("    }")
    return L


EDGE_TABLES = {"rise": ("cell_rise", "rise_transition", "rise_power"),
               "fall": ("cell_fall", "fall_transition", "fall_power")}


def _check_edges(cell: str, a: dict) -> None:
    """An arc that says which output edges it carries (``edges``: the Razor's ERR arcs) has
    those edges' delay and transition tables and no table of the other edge."""
    edges = a.get("edges", ["rise", "fall"])
    unknown = [e for e in edges if e not in EDGE_TABLES]
    if unknown or not edges:
        raise ValueError(f"{cell}: {a['related']} -> {a['pin']} ({a['kind']}): edges {edges}: "
                         f"each must be one of {sorted(EDGE_TABLES)}")
    want = {q for e in edges for q in EDGE_TABLES[e][:2]}
    have = set(a["tables"])
    other = {q for e in EDGE_TABLES if e not in edges for q in EDGE_TABLES[e]} & have
    if not want <= have or other:
        raise ValueError(f"{cell}: {a['related']} -> {a['pin']} ({a['kind']}), edges {edges}: "
                         f"tables {sorted(have)} (needs {sorted(want)}, none of "
                         f"{sorted(other) or 'the other edge'})")


# --- static set/clear latches ----------------------------------------------------------------------

# A static latch with no clock (the sticky error latch): a high level on its set pin sets the
# state, a low level on its active-low clear pin clears it; "both" is the state (IQ, IQN) while
# both are active, in clear_preset_var1/2's letters: ("L", "H"), clear dominates.
SET_CLEAR = {"sticky_error_latch": {"state": ("IQ", "IQN"), "both": ("L", "H")}}

# How the latch group is written. "d_latch" (the library's form): a D latch whose enable and
# data express the set and the clear -- enable while either is active, data the dominant one's
# value: with SET and CLR_B, enable : "SET | !CLR_B" and data_in : "CLR_B" (clear dominates; "SET"
# if the set did). Yosys builds the cell's behaviour from enable and data_in and refuses a latch
# group without them ("Latch cell ... has no data_in and/or enable attribute": OpenROAD-flow-
# scripts' synthesis reads every Liberty with read_liberty -wb). "preset_clear": the group the
# library wrote before, only clear, preset and clear_preset_var1/2; OpenSTA reads it with the
# same arcs (those come from the timing groups) but Yosys does not. It is kept for the test
# that proves the two forms equivalent (tests/test_errlatch_forms.py), never written to lib/.
LATCH_FORMS = ("d_latch", "preset_clear")


def set_clear_latch(family: str, set_pin: str, clear_pin: str,
                    form: str = "d_latch") -> list[str]:
    """The latch group of a static set/clear cell of ``family`` (a SET_CLEAR key): set by
    ``set_pin`` high, cleared by the active-low ``clear_pin``, in ``form`` (LATCH_FORMS)."""
    st = SET_CLEAR[family]
    iq, iqn = st["state"]
    v1, v2 = st["both"]
    if form == "preset_clear":
        body = [f'clear : "!{clear_pin}";', f'preset : "{set_pin}";',
                f'clear_preset_var1 : "{v1}";', f'clear_preset_var2 : "{v2}";']
    elif form == "d_latch":
        dominant = {("L", "H"): clear_pin, ("H", "L"): set_pin}.get((v1, v2))
        if dominant is None:
            raise ValueError(f"{family}: both active gives {iq} {v1}, {iqn} {v2}: a D latch "
                             f"expresses only one input dominating (L/H or H/L)")
        body = [f'enable : "{set_pin} | !{clear_pin}";', f'data_in : "{dominant}";']
    else:
        raise ValueError(f"latch form {form!r}: one of {LATCH_FORMS}")
    return [f'        latch ("{iq}", "{iqn}") {{', *(" " * 12 + b for b in body), "        }"]


def _set_clear_cell(cell: str, c: dict, form: str = "d_latch") -> list[str]:
    """Arcs: ``preset`` (set pin -> output, rising) and ``clear`` (clear pin -> output,
    falling), both positive_unate (the output follows the set pin's rise and the active-low
    clear's fall); min_pulse_width of the set pin high and of the clear pin low; recovery and
    removal of the clear's release against the set pin's falling edge."""
    st = SET_CLEAR[c["sequential"]]
    i1, i2 = c["index_1"], c["index_2"]
    shape = f"{len(i1)}x{len(i2)}"
    ind = " " * 16
    L = _stateful_header(cell, c)
    iq = st["state"][0]
    L += set_clear_latch(c["sequential"], c["set"], c["clear"], form)
    cons = [a for a in c["arcs"] if a["kind"] == "constraint"]
    for pin in c["inputs"]:
        p = c["pins"][pin]
        L += [f'        pin ("{pin}") {{', '            direction : "input";',
              f"            capacitance : {num(p['capacitance'])};",
              f"            rise_capacitance : {num(p['rise_capacitance'])};",
              f"            fall_capacitance : {num(p['fall_capacitance'])};",
              f"            max_transition : {num(i1[-1])};",
              '            related_power_pin : "VPWR";', '            related_ground_pin : "VGND";',
              "            internal_power () {"]
        for qn in ("rise_power", "fall_power"):
            L += [f'{ind}{qn} ("scalar") {{', f'{ind}    values ("{num(p[qn])}");', f"{ind}}}"]
        L.append("            }")
        for a in cons:
            if a["pin"] != pin:
                continue
            n = len(a["index_1"])
            L += ["            timing () {", f'                related_pin : "{a["related"]}";',
                  f'                timing_type : "{a["timing_type"]}";']
            for qn, vals in a["tables"].items():
                if a["timing_type"] == "min_pulse_width":
                    L += _table1(qn, f"kf_mpw_{n}", a["index_1"], vals, ind)
                else:
                    L += _table(qn, f"kf_constraint_{n}x{n}", a["index_1"], a["index_2"], vals,
                                ind)
            L.append("            }")
        L.append("        }")
    for out in c["outputs"]:
        L += [f'        pin ("{out}") {{', '            direction : "output";',
              f'            function : "{iq}";',
              f"            max_capacitance : {num(c['max_capacitance'])};",
              f"            max_transition : {num(i1[-1])};",
              '            related_power_pin : "VPWR";', '            related_ground_pin : "VGND";',
              '            power_down_function : "(!VPWR + VGND)";']
        arcs = [a for a in c["arcs"] if a["pin"] == out and a["kind"] in ("preset", "clear")]
        for a in arcs:
            L += ["            timing () {", f'                related_pin : "{a["related"]}";',
                  f'                timing_sense : "{a["sense"]}";',
                  f'                timing_type : "{a["kind"]}";']
            for qn in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                if qn in a["tables"]:
                    L += _table(qn, f"kf_delay_{shape}", i1, i2, a["tables"][qn], ind)
            L.append("            }")
        for a in arcs:
            L += ["            internal_power () {",
                  f'                related_pin : "{a["related"]}";']
            for qn in ("rise_power", "fall_power"):
                if qn in a["tables"]:
                    L += _table(qn, f"kf_power_{shape}", i1, i2, a["tables"][qn], ind)
            L.append("            }")
        L.append("        }")
    L.append("    }")
    return L


# --- reader --------------------------------------------------------------------------------------

@dataclass
class Group:
    kind: str
    args: list[str]
    attrs: dict[str, str] = field(default_factory=dict)
    complex: dict[str, list[list[str]]] = field(default_factory=dict)
    groups: list["Group"] = field(default_factory=list)

    def find(self, kind: str, name: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind and (name is None or g.args[:1] == [name])]

    def table(self) -> tuple[list[float], list[float], list[list[float]]]:
        i1 = floats(self.complex["index_1"][0][0])
        i2 = floats(self.complex["index_2"][0][0])
        vals = [floats(r) for r in self.complex["values"][0]]
        return i1, i2, vals


def floats(s: str) -> list[float]:
    """The numbers of one quoted Liberty list ("0.1, 0.2, ...", continuation backslashes
    dropped)."""
    return [float(x) for x in s.replace("\\", "").split(",") if x.strip()]


def middle(g: Group) -> tuple[float, float | None, float | None]:
    """(value, index_1, index_2) at a table's middle point (index len // 2 on each axis)."""
    if "index_2" in g.complex:
        i1, i2, vals = g.table()
        a, b = len(i1) // 2, len(i2) // 2
        return vals[a][b], i1[a], i2[b]
    vals = [v for r in g.complex["values"][0] for v in floats(r)]
    i1 = floats(g.complex["index_1"][0][0]) if "index_1" in g.complex else []
    if i1:
        return vals[len(i1) // 2], i1[len(i1) // 2], None
    return vals[0], None, None


def latch_next(g: Group, values: dict[str, int], prev: int) -> int:
    """The state (the first variable) a Liberty ``latch`` group holds with the inputs at
    ``values``, from ``prev``: an active clear gives 0 and an active preset 1 (both:
    clear_preset_var1, L or H); else data_in while enable is true; else ``prev``. Either form
    of a set/clear latch (LATCH_FORMS) reads this way."""
    def on(attr):
        return attr in g.attrs and evaluate_liberty(g.attrs[attr].strip('"'), values)
    clear, preset = on("clear"), on("preset")
    if clear and preset:
        both = g.attrs.get("clear_preset_var1", "").strip('"')
        if both not in ("L", "H"):
            raise ValueError(f"latch {g.args}: clear and preset both active, "
                             f"clear_preset_var1 {both!r} (L or H)")
        return int(both == "H")
    if clear or preset:
        return int(preset)
    if on("enable"):
        return evaluate_liberty(g.attrs["data_in"].strip('"'), values)
    return prev


def timing_arcs(cell: Group) -> list[tuple[str, str, str, Group]]:
    """(output pin, related pin, timing_type, timing group) for every timing group of a cell
    group; a group without timing_type is combinational."""
    out = []
    for pin in cell.find("pin"):
        for t in pin.find("timing"):
            out.append((pin.args[0], t.attrs.get("related_pin", "?"),
                        t.attrs.get("timing_type", "combinational"), t))
    return out


_TOK = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|(\\\n)|([{}();:,])|([^\s{}();:,"]+))',
                  re.S)


def _tokens(text: str):
    pos = 0
    while True:
        m = _TOK.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip():
                raise ValueError(f"Liberty: cannot read at {text[pos:pos + 40]!r}")
            return
        pos = m.end()
        if m.group(1) or m.group(3):
            continue
        if m.group(2):
            yield ("str", m.group(2)[1:-1])
        elif m.group(4):
            yield ("p", m.group(4))
        else:
            yield ("id", m.group(5))


def parse(text: str) -> Group:
    """The top group (``library``) of a Liberty text."""
    toks = list(_tokens(text))
    pos = 0

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def group_body(g: Group):
        nonlocal pos
        while True:
            kind, val = take()
            if (kind, val) == ("p", "}"):
                return
            name = val
            k2, v2 = take()
            if (k2, v2) == ("p", ":"):
                parts = []
                while toks[pos] != ("p", ";"):
                    parts.append(take()[1])
                take()
                g.attrs[name] = " ".join(parts)
            elif (k2, v2) == ("p", "("):
                args, cur = [], []
                while toks[pos] != ("p", ")"):
                    t = take()
                    if t == ("p", ","):
                        args.append(" ".join(cur))
                        cur = []
                    else:
                        cur.append(t[1])
                take()
                if cur:
                    args.append(" ".join(cur))
                if pos < len(toks) and toks[pos] == ("p", "{"):
                    take()
                    sub = Group(name, args)
                    group_body(sub)
                    g.groups.append(sub)
                else:
                    if pos < len(toks) and toks[pos] == ("p", ";"):
                        take()
                    g.complex.setdefault(name, []).append(args)
            else:
                raise ValueError(f"Liberty: unexpected {v2!r} after {name!r}")

    kind, name = take()
    if take() != ("p", "("):
        raise ValueError("Liberty: expected library (")
    args = []
    while toks[pos] != ("p", ")"):
        t = take()
        if t != ("p", ","):
            args.append(t[1])
    take()
    take()   # {
    top = Group(name, args)
    group_body(top)
    return top
