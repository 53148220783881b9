"""Behavioural loop decks"""

import dataclasses
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

import numpy

from model import parameters

OSCILLATOR_OSDI = os.path.join(ROOT, "build", "model", "oscillator.osdi")
FILTER_CELL = os.path.join(ROOT, "circuits", "lpf.spice")
LOGIC_MODEL = os.path.join(ROOT, "build", "logic", "cindel_cosim.so")

BANDS = 16
RANGE_EDGE_V = 0.45
COUNTER_BITS = 5

# Oscillator phase at time zero, a quarter cycle so that out_p starts high and clear of its threshold
PHASE0 = 0.25

# Counter state at time zero, all ones, so the first load comes on the 31st ring edge
COUNTER_START = 2 ** COUNTER_BITS - 1

# Clock to output of the synthesised logic, a flip-flop and an output gate
LOGIC_DELAY_S = 1e-9

# Maximum transient step, since edges land by the oscillator's step bound
MAX_STEP_S = 1e-9

# Oscillator's time point after each crossing, the lag_s of oscillator.va
LAG_S = 1e-12

# Digital timing of the behavioural blocks
BRIDGE_DELAY_S = 1e-12
GATE_DELAY_S = 1e-12
FLOP_DELAY_S = 2e-12
PROBE_EDGE_S = 2e-12
PUMP_EDGE_S = 30e-12
LEVEL_EDGE_S = 50e-12

# Nominal divider delay, a retimed edge two ring periods of 1.12 GHz and a buffer after its start
NOMINAL_DIVIDER_DELAY_S = 2 / 1.12e9 + 100e-12

# Nominal pin loads beside the filter cell, the pump's output and the V-to-I's input
NOMINAL_LOADS = {"vcp_f": 0.19e-12, "vtune_f": 0.109e-12}

# Thevenin resistance of the bias's vmid divider, two 20 kOhm halves
BIAS_OHM = 10e3

# V-to-I clamp, as a share of the centre frequency. The V-to-I caps the vtune side near 1.5
# times the centre current since the ring was sized for its extraction.
CLAMP_SHARE = 1.5

# Probes of one loop, as names inside its subcircuit
LOOP_PROBES = ("ref", "fb", "load", "near", "vtune", "vcp", "out_p")

# Logic outputs in the order of the d_cosim output vector, MSB first
LOGIC_OUTPUTS = (
    "assist_up", "assist_down", "band3", "band2", "band1", "band0", "icp4", "icp3", "icp2", "icp1", "icp0",
    "n4", "n3", "n2", "n1", "n0", "preset", "bias_en", "clk_enable", "lock", "lol", "cal_fail", "ratio_err",
)
REGISTER_INPUTS = ("write", "a2", "a1", "a0", "d7", "d6", "d5", "d4", "d3", "d2", "d1", "d0")


# Nominal fits

def control_voltages(vdd):
    """Nine vtune points over the control range."""
    return numpy.linspace(RANGE_EDGE_V, vdd - RANGE_EDGE_V, 9)


def nominal_centre(band):
    """Plan's band centre at tt, 1.28 GHz for band 0 down to 530 MHz for band 15."""
    return 1.28e9 / (1 + band * (1.28 / 0.53 - 1) / (BANDS - 1))


def nominal_fits(vdd):
    """Fits from the plan's laws, for decks written before the block measurements exist.

    Each band follows fc (1 + k (vtune - vmid)) with the drawn ring's loop gain k
    (parameters.LOOP_KVCO_PER_HZ), the pump gives code 2 uA each way,
    the detector resets after 250 ps with a 1 ns near window, and the divider adds
    two ring periods at 1.12 GHz and 100 ps, and counts to 2 GHz. The pump and the V-to-I
    load vcp and vtune with the design's 0.19 pF and 109 fF.
    """
    voltages = control_voltages(vdd)
    curves = {}
    for band in range(BANDS):
        centre = nominal_centre(band)
        curves[band] = (voltages.copy(), centre * (1 + parameters.LOOP_KVCO_PER_HZ * (voltages - 0.5 * vdd)))
    currents = {}
    for code in range(15, 25):
        for voltage in voltages:
            current = parameters.pump_current(code)
            currents[(code, float(voltage))] = (current, current)
    return {
        "source": "nominal",
        "vdd": vdd,
        "curves": curves,
        "currents": currents,
        "detector": {"reset_s": parameters.PFD_RESET_S, "ref_to_up_s": 100e-12,
                     "fb_to_dn_s": 100e-12, "near_window_s": 1e-9},
        "divider": {"delay_s": NOMINAL_DIVIDER_DELAY_S, "fmax_hz": 2e9},
        "loads": dict(NOMINAL_LOADS),
    }


# Curve arithmetic

def frequency_at(fits, band, vtune):
    """Oscillator frequency of a band at vtune, piecewise linear as the deck has it."""
    voltages, frequencies = extended_curve(fits, band)
    return float(numpy.interp(vtune, voltages, frequencies))


