"""Cindel loop decks"""

import os
import re

from cindel import spice, tuning
from model import parameters

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCKS = os.path.join(ROOT, "model", "blocks.spice")
ASSEMBLY = os.path.join(ROOT, "circuits", "top", "cindel.spice")
SWAPS = ("pump", "vco", "divider")

# Circuits that each swap brings in, the bias with either of the first two
SWAP_CELLS = {
    "pump": ["bias", "pfd", "cp"],
    "vco": ["bias", "vtoi", "ring", "clkbuf", "divbuf"],
    "divider": ["divbuf", "prescaler", "counters", "retimer"],
}

# Load of the tile clock tree on clk_out
CLOCK_TREE_F = 250e-15

# Cells of the whole PLL's oscillator path for the held deck: the bias, the V-to-I, the ring and
# both buffers. The divider's clock pins stay as the tuning cell's lumped load on ck, because
# with the prescaler, counters and retimer in place the held deck cost 2.9 times as much at tt
# and 4.8 times at ff, and gave the same ring change within 0.001 %. The detector, pump and
# filter reach the ring only through vtune, which the held deck holds with a source, and through
# the bias's pump outputs, which are left open.
OSCILLATOR_CELLS = ("bias", "vtoi", "ring", "clkbuf", "divbuf")
OSCILLATOR_LOADS = (f"Cdivider_clock ck vss {tuning.DIVIDER_CLOCK_F:g} $ prescaler and retimer clock gates",)
OSCILLATOR_SUBCIRCUIT = "cindel_oscillator"

# Wire loads of the whole PLL's oscillator nets, so the lock voltage carries over
OSCILLATOR_WIRES = [
    ("out_p", "10f"), ("out_n", "10f"), ("vbp", "6f"), ("vbn", "6f"),
    ("ck", "8f"), ("clk_out", "10f"), ("vtune", "5f"),
]


def circuit_path(cell):
    return os.path.join(ROOT, "circuits", f"{cell}.spice")


def swapped_cells(swaps):
    """Transistor cells of a swap set, filter always included."""
    cells = ["lpf"]
    for swap in SWAPS:
        if swap in swaps:
            cells += [cell for cell in SWAP_CELLS[swap] if cell not in cells]
    return cells


def static_input(name, level):
    """A static logic input through a real source impedance."""
    return [
        f"v{name} {name}_source 0 {level}",
        f"r{name} {name}_source {name} {parameters.SOURCE_OHM:g}",
    ]


def reference_source(first_edge_s, vdd_expression="vdd"):
    """40 MHz reference through the source impedance, first rising edge crossing mid-swing at first_edge_s."""
    period = parameters.reference_period()
    edge = parameters.EDGE_S
    delay = first_edge_s - 0.5 * edge
    if delay < 0:
        raise ValueError(f"first reference edge {first_edge_s:g} s is too early")
    return [
        f"vref ref_source 0 pulse(0 {{{vdd_expression}}} {delay:.6e} {edge:g} {edge:g} "
        f"{0.5 * period - edge:.6e} {period:.6e})",
        f"rref ref_source ref {parameters.SOURCE_OHM:g}",
        "cref ref 0 2f",
    ]


def held_reference():
    """Reference held low, for the probe run that finds the divider's first edge."""
    return [
        "vref ref_source 0 0",
        f"rref ref_source ref {parameters.SOURCE_OHM:g}",
        "cref ref 0 2f",
    ]


def supply_and_inputs(setting, reference_lines):
    """Supply, static inputs through the source impedance, and the reference."""
    band = parameters.bits(setting["band"], 4)
    code = parameters.bits(setting["icp"], 5)
    ratio = parameters.bits(setting["ratio"], 5)
    lines = ["* supply and static inputs", "vsupply vdd 0 {vdd}"]
    lines += static_input("en", "{vdd}")
    lines += static_input("preset", 0)
    for index, bit in enumerate(band):
        lines += static_input(f"band{3 - index}", "{vdd}" if bit else 0)
    for index, bit in enumerate(code):
        lines += static_input(f"icp{4 - index}", "{vdd}" if bit else 0)
    for index, bit in enumerate(ratio):
        lines += static_input(f"n{4 - index}", "{vdd}" if bit else 0)
    return lines + ["", "* reference"] + reference_lines


