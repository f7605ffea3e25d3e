"""Model block runs"""

import math

from channel import BenchError

TRIM_TEMP = 27
TRIM_VDD = 1.8
TOP_SENSORS = (100e6, 150e6)

# Instance lines of the reference blocks, kept together because they follow the blocks' ports.
# The second array measures RP switched on with its far end at VCM, so its RM and RL are tied
# to its SENSE and carry no current.
REFERENCES = {
    "select": ["XREFSW ref_supply vt rmt rlt enr selm sell 0 refsw",
               "XARRAY rmt rlt sense rpb 0 refarray"],
    "parallel": ["XPARSW vdd vt rpb enp ent 0 rpsw"],
    "parallel_on": ["XARRAYON par_sense par_sense par_sense par_bottom 0 refarray",
                    "XPARSWON vdd low par_bottom high low 0 rpsw"],
}


def deck_head(title, corner, trim):
    """Title and includes, with the trim condition after the corner's header."""
    lines = [f"* {title}", f".include {corner.header}"]
    if trim:
        lines += [f".temp {TRIM_TEMP}", f".param vdd={TRIM_VDD}"]
    lines.append(f".include {corner.netlist}")
    return lines


def operating_point_deck(corner, trim, vdd):
    """The blocks around SENSE at their operating points, with the measurements after them."""
    return "\n".join(deck_head("oshen-ladder model parameters from operating points", corner, trim)
                     + block_circuit() + block_script(vdd))


def block_circuit():
    return [
        "",
        "* supply, logic levels and the hub's reference",
        "VSUP vdd 0 {vdd}",
        "VHIGH high 0 {vdd}",
        "VLOW low 0 0",
        "IREF iref 0 1.024u",
        "RIREF iref 0 1G",
        "",
        "* reference strings and RDAC, with ammeters on the top switch and the string",
        "VTOP vdd ref_supply 0",
        *REFERENCES["select"],
        "VSTRING vt string_top 0",
        "XDAC string_top vdac low low low low low low low low low low low low low vdd 0 rdac",
        "RENR high enr 100",
        "VSELM selm_source 0 {vdd}",
        "RSELM selm_source selm 100",
        "VSELL sell_source 0 0",
        "RSELL sell_source sell 100",
        "",
        "* RP and the IDAC off on SENSE",
        "RENP low enp 100",
        "VENT ent_source 0 0",
        "RENT ent_source ent 100",
        *REFERENCES["parallel"],
        "XIDAC vdd vbp vbc x7 x6 x5 x4 x3 x2 x1 x0 0 idac",
        "XSTEER vdd iref vbp vbc x7 x6 x5 x4 x3 x2 x1 x0 low low low low low low low low low sense 0 idac_steer",
        "",
        "* sensor with its ammeter",
        "RSENSOR sense sensor_low 1Meg",
        "VSENSOR sensor_low 0 0",
        "",
        "* RP on with its end held at VCM",
        *REFERENCES["parallel_on"],
        "VPAR par_sense 0 0.9",
        "",
        "* IDAC at code 255 into VCM, with its own reference",
        "IREFON iref_on 0 1.024u",
        "XIDACON vdd vbp_on vbc_on y7 y6 y5 y4 y3 y2 y1 y0 0 idac",
        "XSTEERON vdd iref_on vbp_on vbc_on y7 y6 y5 y4 y3 y2 y1 y0 high high high high high high high high high"
        " idac_out 0 idac_steer",
        "VIDAC idac_out 0 0.9",
        "",
    ]