def lock_voltage(fits, band, frequency):
    """vtune at which a band runs at frequency, or nan outside the control range."""
    voltages, frequencies = fits["curves"][band]
    voltages = numpy.asarray(voltages, dtype=float)
    frequencies = numpy.asarray(frequencies, dtype=float)
    if numpy.any(numpy.diff(frequencies) <= 0):
        raise ValueError(f"band {band} curve does not rise with vtune")
    if not frequencies[0] <= frequency <= frequencies[-1]:
        return math.nan
    return float(numpy.interp(frequency, frequencies, voltages))


def extended_curve(fits, band):
    """Measured curve with a linear reach to the rails, bounded by the V-to-I clamp.

    Outside the control range the ring follows the V-to-I current until the clamp at
    50 % above the centre current, so the deck extends each end segment to the rails and
    holds the top at the clamp. A flat last point stops the B-source's pwl extrapolating.
    """
    vdd = fits["vdd"]
    voltages = numpy.asarray(fits["curves"][band][0], dtype=float)
    frequencies = numpy.asarray(fits["curves"][band][1], dtype=float)
    centre = float(numpy.interp(0.5 * vdd, voltages, frequencies))
    low_slope = (frequencies[1] - frequencies[0]) / (voltages[1] - voltages[0])
    high_slope = (frequencies[-1] - frequencies[-2]) / (voltages[-1] - voltages[-2])
    bottom = max(0.05 * centre, frequencies[0] - low_slope * voltages[0])
    top = min(CLAMP_SHARE * centre, frequencies[-1] + high_slope * (vdd - voltages[-1]))
    top = max(top, frequencies[-1])
    return (numpy.concatenate(([0.0], voltages, [vdd, vdd + 1.0])),
            numpy.concatenate(([bottom], frequencies, [top, top])))


def band_centre(fits, band):
    """Band frequency at vmid."""
    return frequency_at(fits, band, 0.5 * fits["vdd"])


def pump_code(ratio, centre_hz):
    """Code the logic picks, round(704 N / M) with M = 32 fc / fref."""
    count_centre = 32 * centre_hz / parameters.REFERENCE_HZ
    return int(math.floor(32 * parameters.PUMP_CODE_AT_CENTRE * ratio / count_centre + 0.5))


def in_window(ratio, centre_hz):
    """The logic's in-band test, WINDOW_LOW M <= 32 N <= WINDOW_HIGH M."""
    count_centre = 32 * centre_hz / parameters.REFERENCE_HZ
    return parameters.WINDOW_LOW * count_centre <= 32 * ratio <= parameters.WINDOW_HIGH * count_centre


def nearest_band(centres, ratio):
    """Band that the logic's search settles on among {band: centre}: of the windows that hold the ratio, the nearest centre.

    Returns None where no window holds the ratio.
    """
    held = [band for band in sorted(centres) if in_window(ratio, centres[band])]
    if not held:
        return None
    return min(held, key=lambda band: abs(32 * centres[band] / parameters.REFERENCE_HZ - 32 * ratio))


def search_band(fits, ratio):
    """Band that the search picks for a ratio among the fitted curves."""
    return nearest_band({band: band_centre(fits, band) for band in fits["curves"]}, ratio)


def measured_codes(fits):
    return sorted({code for code, _ in fits["currents"]})


def pump_currents(fits, code, vtune):
    """Up and down current at a code and vcp as the deck has them.

    A measured code uses its own table. Another code scales the nearest measured table
    by the ratio of the codes.
    """
    codes = measured_codes(fits)
    nearest = min(codes, key=lambda each: (abs(each - code), each))
    points = sorted((voltage, pair) for (each, voltage), pair in fits["currents"].items() if each == nearest)
    voltages = numpy.array([voltage for voltage, _ in points])
    scale = code / nearest
    up = scale * float(numpy.interp(vtune, voltages, [pair[0] for _, pair in points]))
    down = scale * float(numpy.interp(vtune, voltages, [pair[1] for _, pair in points]))
    return up, down


# Deck pieces

def pwl_text(argument, xs, ys, scale=1.0):
    pairs = ", ".join(f"{x:.6g}, {y * scale:.9g}" for x, y in zip(xs, ys))
    return f"pwl({argument}, {pairs})"


def select_text(index, choices, values=None):
    """Nested ternary that picks choices[k] where the index node is nearest values[k].

    values rise and default to 0, 1, 2 and so on. A single choice needs no ternary.
    """
    values = list(range(len(choices))) if values is None else list(values)
    if len(values) != len(choices) or any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise ValueError("select_text needs one rising value for each choice")
    text = choices[-1]
    for position in reversed(range(len(choices) - 1)):
        text = f"({index} < {0.5 * (values[position] + values[position + 1]):g} ? {choices[position]} : {text})"
    return text