def loop_netlist(setting, swaps, reference_lines):
    """Instance lines of the loop with the blocks in swaps as transistors and the rest behavioural.

    A behavioural pump or oscillator leaves its pin's load out, so the lpf cell gets the
    measured load of the missing pin from setting["loads"] (model.fits.measure_filter).
    """
    vsupply = setting["vdd"]
    fc = setting["fc_hz"]
    lines = supply_and_inputs(setting, reference_lines)

    # Add the bias or an ideal vmid
    lines += [""]
    if "pump" in swaps or "vco" in swaps:
        lines += ["* bias", "xbias vdd 0 en vmid ibias_n ibias_p iref_cp bias"]
    else:
        lines += ["* mid-supply reference", "vmid vmid 0 {vdd/2}"]

    # Place detector and pump
    lines += ["", "* detector and pump"]
    if "pump" in swaps:
        lines += [
            "xpfd vdd 0 ref fb up upb dn dnb near pfd",
            "xcp vdd 0 up upb dn dnb icp4 icp3 icp2 icp1 icp0 iref_cp ibias_n vcp cp",
        ]
    else:
        lines += [
            f"xpfd vdd 0 ref fb up upb dn dnb pfd_model reset={parameters.PFD_RESET_S:g} vsupply={vsupply:g}",
            f"xcp vdd 0 up upb dn dnb vcp cp_model icp={parameters.pump_current(setting['icp']):g}",
        ]

    # Place the filter with the pins of the behavioural blocks
    lines += ["", "* filter", "xlpf vcp vtune vmid preset 0 lpf"]
    if "pump" not in swaps:
        lines += [f"cpump_load vcp 0 {setting['loads']['vcp_f']:.4e} $ pump output, idle, measured at the corner"]
    if "vco" not in swaps:
        lines += [f"cvtoi_load vtune 0 {setting['loads']['vtune_f']:.4e} $ V-to-I input, measured at the corner"]

    # Place the oscillator
    lines += ["", "* oscillator"]
    if "vco" in swaps:
        lines += [
            "xvtoi vdd 0 vtune vmid ibias_n vbp vbn vtoi",
            "xring vdd 0 vbp vbn band3 band2 band1 band0 out_p out_n ring",
            "xclkbuf vdd 0 en out_p out_n en clk_out clkbuf",
            f"cclock_tree clk_out 0 {CLOCK_TREE_F:g}",
            "* wires as in the whole PLL",
        ]
        lines += [f"cw_{net} {net} 0 {value}" for net, value in OSCILLATOR_WIRES]
    else:
        lines += [
            f"xvco vdd 0 vtune vmid out_p out_n vco_model fc={fc:.6e} "
            f"kvco={parameters.oscillator_gain(fc):.6e} phase0=0",
        ]

    # Place the divider
    lines += ["", "* divider"]
    if "divider" in swaps:
        lines += [
            "xdivbuf vdd 0 out_p out_n ck divbuf",
            "xprescaler vdd 0 ck mc pout ph prescaler",
            "xcounters vdd 0 pout n4 n3 n2 n1 n0 mc tc counters",
            "xretimer vdd 0 ck ph tc fb retimer",
        ]
    else:
        if "vco" in swaps:
            lines += ["* the divider's buffer stays as the ring's load", "xdivbuf vdd 0 out_p out_n ck divbuf"]
        lines += [
            f"xdivider vdd 0 out_p out_n fb divider_model ratio={setting['ratio']} "
            f"delay={parameters.DIVIDER_DELAY_S:g} vsupply={vsupply:g}",
        ]
    lines += ["cfb fb 0 2f"]
    return lines