def block_script(vdd):
    """Five operating points: RM at two sensors, RL, and RP from VT at two top-step sensors."""
    lines = [
        "* Tight tolerances, because the leakage is a difference of two nearly equal currents.",
        ".options reltol=1e-6 abstol=1e-15 vntol=1e-9",
        ".control",
        "set num_threads=1",
        "op",
        "let vdd_level = v(vdd)",
        "let drop_a = v(vt) - v(sense)",
        "let current_a = i(vsensor)",
        "let rstring = v(string_top) / i(vstring)",
        "let rp = v(par_sense) / -i(vpar)",
        "let ilsb = i(vidac) / 255",
    ]
    lines += [f"let inl_{code} = 256 * v(xdac.tap{code}) / v(string_top) - {code}" for code in range(1, 256)]
    lines += [
        "",
        "* second sensor for RM and the leakage",
        "alter rsensor resistance = 10Meg",
        "op",
        "let rm = (op1.drop_a - (v(vt) - v(sense))) / (op1.current_a - i(vsensor))",
        "let leak = i(vsensor) - (v(vt) - v(sense)) / rm",
        "",
        "* RL selected",
        "alter vselm dc = 0",
        f"alter vsell dc = {vdd}",
        "alter rsensor resistance = 10k",
        "op",
        "let rl = (v(vt) - v(sense)) / i(vsensor)",
        "let rtop = (v(ref_supply) - v(vt)) / i(vtop)",
        "",
        "* top step, RP from VT through its own switch",
        "alter vsell dc = 0",
        f"alter vent dc = {vdd}",
        f"alter rsensor resistance = {TOP_SENSORS[0]:g}",
        "op",
        "let drop_a = v(vt) - v(sense)",
        "let current_a = i(vsensor)",
        f"alter rsensor resistance = {TOP_SENSORS[1]:g}",
        "op",
        "let rpt = (op4.drop_a - (v(vt) - v(sense))) / (op4.current_a - i(vsensor))",
        "let leak_top = i(vsensor) - (v(vt) - v(sense)) / rpt",
        "",
        "* Print only after the last analysis, because ngspice's notes on stderr can split a line in the log.",
    ]
    printed = [("vdd", "op1.vdd_level"), ("rstring", "op1.rstring"), ("rp", "op1.rp"), ("ilsb", "op1.ilsb"),
               ("rm", "op2.rm"), ("leak", "op2.leak"), ("rl", "op3.rl"), ("rtop", "op3.rtop"), ("rpt", "rpt"),
               ("leak_top", "leak_top")]
    printed += [(f"inl_{code}", f"op1.inl_{code}") for code in range(1, 256)]
    for figure, vector in printed:
        lines += [f"let bench_{figure} = {vector}", f"print bench_{figure}"]
    lines += [
        ".endc",
        ".end",
        "",
    ]
    return lines


def block_parameters(figures, vdd):
    """Model parameters from the operating-point figures; every one must be there and physical."""
    needed = ["vdd", "rstring", "rp", "ilsb", "rm", "leak", "rl", "rtop", "rpt", "leak_top"]
    needed += [f"inl_{code}" for code in range(1, 256)]
    missing = [key for key in needed if key not in figures]
    if missing:
        raise BenchError(f"the operating points printed no {', '.join(missing[:5])}")
    for key in needed:
        if not math.isfinite(figures[key]):
            raise BenchError(f"the operating points gave {key} = {figures[key]}")
    for key in ("rstring", "rp", "ilsb", "rm", "rl", "rpt"):
        if figures[key] <= 0:
            raise BenchError(f"the operating points gave {key} = {figures[key]}, not positive")
    if figures["rtop"] < 0:
        raise BenchError(f"the operating points gave rtop = {figures['rtop']}")
    if abs(figures["vdd"] - vdd) > 1e-6:
        raise BenchError(f"the operating points ran at {figures['vdd']} V, not {vdd} V")
    return {
        "vdd_v": vdd,
        "rtop_ohm": figures["rtop"],
        "rstring_ohm": figures["rstring"],
        "rm_ohm": figures["rm"],
        "rl_ohm": figures["rl"],
        "rp_ohm": figures["rp"],
        "rpt_ohm": figures["rpt"],
        "ilsb_a": figures["ilsb"],
        "vcm_v": 0.9,
        "leak_a": figures["leak"],
        "leak_top_a": figures["leak_top"],
        "inl_lsb": [0.0] + [figures[f"inl_{code}"] for code in range(1, 256)],
    }