def tuning_subcircuit(fits):
    """Band-selected tuning curves as one B-source, in GHz.

    The band bits form an index, and a ternary chain evaluates only the curve of the
    band in use, which costs a fraction of a weighted sum of all sixteen.
    """
    vdd = fits["vdd"]
    bands = sorted(fits["curves"])
    if bands != list(range(BANDS)):
        raise ValueError(f"tuning fits hold bands {bands}, not 0 to {BANDS - 1}")
    curves = []
    for band in bands:
        voltages, frequencies = extended_curve(fits, band)
        curves.append(pwl_text("v(vtune, vss)", voltages, frequencies, 1e-9))
    weights = " + ".join(f"{2 ** bit}*min(max(v(band{bit}, vss)/{vdd:g}, 0), 1)" for bit in (3, 2, 1, 0))
    return [
        "* tuning curves of the 16 bands, frequency in GHz, stopped while the bias is off",
        ".subckt tuning_model vtune band3 band2 band1 band0 bias frequency vss",
        f"bindex index vss v = {weights}",
        f"bfrequency frequency vss v = min(max(v(bias, vss)/{vdd:g}, 0), 1)*",
        f"+ {select_text('v(index)', curves)}",
        ".ends tuning_model",
    ]


def pump_subcircuit(fits, used=None):
    """Pump as up and down current sources with the measured Icp(code, vcp).

    assist_up and assist_down, the relock assist's packets, close the up and down
    switches as up and dn do, so a packet takes the same measured current.
    The code bits form an index, and a ternary chain picks the measured table of that
    code. A code outside the measured ones scales the nearest table by code over its code.
    used lists the only codes that the deck can set, where it sets fewer than all 32.
    """
    vdd = fits["vdd"]
    codes = measured_codes(fits)
    chosen = list(range(2 ** COUNTER_BITS)) if used is None else sorted(set(int(code) for code in used))
    if not chosen or not set(chosen) <= set(range(2 ** COUNTER_BITS)):
        raise ValueError(f"used codes {chosen} are not 5-bit codes")
    lines = [
        "* pump, measured up and down currents against code and vcp",
        ".subckt pump_model up dn assist_up assist_down icp4 icp3 icp2 icp1 icp0 bias vcp vss",
        "bcode code vss v = " + " + ".join(
            f"{2 ** bit}*min(max(v(icp{bit}, vss)/{vdd:g}, 0), 1)" for bit in (4, 3, 2, 1, 0)),
    ]
    for direction, column in (("up", 0), ("dn", 1)):
        choices = []
        for code in chosen:
            nearest = min(codes, key=lambda each: (abs(each - code), each))
            points = sorted((vtune, pair[column]) for (each, vtune), pair in fits["currents"].items()
                            if each == nearest)
            table = pwl_text("v(vcp, vss)", [x for x, _ in points] + [points[-1][0] + 1.0],
                             [y for _, y in points] + [points[-1][1]])
            choices.append(table if code == nearest else f"{code / nearest:.6g}*{table}")
        lines.append(f"b{direction}_current {direction}_current vss v = {select_text('v(code)', choices, chosen)}")
    lines += [
        "* up or assist_up pushes into vcp, dn or assist_down pulls out, scaled by the switch edges and the bias",
        f"bpump vss vcp i = min(max(v(bias, vss)/{vdd:g}, 0), 1)*("
        f"v(up_current)*min(max(max(v(up, vss), v(assist_up, vss))/{vdd:g}, 0), 1) - "
        f"v(dn_current)*min(max(max(v(dn, vss), v(assist_down, vss))/{vdd:g}, 0), 1))",
        ".ends pump_model",
    ]
    return lines


def detector_subcircuit(fits):
    """Tristate detector of two flip-flops with the measured delays, reset pulse and near window."""
    detector = fits["detector"]
    reset = max(detector["reset_s"] - FLOP_DELAY_S, GATE_DELAY_S)
    up_delay = max(detector["ref_to_up_s"], FLOP_DELAY_S)
    dn_delay = max(detector["fb_to_dn_s"], FLOP_DELAY_S)
    window = detector["near_window_s"]
    return [
        "* detector, up on ref and dn on fb, both cleared a reset pulse after both are set",
        "* near is high when the second edge came within the window of the first",
        ".subckt detector_model ref fb up dn near",
        "ahigh high detector_high",
        "aup_flop high ref NULL clear up upb up_flop",
        "adn_flop high fb NULL clear dn dnb dn_flop",
        "aboth [up dn] both both_gate",
        "aclear both clear reset_delay",
        "aeither [up dn] either either_gate",
        "alate either late window_delay",
        "alate_low late early late_inverter",
        "anear_flop early both NULL NULL near nearb near_flop",
        ".model detector_high d_pullup(load=0)",
        f".model up_flop d_dff(clk_delay={up_delay:.4e} set_delay={FLOP_DELAY_S:g} reset_delay={FLOP_DELAY_S:g} "
        f"ic=0 rise_delay={FLOP_DELAY_S:g} fall_delay={FLOP_DELAY_S:g})",
        f".model dn_flop d_dff(clk_delay={dn_delay:.4e} set_delay={FLOP_DELAY_S:g} reset_delay={FLOP_DELAY_S:g} "
        f"ic=0 rise_delay={FLOP_DELAY_S:g} fall_delay={FLOP_DELAY_S:g})",
        f".model both_gate d_and(rise_delay={GATE_DELAY_S:g} fall_delay={GATE_DELAY_S:g})",
        f".model reset_delay d_buffer(rise_delay={reset:.4e} fall_delay={GATE_DELAY_S:g})",
        f".model either_gate d_or(rise_delay={GATE_DELAY_S:g} fall_delay={GATE_DELAY_S:g})",
        f".model window_delay d_buffer(rise_delay={window:.4e} fall_delay={GATE_DELAY_S:g})",
        f".model late_inverter d_inverter(rise_delay={GATE_DELAY_S:g} fall_delay={GATE_DELAY_S:g})",
        f".model near_flop d_dff(clk_delay={FLOP_DELAY_S:g} set_delay={FLOP_DELAY_S:g} reset_delay={FLOP_DELAY_S:g} "
        f"ic=0 rise_delay={FLOP_DELAY_S:g} fall_delay={FLOP_DELAY_S:g})",
        ".ends detector_model",
    ]