def assembly_netlist(setting, reference_lines):
    """Instance lines of the whole transistor PLL as one assembly."""
    lines = supply_and_inputs(setting, reference_lines)

    # Place the whole PLL
    lines += [
        "",
        "* phase-locked loop",
        "* the clock gate is held open by the bias enable, and the assist is held off",
        "xpll vdd 0 ref preset en en band3 band2 band1 band0 icp4 icp3 icp2 icp1 icp0 "
        "n4 n3 n2 n1 n0 clk_out fb near 0 0 cindel",
        f"cclock_tree clk_out 0 {CLOCK_TREE_F:g}",
    ]
    return lines


def held_vtune_lines(setting, assembly=False):
    """A source that holds vtune at the lock voltage, which opens the loop at the preset.

    The pump, filter and detector still run as in the closed loop, but the ring sees vtune at
    its preset whatever the pump does.
    """
    prefix = "xpll." if assembly else ""
    return ["* vtune held at the preset, so the loop is open", f"vhold_vtune {prefix}vtune 0 {setting['vlock']:.4f}"]


def oscillator_assembly(path, cells=OSCILLATOR_CELLS, source=ASSEMBLY, extra=OSCILLATOR_LOADS):
    """The whole PLL's subcircuit cut down to the given cells and the wire loads on their nets.

    The cut keeps the whole PLL's ports, instance lines and wire capacitors as they stand in
    source, so the oscillator sees the loads of the whole PLL. extra lines go in before the end.
    """
    with open(source) as handle:
        lines = handle.read().splitlines()
    header = next((index for index, line in enumerate(lines) if line.lower().startswith(".subckt cindel ")), None)
    if header is None:
        raise ValueError(f"{source} holds no .subckt cindel")

    # Keep the instances of the chosen cells and collect their nets
    kept, nets, found = [], set(), set()
    ending = None
    for index in range(header + 1, len(lines)):
        fields = lines[index].split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".ends":
            ending = index
            break
        if fields[0][0] in "xX" and fields[-1] in cells:
            kept.append(lines[index])
            nets.update(fields[1:-1])
            found.add(fields[-1])
    missing = [cell for cell in cells if cell not in found]
    if ending is None or missing:
        raise ValueError(f"{source} lacks {' '.join(missing) or '.ends'} in its .subckt cindel")

    # Keep the wire loads on those nets
    wires = []
    for line in lines[header + 1:ending]:
        match = re.match(r"^\s*Cw_\w+\s+(\w+)\s+vss\s+\S+", line, re.IGNORECASE)
        if match and match.group(1) in nets:
            wires.append(line.strip())

    ports = lines[header].split()[2:]
    body = [f"* Cindel oscillator path, cut from {os.path.basename(source)} by model/deck.py",
            f".subckt {OSCILLATOR_SUBCIRCUIT} {' '.join(ports)}"]
    body += kept + ["* wire loads on those nets"] + wires + list(extra) + [f".ends {OSCILLATOR_SUBCIRCUIT}"]
    with open(path, "w") as handle:
        handle.write("\n".join(body) + "\n")
    return sorted(nets)


def preset_lines(setting, swaps, assembly=False):
    """Filter preset to the lock voltage and latches in their reset state.

    The operating point can leave a bistable node halfway, so the detector starts as
    its reset leaves it, with both flip-flops clear and disarmed until their inputs
    fall. A detector armed while fb already sits high sets at once and holds dn on
    until the first reference edge. The pump's replica and dummy nodes start at the
    filter voltage, and the ring starts with its outputs apart.
    """
    prefix = "xpll." if assembly else ""
    lock = f"{setting['vlock']:.4f}"
    vdd = f"{setting['vdd']:g}"
    nodes = [("vtune", lock), ("vcp", lock), ("xlpf.vzero", lock)]
    if "pump" in swaps:
        nodes += [
            ("xpfd.ref_state", "0"), ("xpfd.fb_state", "0"),
            ("xpfd.ref_stateb", vdd), ("xpfd.fb_stateb", vdd),
            ("xpfd.ref_ready", "0"), ("xpfd.fb_ready", "0"),
            ("xpfd.ref_readyb", vdd), ("xpfd.fb_readyb", vdd),
            ("xcp.dummy", lock), ("xcp.replica", lock),
        ]
    if "vco" in swaps:
        nodes += [("out_p", vdd), ("out_n", "0")]
    return [".ic " + " ".join(f"v({prefix}{node})={value}" for node, value in nodes)]