def divider_delays(fits):
    """Pulse filter delay and output delay that together give the measured divider delay.

    The filter alone takes half a period at the highest frequency, so a measured delay
    shorter than that cannot be met and the output delay falls to one gate.
    """
    divider = fits["divider"]
    filter_delay = 0.5 / divider["fmax_hz"]
    output_delay = max(divider["delay_s"] - filter_delay - BRIDGE_DELAY_S - FLOP_DELAY_S, GATE_DELAY_S)
    return filter_delay, output_delay


def divider_total_delay(fits):
    """Ring crossing to fb probe crossing, as the deck builds it."""
    filter_delay, output_delay = divider_delays(fits)
    return LAG_S + BRIDGE_DELAY_S + filter_delay + FLOP_DELAY_S + output_delay + 0.5 * PROBE_EDGE_S


def divider_subcircuit(fits):
    """Five-bit down-counter that loads n[4:0] at its terminal count, behind a pulse filter.

    The counter runs from the loaded ratio down to 1 and loads again on the next edge, so
    a cycle lasts n input edges and a new word is taken only at the load. The inertial
    filter swallows input pulses narrower than half a period at the measured highest
    frequency, so above it the divider drops pulses as the transistor divider would.
    """
    filter_delay, output_delay = divider_delays(fits)
    lines = [
        "* divider: pulse filter, down-counter with load at terminal count, output delay",
        ".subckt divider_model ck n4 n3 n2 n1 n0 fb load",
        "afilter ck ck_kept pulse_filter",
    ]

    # Borrow chain and decrement
    lines += ["ahigh high divider_high"]
    for bit in range(COUNTER_BITS):
        lines.append(f"anot{bit} c{bit} cb{bit} counter_inverter")
    lines.append("aborrow1 cb0 z1 counter_buffer")
    for bit in range(2, COUNTER_BITS):
        lines.append(f"aborrow{bit} [z{bit - 1} cb{bit - 1}] z{bit} counter_and")
    lines.append("adecrement0 cb0 decrement0 counter_buffer")
    for bit in range(1, COUNTER_BITS):
        lines.append(f"adecrement{bit} [c{bit} z{bit}] decrement{bit} counter_xor")

    # Terminal count at a state of one, and the load choice
    lines.append("aterminal [c0 cb1 cb2 cb3 cb4] terminal counter_and")
    lines.append("aterminalb terminal terminalb counter_inverter")
    for bit in range(COUNTER_BITS):
        lines += [
            f"aload{bit} [terminal n{bit}] loaded{bit} counter_and",
            f"akeep{bit} [terminalb decrement{bit}] kept{bit} counter_and",
            f"anext{bit} [loaded{bit} kept{bit}] next{bit} counter_or",
            f"astate{bit} next{bit} ck_kept NULL NULL c{bit} state{bit}b counter_flop",
        ]

    # Mark the load and delay it to fb
    lines += [
        "aload_flop terminal ck_kept NULL NULL load loadb counter_flop_low",
        "aoutput load fb output_delay",
        f".model pulse_filter d_buffer(rise_delay={filter_delay:.4e} fall_delay={filter_delay:.4e} inertial_delay=true)",
        ".model divider_high d_pullup(load=0)",
        f".model counter_inverter d_inverter(rise_delay={GATE_DELAY_S:g} fall_delay={GATE_DELAY_S:g})",
        f".model counter_buffer d_buffer(rise_delay={GATE_DELAY_S:g} fall_delay={GATE_DELAY_S:g})",
        f".model counter_and d_and(rise_delay={GATE_DELAY_S:g} fall_delay={GATE_DELAY_S:g})",
        f".model counter_or d_or(rise_delay={GATE_DELAY_S:g} fall_delay={GATE_DELAY_S:g})",
        f".model counter_xor d_xor(rise_delay={GATE_DELAY_S:g} fall_delay={GATE_DELAY_S:g})",
        f".model counter_flop d_dff(clk_delay={FLOP_DELAY_S:g} set_delay={FLOP_DELAY_S:g} reset_delay={FLOP_DELAY_S:g} "
        f"ic=1 rise_delay={FLOP_DELAY_S:g} fall_delay={FLOP_DELAY_S:g})",
        f".model counter_flop_low d_dff(clk_delay={FLOP_DELAY_S:g} set_delay={FLOP_DELAY_S:g} "
        f"reset_delay={FLOP_DELAY_S:g} ic=0 rise_delay={FLOP_DELAY_S:g} fall_delay={FLOP_DELAY_S:g})",
        f".model output_delay d_buffer(rise_delay={output_delay:.4e} fall_delay={output_delay:.4e})",
        ".ends divider_model",
    ]
    return lines


def loop_subcircuit(fits):
    """One behavioural loop between digital control inputs and digital fb and near."""
    vdd = fits["vdd"]
    loads = fits["loads"]
    inputs = "band3 band2 band1 band0 icp4 icp3 icp2 icp1 icp0 n4 n3 n2 n1 n0 preset bias_en assist_up assist_down"
    return [
        "* behavioural loop around the kit's filter cell",
        f".subckt cindel_loop vdd vss ref {inputs} fb_d near_d",
        "",
        "* reference into the detector",
        "aref_in [ref] [ref_d] edge_bridge",
        "",
        "* control levels for the analog parts",
        "alevels [band3 band2 band1 band0 icp4 icp3 icp2 icp1 icp0 preset bias_en] "
        "[band3_a band2_a band1_a band0_a icp4_a icp3_a icp2_a icp1_a icp0_a preset_a bias_a] level_bridge",
        "",
        "* bias, vmid from the divider's Thevenin resistance",
        "bvmid vmid_source vss v = 0.5*v(bias_a, vss)",
        f"rvmid vmid_source vmid {BIAS_OHM:g} $ behavioural bias: two 20 kOhm halves of the vmid divider",
        "",
        "* detector and pump",
        "xdetector ref_d fb_d up dn near_d detector_model",
        "aswitches [up dn assist_up assist_down] [up_a dn_a assist_up_a assist_down_a] pump_bridge",
        "xpump up_a dn_a assist_up_a assist_down_a icp4_a icp3_a icp2_a icp1_a icp0_a bias_a vcp vss pump_model",
        "",
        "* filter, the kit's cell, with the pins that load it in the transistor loop",
        "xlpf vcp vtune vmid preset_a vss lpf",
        f"cpump_load vcp vss {loads['vcp_f']:.4e} $ pump output, idle, measured at the corner",
        f"cvtoi_load vtune vss {loads['vtune_f']:.4e} $ V-to-I input, measured at the corner",
        "",
        "* oscillator",
        "xtuning vtune band3_a band2_a band1_a band0_a bias_a frequency vss tuning_model",
        "nosc vdd vss frequency phase out_p out_n cindel_oscillator_model",
        "",
        "* divider",
        "aring [out_p] [ck] edge_bridge",
        "xdivider ck n4 n3 n2 n1 n0 fb_d load_d divider_model",
        "",
        "* probes",
        "aprobes [fb_d load_d near_d] [fb load near] probe_bridge",
        "",
        f".model edge_bridge adc_bridge(in_low={0.5 * vdd:g} in_high={0.5 * vdd:g} "
        f"rise_delay={BRIDGE_DELAY_S:g} fall_delay={BRIDGE_DELAY_S:g})",
        f".model level_bridge dac_bridge(out_low=0 out_high={vdd:g} out_undef={0.5 * vdd:g} "
        f"t_rise={LEVEL_EDGE_S:g} t_fall={LEVEL_EDGE_S:g})",
        f".model pump_bridge dac_bridge(out_low=0 out_high={vdd:g} out_undef={0.5 * vdd:g} "
        f"t_rise={PUMP_EDGE_S:g} t_fall={PUMP_EDGE_S:g})",
        f".model probe_bridge dac_bridge(out_low=0 out_high={vdd:g} out_undef={0.5 * vdd:g} "
        f"t_rise={PROBE_EDGE_S:g} t_fall={PROBE_EDGE_S:g})",
        f".model cindel_oscillator_model cindel_oscillator phase0={PHASE0:g}",
        ".ends cindel_loop",
    ]


# Stimulus

def reference_edges(first_s, stop_s, steps=()):
    """Rising edges of the 40 MHz reference from first_s to stop_s, each step (time, shift) moving later edges."""
    period = parameters.reference_period()
    count = int(math.floor((stop_s - first_s) / period)) + 1
    edges = first_s + period * numpy.arange(max(count, 0))
    for time, shift in steps:
        edges = numpy.where(edges >= time, edges + shift, edges)
    return edges


def reference_pwl(edges, vdd, stop_s):
    """PWL points of a 50 % reference with real edges, each rising edge mid-swing at the given time."""
    period = parameters.reference_period()
    edge = parameters.EDGE_S
    points = [(0.0, 0.0)]
    for rise in edges:
        fall = rise + 0.5 * period
        points += [(rise - 0.5 * edge, 0.0), (rise + 0.5 * edge, vdd),
                   (fall - 0.5 * edge, vdd), (fall + 0.5 * edge, 0.0)]
    points = [point for point in points if point[0] <= stop_s]
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise ValueError("reference edges overlap")
    return " ".join(f"{time:.6e} {level:g}" for time, level in points)