def oscillator_deck(path, setting, first_edge_s, stop_s, max_step_s, header, netlist, reltol=None,
                    cells=OSCILLATOR_CELLS, extra=OSCILLATOR_LOADS):
    """Held deck of the oscillator path alone, from the same operating point and reference as the loop deck.

    The whole PLL's subcircuit is cut to cells (see oscillator_assembly) and instanced as xpll
    with the loop deck's inputs, reference and initial ring state, and a source holds vtune at
    the lock voltage. The reference drives nothing but its own pin, and marks the cycles.
    """
    table = os.path.splitext(path)[0] + ".txt"

    # Cut the whole PLL to the oscillator path
    assembly = os.path.splitext(path)[0] + "_cells.spice"
    oscillator_assembly(assembly, cells, extra=extra)
    lines = [f"* Cindel oscillator held at the preset, N = {setting['ratio']}, band {setting['band']}"]
    lines += [f".include {header}", f".include {netlist}", f".include {assembly}", ""]

    # Place it with the loop deck's inputs and reference
    body = assembly_netlist(setting, reference_source(first_edge_s))
    instance = next(index for index, line in enumerate(body) if line.startswith("xpll "))
    if not body[instance].endswith(" cindel"):
        raise ValueError(f"the whole PLL's instance line does not end in its cell: {body[instance]}")
    body[instance] = body[instance][:-len("cindel")] + OSCILLATOR_SUBCIRCUIT
    lines += body

    # Hold vtune and start the ring with its outputs apart
    lines += [""] + held_vtune_lines(setting, assembly=True) + [""]
    vdd = f"{setting['vdd']:g}"
    lines += [f".ic v(xpll.vtune)={setting['vlock']:.4f} v(xpll.out_p)={vdd} v(xpll.out_n)=0"]
    tolerance = f" reltol={reltol:g}" if reltol else ""
    probes = "v(ref) v(xpll.vtune) v(xpll.out_p)"
    lines += spice.transient_control(probes, max_step_s, stop_s, table, tolerance)
    lines.insert(lines.index(".endc"), "rusage accept")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return table


def loop_deck(path, setting, swaps, first_edge_s, stop_s, max_step_s, probe=False,
              assembly=False, header=None, netlist=None, reltol=None, hold_vtune=False):
    """Write one loop deck and name its waveform table beside it.

    With hold_vtune, a source holds vtune at the lock voltage and the deck is otherwise the same.
    """
    title = "probe" if probe else "loop"
    table = os.path.splitext(path)[0] + ".txt"
    reference = held_reference() if probe else reference_source(first_edge_s)

    # Include models and cells
    lines = [f"* Cindel {title}, N = {setting['ratio']}, band {setting['band']}, ICP code {setting['icp']}"]
    lines += [f".include {header}"]
    if assembly:
        lines += [f".include {netlist}", f".include {ASSEMBLY}"]
        body = assembly_netlist(setting, reference)
        probes = "v(ref) v(fb) v(xpll.vtune) v(xpll.out_p)"
    else:
        if netlist:
            lines += [f".include {netlist}"]
        else:
            lines += [f".include {circuit_path(cell)}" for cell in swapped_cells(swaps)]
        if set(swaps) != set(SWAPS):
            lines += [f".include {BLOCKS}"]
        body = loop_netlist(setting, swaps, reference)
        probes = "v(ref) v(fb) v(vtune) v(out_p)"

    lines += [""] + body + [""]
    if hold_vtune:
        lines += held_vtune_lines(setting, assembly) + [""]
    lines += preset_lines(setting, swaps, assembly)
    tolerance = f" reltol={reltol:g}" if reltol else ""
    lines += spice.transient_control(probes, max_step_s, stop_s, table, tolerance)

    # Count the accepted time steps, a cost that does not depend on the machine
    lines.insert(lines.index(".endc"), "rusage accept")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return table