def level_source(name, node, vdd, initial, changes):
    """A digital input through the source resistance, from an initial level and (time, level) changes."""
    points = [(0.0, initial)]
    level = initial
    for time, new in changes:
        if new != level:
            points += [(time - 0.5 * parameters.EDGE_S, level), (time + 0.5 * parameters.EDGE_S, new)]
            level = new
    text = " ".join(f"{time:.6e} {value * vdd:g}" for time, value in points)
    return [
        f"v{name} {node}_source 0 pwl({text})",
        f"r{name} {node}_source {node} {parameters.SOURCE_OHM:g}",
        f"c{name} {node} 0 2f",
    ]


def word_changes(values, width):
    """Per-bit (time, level) changes, MSB first, of a word schedule [(time, value)]."""
    changes = [[] for _ in range(width)]
    for time, value in values:
        for index, bit in enumerate(parameters.bits(value, width)):
            changes[index].append((time, bit))
    return changes


@dataclasses.dataclass
class Loop:
    """One behavioural loop of a deck.

    name is the prefix of the loop's nets and probes. ratio, band and icp are the word,
    band and pump code at time zero, and vtune the filter's preset. words holds later
    (time, ratio, icp) changes of the ratio and pump code together. reference holds the
    rising edge times of the loop's own reference, or None where the deck's shared
    reference drives it. preset holds (time, level) changes of the preset switch, which
    starts open. assist holds the relock assist's packets (start, stop, sign), sign +1
    on assist_up and -1 on assist_down, where no logic drives the loop.
    """
    name: str
    ratio: int
    band: int
    icp: int
    vtune: float
    words: list = dataclasses.field(default_factory=list)
    reference: object = None
    preset: list = dataclasses.field(default_factory=list)
    assist: list = dataclasses.field(default_factory=list)


def assist_changes(packets):
    """(time, level) changes of assist_up and assist_down from packets (start, stop, sign)."""
    changes = {1: [], -1: []}
    for start, stop, sign in sorted(packets):
        if sign not in changes:
            raise ValueError(f"packet sign {sign} is neither +1 nor -1")
        if not 0 < start < stop:
            raise ValueError(f"packet from {start:.4g} to {stop:.4g} s is empty or before the run")
        changes[sign] += [(start, 1), (stop, 0)]
    for sign, moments in changes.items():
        times = [time for time, _ in moments]
        if any(later <= earlier for earlier, later in zip(times, times[1:])):
            raise ValueError("packets of one sign overlap")
    return changes[1], changes[-1]


def first_feedback_edge(fits, loop):
    """Time of the loop's first fb edge while vtune holds its preset.

    The oscillator starts a quarter cycle into its phase, so its k-th rising crossing falls
    at (k - 0.25)/f. The counter starts at 31 and loads on the 31st edge, and fb follows
    the load by the divider's delay.
    """
    frequency = frequency_at(fits, loop.band, loop.vtune)
    ring_edge = (COUNTER_START - PHASE0) / frequency
    return ring_edge + divider_total_delay(fits)


def locked_reference(fits, loop, stop_s, offset_s=0.0, steps=()):
    """Reference edges placed so that fb lags the first one by offset_s."""
    first = first_feedback_edge(fits, loop) - offset_s
    return reference_edges(first, stop_s, steps)


def loop_lines(fits, loop, stop_s, logic_nodes=None):
    """Stimulus and instance of one loop, its controls from logic_nodes where the logic drives it."""
    vdd = fits["vdd"]
    prefix = loop.name
    lines = [f"* loop {prefix}: N = {loop.ratio}, band {loop.band}, ICP code {loop.icp}"]

    # Give the loop its reference
    reference = f"{prefix}_ref"
    if loop.reference is not None:
        lines += [
            f"vref_{prefix} {reference}_source 0 pwl({reference_pwl(loop.reference, vdd, stop_s)})",
            f"rref_{prefix} {reference}_source {reference} {parameters.SOURCE_OHM:g}",
            f"cref_{prefix} {reference} 0 2f",
        ]
    else:
        reference = "ref"

    # Drive the control inputs
    controls = {}
    if logic_nodes:
        controls.update(logic_nodes)
    else:
        analog = []
        schedule = [(0.0, loop.ratio, loop.icp)] + list(loop.words)
        for width, names, values in (
            (5, ["n4", "n3", "n2", "n1", "n0"], [(time, ratio) for time, ratio, _ in schedule]),
            (5, ["icp4", "icp3", "icp2", "icp1", "icp0"], [(time, code) for time, _, code in schedule]),
            (4, ["band3", "band2", "band1", "band0"], [(0.0, loop.band)]),
        ):
            for name, changes in zip(names, word_changes(values, width)):
                node = f"{prefix}_{name}"
                lines += level_source(f"{prefix}_{name}", node, vdd, changes[0][1], changes[1:])
                analog.append(node)
                controls[name] = f"{prefix}_{name}_d"
        lines += level_source(f"{prefix}_preset", f"{prefix}_preset", vdd, 0, loop.preset)
        lines += level_source(f"{prefix}_bias_en", f"{prefix}_bias_en", vdd, 1, [])
        analog += [f"{prefix}_preset", f"{prefix}_bias_en"]
        controls["preset"] = f"{prefix}_preset_d"
        controls["bias_en"] = f"{prefix}_bias_en_d"

        # Drive the assist's packets from their schedule
        for name, changes in zip(("assist_up", "assist_down"), assist_changes(loop.assist)):
            lines += level_source(f"{prefix}_{name}", f"{prefix}_{name}", vdd, 0, changes)
            analog.append(f"{prefix}_{name}")
            controls[name] = f"{prefix}_{name}_d"
        lines.append(f"a{prefix}_controls [{' '.join(analog)}] [{' '.join(node + '_d' for node in analog)}] "
                     "input_bridge")

    # Place the loop
    order = ["band3", "band2", "band1", "band0", "icp4", "icp3", "icp2", "icp1", "icp0",
             "n4", "n3", "n2", "n1", "n0", "preset", "bias_en", "assist_up", "assist_down"]
    lines.append(f"x{prefix} vdd 0 {reference} {' '.join(controls[name] for name in order)} "
                 f"{prefix}_fb_d {prefix}_near_d cindel_loop")
    return lines


def loop_probes(loop):
    """Probe vectors of a loop in the deck's waveform table, keyed by LOOP_PROBES names."""
    reference = f"{loop.name}_ref" if loop.reference is not None else "ref"
    probes = {name: f"v(x{loop.name}.{name})" for name in LOOP_PROBES if name != "ref"}
    probes["ref"] = f"v({reference})"
    return probes


def preset_lines(loops):
    """Filter nodes of every loop at their preset vtune."""
    nodes = []
    for loop in loops:
        for node in ("vtune", "vcp", "xlpf.vzero"):
            nodes.append(f"v(x{loop.name}.{node})={loop.vtune:.5f}")
    return [".ic " + " ".join(nodes)] if nodes else []


def logic_lines(vdd, reset_release_s, writes, stop_s, reference_node="ref", loop_name="pll",
                model_path=LOGIC_MODEL):
    """The control logic in d_cosim, its reset and register writes from sources, and its output probes.

    writes: (time, address, data) register writes. Each holds reg_write high across the
    reference rising edge at time, with address and data set a quarter period before.
    Every logic output also appears as an analog probe of its own name, v(lock) or
    v(band3), for the waveform table. Returns the lines and the map of loop control
    names to logic outputs.
    """
    period = parameters.reference_period()
    lines = ["* control logic", f"* reset released at {reset_release_s * 1e9:.1f} ns"]
    lines += level_source("rst_n", "rst_n", vdd, 0, [(reset_release_s, 1)])
    schedule = {name: [] for name in REGISTER_INPUTS}
    for time, address, data in writes:
        start, end = time - 0.25 * period, time + 0.25 * period
        schedule["write"] += [(start, 1), (end, 0)]
        for name, bit in zip(("a2", "a1", "a0"), parameters.bits(address, 3)):
            schedule[name].append((start, bit))
        for index, bit in enumerate(parameters.bits(data, 8)):
            schedule[f"d{7 - index}"].append((start, bit))
    for name in REGISTER_INPUTS:
        lines += level_source(f"reg_{name}", f"reg_{name}", vdd, 0, schedule[name])
    inputs = ["rst_n"] + [f"reg_{name}" for name in REGISTER_INPUTS]
    lines.append(f"alogic_inputs [{reference_node} {' '.join(inputs)}] "
                 f"[ref_d {' '.join(node + '_d' for node in inputs)}] input_bridge")
    logic_inputs = (["rst_n_d", "ref_d", f"{loop_name}_fb_d", f"{loop_name}_near_d"]
                    + [f"reg_{name}_d" for name in REGISTER_INPUTS])
    outputs = [f"logic_{name}" for name in LOGIC_OUTPUTS]
    lines += [
        f"acontrol [{' '.join(logic_inputs)}] [{' '.join(outputs)}] control",
        f'.model control d_cosim(simulation="{model_path}" delay={LOGIC_DELAY_S:g})',
        "* logic outputs as analog probes, v(lock), v(band3) and so on",
        f"alogic_probes [{' '.join(outputs)}] [{' '.join(LOGIC_OUTPUTS)}] probe_levels",
        f".model probe_levels dac_bridge(out_low=0 out_high={vdd:g} out_undef={0.5 * vdd:g} "
        f"t_rise={PROBE_EDGE_S:g} t_fall={PROBE_EDGE_S:g})",
    ]
    nodes = {name: f"logic_{name}" for name in LOGIC_OUTPUTS}
    return lines, nodes


def write_deck(path, fits, loops, stop_s, max_step_s, header, netlist=None, logic=None,
               reference=None, extra_probes=(), osdi=OSCILLATOR_OSDI):
    """Write a behavioural deck of one or more loops and return its waveform table's path.

    path: the deck to write. Its table goes beside it with the suffix .txt.
    fits: block fits at the corner, from model.fits.measure_fits or nominal_fits(vdd), a
      dict with vdd, curves {band: (vtune, Hz)}, currents {(code, vcp): (up, down)},
      detector {reset_s, ref_to_up_s, fb_to_dn_s, near_window_s} and divider
      {delay_s, fmax_hz}.
    loops: Loop objects. A loop with reference=None takes the shared reference.
    stop_s, max_step_s: transient length and maximum step. The oscillator puts a time
      point 1 ps after each of its crossings, so edges keep their timing at any step.
      MAX_STEP_S (1 ns) keeps the phase error within 7 ps of a run at 200 ps.
    header: the corner's model header ($SIGNOFF_HEADER), which sets .temp and .param vdd.
    netlist: cells of the corner ($SIGNOFF_NETLIST), or circuits/lpf.spice when not given.
    logic: None, or a dict with reset_release_s, writes [(time, address, data)] and
      optional model_path, which places the control logic in d_cosim on the one loop
      (its control inputs come from the logic's outputs) with the shared reference.
    reference: rising edge times of the shared reference (needed by logic or by a loop
      with reference=None).
    extra_probes: more vectors for the table. With the logic, every logic output is a
      probe of its own name, such as v(lock), v(band3) or v(n0), and the loop's ratio,
      band and icp fields are not used.
    osdi: the compiled oscillator, loaded by pre_osdi in the deck's control block.

    The table holds time and, per loop, the vectors of loop_probes(loop). Example, a
    loop locked at N = 28 in band 1 with a 1 ns phase step at 1 us:

        loop = Loop("pll", ratio=28, band=1, icp=20, vtune=0.98)
        loop.vtune = lock_voltage(fits, 1, 28 * 40e6)
        loop.reference = locked_reference(fits, loop, 3e-6, steps=[(1e-6, 1e-9)])
        table = write_deck("step.spice", fits, [loop], 3e-6, MAX_STEP_S, header)
        spice.run("step.spice")
    """
    vdd = fits["vdd"]
    table = os.path.splitext(path)[0] + ".txt"
    if logic and len(loops) != 1:
        raise ValueError("the logic drives exactly one loop")
    if logic and any(loop.assist for loop in loops):
        raise ValueError("the logic drives the assist of its loop, so the loop takes no packet schedule")
    if any(loop.reference is None for loop in loops) or logic:
        if reference is None:
            raise ValueError("a loop on the shared reference needs reference edges")

    # Include models, the filter cell and the behavioural blocks
    lines = [f"* Cindel behavioural loops, {len(loops)} in this deck", f".include {header}"]
    lines += [f".include {netlist or FILTER_CELL}", ""]

    # Hold only the pump codes that a deck without the logic passes through.
    # Keep each code between the lowest and highest word, because a word that jumps by
    # two passes the code between them while its bits switch.
    codes = None
    if not logic:
        words = [loop.icp for loop in loops] + [code for loop in loops for _, _, code in loop.words]
        codes = range(min(words), max(words) + 1)
    lines += tuning_subcircuit(fits) + [""]
    lines += pump_subcircuit(fits, codes) + [""]
    lines += detector_subcircuit(fits) + [""]
    lines += divider_subcircuit(fits) + [""]
    lines += loop_subcircuit(fits) + [""]

    # Supply, shared reference and input bridge
    lines += [
        "* supply and shared reference",
        f"vsupply vdd 0 {vdd:g}",
        f".model input_bridge adc_bridge(in_low={0.5 * vdd:g} in_high={0.5 * vdd:g} "
        f"rise_delay={BRIDGE_DELAY_S:g} fall_delay={BRIDGE_DELAY_S:g})",
    ]
    if reference is not None:
        lines += [
            f"vref ref_source 0 pwl({reference_pwl(reference, vdd, stop_s)})",
            f"rref ref_source ref {parameters.SOURCE_OHM:g}",
            "cref ref 0 2f",
        ]
    lines.append("")

    # Add the logic and the loops
    logic_nodes = None
    if logic:
        logic_text, logic_nodes = logic_lines(
            vdd, logic["reset_release_s"], logic.get("writes", []), stop_s, loop_name=loops[0].name,
            model_path=logic.get("model_path", LOGIC_MODEL))
        lines += logic_text + [""]
    for loop in loops:
        lines += loop_lines(fits, loop, stop_s, logic_nodes) + [""]

    # Preset the filters and run
    lines += preset_lines(loops)
    probes = []
    for loop in loops:
        probes += list(loop_probes(loop).values())
    probes += list(extra_probes)
    probes = list(dict.fromkeys(probes))
    lines += [
        ".option method=trap",
        "",
        ".control",
        f"pre_osdi {osdi}",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"save {' '.join(probes)}",
        f"tran {max_step_s:g} {stop_s:g} 0 {max_step_s:g}",
        f"wrdata {table} {' '.join(probes)}",
        "let accepted_steps = length(time)",
        "print accepted_steps",
        "rusage cputime",
        ".endc",
        ".end",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return table
