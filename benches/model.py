#!/usr/bin/env python3
# ------------------------------------------------------------------
# model.py    Model parameters from block simulations, and model_k
# ------------------------------------------------------------------
# Runs as the model bench of signoff/rawmul.toml, once a corner, in
# $SIGNOFF_DIR. Each block of the signal path and the trim DAC is
# simulated alone with its next stage as load; K is the product of
# their gains. The channel is simulated at the same points, with the
# core as signoff supplies it, and the model is run in Icarus.

import argparse
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, dcsweep_figures, parse_number, read_table  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "model")
MODEL = os.path.join(ROOT, "model", "rawmul_model.sv")
RUNNER = os.path.join(ROOT, "model", "rawmul_model_run.sv")
TESTBENCH = os.path.join(ROOT, "model", "rawmul_model_tb.sv")
SPICE = os.path.join(ROOT, "spice")
CHANNEL = os.path.join(SPICE, "rawmul.spice")

FULL_SCALE   = 0.08      # V, input at full scale
AC_REFERENCE = 1e6       # Hz, gain reference of the composed response
TRIM_CODES   = (0, 1, 2, 4, 8, 16, 32, 63)
TRIM_CENTER  = 32
SIM_LIMIT    = 3600      # s, one ngspice run

# input points in units of full scale: origin, four quadrants, one axis each
POINTS = [(0, 0), (1, 1), (1, -1), (-1, 1), (-1, -1), (1, 0), (0, 1)]
AXES = [(0, 0), (1, 0), (0, 1)]

# amplitude pairs (x, y) at which the product of block gains is taken
PAIRS = [(1, 1), (0.5, 1), (1, 0.5)]
LEVELS = (1, 0.5)

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FIELD = re.compile(r"@(\w+)@")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^\.include\s+(benches/\S+)\s*$", re.M | re.I)


# ------------------------------------------------------------------
# Fitting
# ------------------------------------------------------------------

def secant(table, step):
    """Gain over a symmetric step, (out(+step) - out(-step)) / 2 step, from {input: output}."""
    if not step > 0:
        raise MeasureError(f"step {step} is not positive")
    found = {}
    for sign in (1, -1):
        match = [value for level, value in table.items() if abs(level - sign * step) <= 1e-7]
        if len(match) != 1:
            raise MeasureError(f"no single output at input {sign * step:.6g}")
        found[sign] = match[0]
    return (found[1] - found[-1]) / (2.0 * step)


def grid_key(x, y, scale=FULL_SCALE):
    """(x, y) in quarters of full scale, refusing points off that grid."""
    key = (round(4 * x / scale) / 4, round(4 * y / scale) / 4)
    if abs(x - key[0] * scale) > 1e-6 or abs(y - key[1] * scale) > 1e-6:
        raise MeasureError(f"point ({x}, {y}) is not on the grid of quarter full scale")
    return key


def by_point(xs, ys, values, scale=FULL_SCALE):
    """Map (x, y) in units of full scale to the value measured there."""
    table = {}
    for x, y, value in zip(xs, ys, values):
        key = grid_key(x, y, scale)
        if key in table:
            raise MeasureError(f"point {key} is given twice")
        table[key] = value
    return table


def need(table, keys, what):
    missing = [key for key in keys if key not in table]
    if missing:
        raise MeasureError(f"{what}: no value at {missing}")


def quadrants(pair):
    """The four sign points of an amplitude pair, ++, +-, -+, --."""
    ax, ay = pair
    return [(ax, ay), (ax, -ay), (-ax, ay), (-ax, -ay)]


def cross(table, pair=(1, 1)):
    """Four-quadrant difference v(++) - v(+-) - v(-+) + v(--) at an amplitude pair."""
    keys = quadrants(pair)
    need(table, keys, "cross difference")
    return table[keys[0]] - table[keys[1]] - table[keys[2]] + table[keys[3]]


def cross_k(table, pair=(1, 1), scale=FULL_SCALE):
    """Product gain from the four quadrant points of a pair, in units per V^2."""
    return cross(table, pair) / (4.0 * pair[0] * pair[1] * scale * scale)


def adder_gains(table, amplitude_a, amplitude_b):
    """Gains of inputs A and B from the outputs at (+-a, +-b), keyed by sign."""
    need(table, quadrants((1, 1)), "adder")
    if not (amplitude_a > 0 and amplitude_b > 0):
        raise MeasureError(f"adder amplitudes {amplitude_a}, {amplitude_b} are not positive")
    pp, pm, mp, mm = (table[key] for key in quadrants((1, 1)))
    gain_a = (pp + pm - mp - mm) / (4.0 * amplitude_a)
    gain_b = (pp - pm + mp - mm) / (4.0 * amplitude_b)
    return gain_a, gain_b


def adder_even(table):
    """Even part of the adder's output at (+-a, +-b): its mean and the part
    that follows the sign of the inputs' product, from the four sign points."""
    need(table, quadrants((1, 1)), "adder")
    pp, pm, mp, mm = (table[key] for key in quadrants((1, 1)))
    return (pp + pm + mp + mm) / 4.0, (pp + mm - pm - mp) / 4.0


def adder_drive(vx, vy, stage_x, stage_y, even=(0.0, 0.0)):
    """v1p, v1n, v2p, v2n about the idle adders' level; each stage is the gains
    from vx or vy to its n and p phases and the adder's gain of that input,
    and even is adder_even at the same swing."""
    gain_n_x, gain_p_x, gain_a = stage_x
    gain_n_y, gain_p_y, gain_b = stage_y
    xn, yn = gain_n_x * vx, gain_n_y * vy
    xp, yp = gain_p_x * vx, gain_p_y * vy
    mean, signed = even

    def add(a, b):
        return gain_a * a + gain_b * b + mean + signed * float(np.sign(a * b))

    return add(xn, yn), add(xp, yp), add(xn, yp), add(xp, yn)


def square_sum(drive):
    """v1p^2 + v1n^2 - v2p^2 - v2n^2, to which the squarer responds."""
    v1p, v1n, v2p, v2n = drive
    return v1p * v1p + v1n * v1n - v2p * v2p - v2n * v2n


def squarer_gain(current, square, pair=(1, 1)):
    """A/V^2 from the cross differences of current and square sum."""
    denominator = cross(square, pair)
    if denominator == 0:
        raise MeasureError("square sum has no cross difference")
    return cross(current, pair) / denominator


def output_gain(vout, current, pair=(1, 1)):
    """V/A of the TIAs and followers over the squarer's own currents at a pair."""
    denominator = cross(current, pair)
    if denominator == 0:
        raise MeasureError("squarer current has no cross difference")
    return cross(vout, pair) / denominator


def compose_k(stage_x, stage_y, squarer, output):
    """K of OUTP - OUTN per vx vy, the product of the block gains."""
    gain_n_x, gain_p_x, gain_a = stage_x
    gain_n_y, gain_p_y, gain_b = stage_y
    span_x = gain_p_x - gain_n_x
    span_y = gain_p_y - gain_n_y
    return 2.0 * gain_a * gain_b * span_x * span_y * squarer * output


def compression(k_full, k_half_x, k_half_y, scale=FULL_SCALE):
    """K0, CX and CY of K (1 + CX vx^2 + CY vy^2) from K at (1, 1), (1/2, 1) and (1, 1/2)."""
    span = 0.75 * scale * scale
    slope_x = (k_full - k_half_x) / span
    slope_y = (k_full - k_half_y) / span
    k_zero = k_full - (slope_x + slope_y) * scale * scale
    if k_zero == 0:
        raise MeasureError("K at zero input is zero")
    return k_zero, slope_x / k_zero, slope_y / k_zero


def bandwidth(freq, responses, reference=AC_REFERENCE):
    """-3 dB point of the product of complex responses, from its value at reference."""
    freq = np.asarray(freq, dtype=float)
    if freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must rise")
    if not freq[0] <= reference <= freq[-1]:
        raise MeasureError(f"reference {reference} Hz is outside the sweep")
    product = np.ones(freq.size, dtype=complex)
    for response in responses:
        response = np.asarray(response, dtype=complex)
        if response.shape != freq.shape:
            raise MeasureError("a response does not match the frequencies")
        product = product * response
    magnitude = np.abs(product)
    start = int(np.searchsorted(freq, reference))
    level = np.interp(math.log(reference), np.log(freq), magnitude) / math.sqrt(2.0)
    if not level > 0:
        raise MeasureError("response is zero at the reference")
    for index in range(start, freq.size):
        if magnitude[index] < level:
            if index == 0:
                raise MeasureError("response starts below -3 dB")
            f0, f1 = math.log(freq[index - 1]), math.log(freq[index])
            m0, m1 = magnitude[index - 1], magnitude[index]
            return math.exp(f0 + (f1 - f0) * (m0 - level) / (m0 - m1))
    raise MeasureError("no -3 dB point within the sweep")


def trim_weights(codes, currents):
    """DAC current at code 0 and the step of each bit, from one-bit codes."""
    table = {}
    for code, current in zip(codes, currents):
        key = int(round(code))
        if abs(code - key) > 1e-6 or key in table:
            raise MeasureError(f"trim code {code} is not a single integer code")
        table[key] = current
    need(table, [0, 1, 2, 4, 8, 16, 32], "trim DAC")
    zero = table[0]
    return zero, [table[1 << bit] - zero for bit in range(6)]


def k_error_pct(model_k, channel_k):
    if channel_k == 0 or not math.isfinite(channel_k) or not math.isfinite(model_k):
        raise MeasureError(f"channel K {channel_k} or model K {model_k} is not usable")
    return 100.0 * abs(model_k - channel_k) / abs(channel_k)


def x_phases(blocks, level):
    """Gains from vx to xn and xp; xp is X itself where X has no phase inverter."""
    gain_n = blocks["inamp_gain_x"][level]
    if not blocks["phase_inverters"]["X"]:
        return gain_n, 1.0
    return gain_n, gain_n * blocks["polinv_gain_x"][level]


def y_phases(blocks, level):
    """Gains from vy to yn and yp; yp is Y itself where Y has no phase inverter."""
    gain_n = blocks["inamp_gain"][level]
    if not blocks["phase_inverters"]["Y"]:
        return gain_n, 1.0
    return gain_n, gain_n * blocks["polinv_gain"][level]


def stages(blocks, pair):
    """Phase and adder gains of the x and y paths at an amplitude pair."""
    ax, ay = pair
    gain_a, gain_b = blocks["adder_gains"][pair]
    return (*x_phases(blocks, ax), gain_a), (*y_phases(blocks, ay), gain_b)


def fit(blocks):
    """Model parameters from the block results.

    blocks holds, by amplitude in units of full scale, inamp_gain and
    polinv_gain of the y path and inamp_gain_x and polinv_gain_x of the x
    path; phase_inverters from the channel's front end; inamp_gain_high at
    one half; adder_gains by amplitude pair; squarer (current by point)
    and squarer_vout (OUTP - OUTN of its TIAs and followers by point);
    tia_transimpedance, outbuf_gain, trim_codes, trim_currents, freq and
    responses.
    """
    current = blocks["squarer"]
    transimpedance = blocks["tia_transimpedance"]
    follower = blocks["outbuf_gain"]
    scale = transimpedance * follower
    products = {}
    for pair in PAIRS:
        stage_x, stage_y = stages(blocks, pair)
        square = {point: square_sum(adder_drive(point[0] * FULL_SCALE, point[1] * FULL_SCALE,
                                                stage_x, stage_y))
                  for point in quadrants(pair)}
        squarer = squarer_gain(current, square, pair)
        output = output_gain(blocks["squarer_vout"], current, pair)
        products[pair] = compose_k(stage_x, stage_y, squarer, output)
        if pair == (1, 1):
            gains = dict(zip(["xn_gain", "xp_gain", "adder_gain_a"], stage_x))
            gains.update(zip(["yn_gain", "yp_gain", "adder_gain_b"], stage_y))
            gains.update(squarer_gain=squarer, output_gain=output,
                         tia_transimpedance=transimpedance, outbuf_gain=follower,
                         k_full_scale=products[pair])
    k_zero, cubic_x, cubic_y = compression(products[(1, 1)], products[(0.5, 1)],
                                           products[(1, 0.5)])
    need(current, AXES, "squarer")
    trim_zero, trim_bits = trim_weights(blocks["trim_codes"], blocks["trim_currents"])
    return {
        "K": k_zero,
        "CX": cubic_x,
        "CY": cubic_y,
        "QX": scale * (current[(1, 0)] - current[(0, 0)]) / FULL_SCALE ** 2,
        "QY": scale * (current[(0, 1)] - current[(0, 0)]) / FULL_SCALE ** 2,
        "OFFSET": scale * current[(0, 0)],
        "TRIM_ZERO": scale * trim_zero,
        **{f"TRIM_BIT{bit}": scale * step for bit, step in enumerate(trim_bits)},
        # The high range's 40 mV leaves the Y amplifier at the swing that 80 mV
        # gives in the standard range, so the stages after it compress as they
        # do at full scale; the ratio is taken against the full-scale gain.
        "RANGE_RATIO": blocks["inamp_gain_high"] / blocks["inamp_gain"][1],
        "BW_HZ": bandwidth(blocks["freq"], blocks["responses"]),
    }, gains


# ------------------------------------------------------------------
# Front end of the channel netlist
# ------------------------------------------------------------------

AMPLIFIERS = ("rawmul_inamp", "rawmul_inamp_range")
FRONT_END_CELLS = AMPLIFIERS + ("rawmul_polinv", "rawmul_core")


def spice_lines(text):
    """Statements of a SPICE text, continuation lines joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasureError("a continuation line opens the netlist")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subckt_pins(text, name):
    """Pin names of one .subckt, upper case."""
    for line in spice_lines(text):
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1].lower() == name:
            return [field.upper() for field in fields[2:] if "=" not in field]
    raise MeasureError(f"no subcircuit {name}")


def read_pins(cells=FRONT_END_CELLS, directory=SPICE):
    """{cell: pins} from each cell's own netlist."""
    pins = {}
    for cell in cells:
        path = os.path.join(directory, cell + ".spice")
        try:
            with open(path, encoding="utf-8") as handle:
                pins[cell] = subckt_pins(handle.read(), cell)
        except OSError as error:
            raise MeasureError(f"{path}: {error.strerror}") from None
    return pins


def phase_inverters(text, pins):
    """For X and Y, True where the core's positive phase comes from a
    rawmul_polinv on the amplifier's output, False where it is the pin itself."""
    holders = {}
    name = None
    for line in spice_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            name = fields[1].lower()
            holders[name] = []
        elif keyword == ".ends":
            name = None
        elif name is not None and keyword.startswith("x"):
            nodes = [field.upper() for field in fields[1:] if "=" not in field]
            holders[name].append((nodes[-1].lower(), nodes[:-1]))
    cores = [(name, nodes) for name, found in holders.items()
             for cell, nodes in found if cell == "rawmul_core"]
    if len(cores) != 1:
        raise MeasureError(f"the channel has {len(cores)} instances of rawmul_core, not one")
    holder, core = cores[0]

    def node(cell, nodes, pin):
        if len(nodes) != len(pins[cell]):
            raise MeasureError(f"an instance of {cell} has {len(nodes)} nodes for "
                               f"{len(pins[cell])} pins")
        return nodes[pins[cell].index(pin)]

    found = {}
    for path in ("X", "Y"):
        negative = node("rawmul_core", core, path + "N")
        positive = node("rawmul_core", core, path + "P")
        amplifiers = [(cell, nodes) for cell, nodes in holders[holder] if cell in AMPLIFIERS
                      and node(cell, nodes, "OUT") == negative]
        if len(amplifiers) != 1 or node(*amplifiers[0], "IN") != path:
            raise MeasureError(f"the core's {path}N is not the output of one amplifier on {path}")
        if positive == path:
            found[path] = False
            continue
        inverters = [nodes for cell, nodes in holders[holder] if cell == "rawmul_polinv"
                     and node(cell, nodes, "OUT") == positive
                     and node(cell, nodes, "IN") == negative]
        if len(inverters) != 1:
            raise MeasureError(f"the core's {path}P is neither {path} nor its phase inverter")
        found[path] = True
    return found


def channel_phase_inverters(path=CHANNEL):
    with open(path, encoding="utf-8") as handle:
        return phase_inverters(handle.read(), read_pins())


# ------------------------------------------------------------------
# Decks and runs
# ------------------------------------------------------------------

def fill(template, fields):
    """Replace every @name@ of a deck; an unknown or unused name fails."""
    used = set(FIELD.findall(template))
    missing = used - set(fields)
    if missing:
        raise MeasureError(f"deck fields without a value: {sorted(missing)}")
    extra = set(fields) - used
    if extra:
        raise MeasureError(f"values for no deck field: {sorted(extra)}")
    return FIELD.sub(lambda match: str(fields[match.group(1)]), template)


def values(items):
    """A compose list; ngspice reads "a -b" as a difference, so negatives are bracketed."""
    texts = [f"{value:.9g}" for value in items]
    return " ".join(f"({text})" if text.startswith("-") else text for text in texts)


def deck_text(name, fields, header, netlist, before=""):
    """A runnable deck: title, header, netlist, then the bench body."""
    path = os.path.join(DECKS, name + ".sp")
    with open(path, encoding="utf-8") as handle:
        title, _, body = handle.read().partition("\n")
    body = INCLUDE.sub(lambda match: ".include " + os.path.join(ROOT, match.group(1)), body)
    return "\n".join([title, f".include {header}", f".include {netlist}", before,
                      fill(body, fields)])


def channel_subckt(path=CHANNEL):
    """The rawmul subcircuit alone; signoff supplies the blocks it includes."""
    with open(path, encoding="utf-8") as handle:
        lines = handle.read().splitlines()
    kept = [line for line in lines if not line.lower().startswith(".include")]
    text = "\n".join(kept)
    if ".subckt rawmul " not in text:
        raise MeasureError(f"{path}: no rawmul subcircuit")
    return text


def figures(text):
    """name = number lines of a run's output."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = parse_number(match.group(2), match.group(1))
    return found


def start(name, deck, directory):
    path = os.path.join(directory, name + ".sp")
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(deck)
    log = open(os.path.join(directory, name + ".log"), "w", encoding="utf-8")
    process = subprocess.Popen(["ngspice", "-b", path], cwd=directory, stdout=log,
                               stderr=subprocess.STDOUT)
    return name, process, log


def finish(job, directory):
    name, process, log = job
    try:
        code = process.wait(timeout=SIM_LIMIT)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise MeasureError(f"{name}: ngspice had not finished after {SIM_LIMIT} s") from None
    finally:
        log.close()
    with open(os.path.join(directory, name + ".log"), encoding="utf-8", errors="replace") as handle:
        text = handle.read()
    if code != 0 or re.search(r"^\s*error", text, re.M | re.I):
        raise MeasureError(f"{name}: ngspice failed (exit {code}), see {name}.log")
    return text


def simulate(name, fields, directory, header, netlist, before=""):
    return finish(start(name, deck_text(name, fields, header, netlist, before), directory),
                  directory)


def response(directory, name):
    table = read_table(os.path.join(directory, name + "_ac.txt"), ["frequency", "re", "im"])
    return table["frequency"], table["re"] + 1j * table["im"]


def point_lists(points):
    return (values(sx * FULL_SCALE for sx, _ in points),
            values(sy * FULL_SCALE for _, sy in points))


def transfer(drive, vout):
    """{input: output} of a block's sweep."""
    return {float(level): float(value) for level, value in zip(drive, vout)}


def run_blocks(directory, header, netlist, vdd):
    """Simulate the blocks in signal order and gather what fit() needs."""
    blocks = {"phase_inverters": channel_phase_inverters()}
    inputs = [sign * level * FULL_SCALE for level in LEVELS for sign in (1, -1)] + [0.0]
    simulate("inamp", {"inputs": values(inputs), "vdd": vdd}, directory, header, netlist)
    table = read_table(os.path.join(directory, "inamp.txt"),
                       ["range", "drive", "vout", "voutx"])
    low = table["range"] == 0
    standard = transfer(table["drive"][low], table["vout"][low])
    high = transfer(table["drive"][~low], table["vout"][~low])
    standard_x = transfer(table["drive"][low], table["voutx"][low])
    blocks["inamp_gain"] = {level: secant(standard, level * FULL_SCALE) for level in LEVELS}
    blocks["inamp_gain_x"] = {level: secant(standard_x, level * FULL_SCALE) for level in LEVELS}
    blocks["inamp_gain_high"] = secant(high, 0.5 * FULL_SCALE)
    swings = {level: abs(blocks["inamp_gain"][level]) * level * FULL_SCALE for level in LEVELS}
    swings_x = {level: abs(blocks["inamp_gain_x"][level]) * level * FULL_SCALE
                for level in LEVELS}

    inputs = [0.0]
    for amplitude in (swings, swings_x):
        for level in LEVELS:
            for sign in (1, -1):
                if all(abs(sign * amplitude[level] - known) > 1e-7 for known in inputs):
                    inputs.append(sign * amplitude[level])
    simulate("polinv", {"inputs": values(inputs)}, directory, header, netlist)
    table = read_table(os.path.join(directory, "polinv.txt"), ["drive", "vout"])
    table = transfer(table["drive"], table["vout"])
    blocks["polinv_gain"] = {level: secant(table, swings[level]) for level in LEVELS}
    blocks["polinv_gain_x"] = {level: secant(table, swings_x[level]) for level in LEVELS}

    # adders at the x and y swings of each pair, four signs a pair
    drives = [(sa * swings_x[ax], sb * swings[ay]) for ax, ay in PAIRS
              for sa, sb in quadrants((1, 1))]
    simulate("adder", {"ina": values(a for a, _ in drives), "inb": values(b for _, b in drives),
                       "va_ac": f"{blocks['inamp_gain'][1] * FULL_SCALE:.9g}"},
             directory, header, netlist)
    table = read_table(os.path.join(directory, "adder.txt"), ["ina", "inb", "vout"])
    if len(table["vout"]) != len(drives):
        raise MeasureError(f"adder gave {len(table['vout'])} points for {len(drives)}")
    blocks["adder_gains"] = {}
    blocks["adder_even"] = {}
    for index, pair in enumerate(PAIRS):
        rows = range(4 * index, 4 * index + 4)
        for row, (a, b) in zip(rows, drives[4 * index:4 * index + 4]):
            if abs(table["ina"][row] - a) > 1e-7 or abs(table["inb"][row] - b) > 1e-7:
                raise MeasureError(f"adder row {row} is not at ({a:.6g}, {b:.6g})")
        signs = dict(zip(quadrants((1, 1)), (table["vout"][row] for row in rows)))
        blocks["adder_gains"][pair] = adder_gains(signs, swings_x[pair[0]], swings[pair[1]])
        blocks["adder_even"][pair] = adder_even(signs)

    # squarer gates at each point, with the adders' even part, which
    # reaches the output wherever the squarer's P and N are unequal; the
    # axis points and the AC drive of a unit vY at vX = +80 mV take the
    # linear part alone
    points, drives = [], []
    for pair in PAIRS:
        for point in quadrants(pair):
            points.append(point)
            drives.append(adder_drive(point[0] * FULL_SCALE, point[1] * FULL_SCALE,
                                      *stages(blocks, pair), blocks["adder_even"][pair]))
    for point in AXES:
        points.append(point)
        drives.append(adder_drive(point[0] * FULL_SCALE, point[1] * FULL_SCALE,
                                  *stages(blocks, (1, 1))))
    bias = adder_drive(FULL_SCALE, 0.0, *stages(blocks, (1, 1)))
    unit = [a - b for a, b in zip(adder_drive(FULL_SCALE, 1.0, *stages(blocks, (1, 1))), bias)]
    vx, vy = point_lists(points)
    fields = {"vx": vx, "vy": vy,
              **{name: values(drive[index] for drive in drives)
                 for index, name in enumerate(["d1p", "d1n", "d2p", "d2n"])},
              **{name + "_ac": f"{bias[index]:.9g}"
                 for index, name in enumerate(["d1p", "d1n", "d2p", "d2n"])},
              **{name: f"{unit[index]:.9g}"
                 for index, name in enumerate(["ac1p", "ac1n", "ac2p", "ac2n"])}}
    simulate("squarer", fields, directory, header, netlist)
    table = read_table(os.path.join(directory, "squarer.txt"),
                       ["vx", "vy", "il", "ir", "iout", "vout"])
    blocks["squarer"] = by_point(table["vx"], table["vy"], table["iout"])
    blocks["squarer_vout"] = by_point(table["vx"], table["vy"], table["vout"])
    idle = table["il"][points.index((0, 0))]
    peak = max(abs(value - idle) for value in table["il"])

    found = figures(simulate("tia", {"iamp": f"{peak:.9g}"}, directory, header, netlist))
    blocks["tia_transimpedance"] = found["tia_transimpedance"]
    level = found["tia_level"]
    swing_out = blocks["tia_transimpedance"] * peak
    found = figures(simulate("outbuf", {"level": f"{level:.9g}",
                                        "high": f"{level + swing_out:.9g}",
                                        "low": f"{level - swing_out:.9g}",
                                        "step": f"{-swing_out:.9g}"},
                             directory, header, netlist))
    blocks["outbuf_gain"] = found["outbuf_gain"]

    simulate("trimdac", {"vdd": vdd}, directory, header, netlist)
    table = read_table(os.path.join(directory, "trimdac.txt"), ["code", "iout"])
    blocks["trim_codes"] = table["code"]
    blocks["trim_currents"] = table["iout"]

    responses = []
    freq = None
    for name in ["inamp", "polinv", "adder", "squarer", "tia", "outbuf"]:
        frequency, value = response(directory, name)
        if freq is None:
            freq = frequency
        elif frequency.shape != freq.shape or np.any(np.abs(frequency / freq - 1) > 1e-6):
            raise MeasureError(f"{name}: response frequencies differ from the others")
        responses.append(value)
    blocks["freq"] = freq
    blocks["responses"] = responses
    return blocks


# ------------------------------------------------------------------
# Model runs in Icarus
# ------------------------------------------------------------------

def compile_model(top, source, parameters, binary):
    """iverilog of the model under one of its wrappers, with the parameters set."""
    for tool in ["iverilog", "vvp"]:
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not on PATH")
    command = ["iverilog", "-g2012", "-I", os.path.dirname(MODEL), "-o", binary]
    command += [f"-P{top}.{key}={value:.12g}" for key, value in parameters.items()]
    command += [MODEL, source]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"iverilog failed on {top}: {result.stderr.strip()}")


def run_model(parameters, points, directory, name="model"):
    """vout of the model at (vx, vy, range, code) points, and their faults."""
    binary = os.path.join(directory, name + ".vvp")
    compile_model("rawmul_model_run", RUNNER, parameters, binary)
    source = os.path.join(directory, name + "_points.txt")
    target = os.path.join(directory, name + "_out.txt")
    with open(source, "w", encoding="utf-8") as handle:
        for vx, vy, high, code in points:
            handle.write(f"{vx:.9g} {vy:.9g} {int(high)} {int(code)}\n")
    result = subprocess.run(["vvp", "-n", binary, f"+points={source}", f"+out={target}"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"vvp failed: {result.stdout.strip()} {result.stderr.strip()}")
    table = read_table(target, ["vx", "vy", "range", "code", "vout", "fault"])
    if len(table["vout"]) != len(points):
        raise MeasureError(f"model gave {len(table['vout'])} points for {len(points)}")
    return table


def model_range_ratio(parameters, directory):
    """The range bench's ratio taken on the model: vx at +80 mV, vy from -40 to +40 mV."""
    half = FULL_SCALE / 2
    points = [(FULL_SCALE, -half, high, TRIM_CENTER) for high in (0, 1)] \
        + [(FULL_SCALE, half, high, TRIM_CENTER) for high in (0, 1)]
    table = run_model(parameters, points, directory, "range")
    standard = table["vout"][2] - table["vout"][0]
    high = table["vout"][3] - table["vout"][1]
    if standard == 0:
        raise MeasureError("the model's standard range has no gain")
    return high / standard


def run_testbench(parameters, directory):
    """The model's self-checking testbench with this corner's parameters."""
    binary = os.path.join(directory, "testbench.vvp")
    compile_model("rawmul_model_tb", TESTBENCH, parameters, binary)
    result = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True)
    with open(os.path.join(directory, "testbench.log"), "w", encoding="utf-8") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "PASS: rawmul_model_tb" not in result.stdout:
        raise MeasureError("the model testbench failed with the fitted parameters, see testbench.log")


def write_parameters(path, parameters, gains):
    with open(path, "w", encoding="utf-8") as handle:
        for key, value in list(parameters.items()) + list(gains.items()):
            handle.write(f"{key} {value:.9g}\n")


def read_parameters(path):
    parameters = {}
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != 2:
            raise MeasureError(f"{path} line {number}: expected a name and a value")
        parameters[fields[0]] = parse_number(fields[1], f"{path} line {number}")
    return parameters


# ------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------

def bench():
    try:
        directory = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = parse_number(os.environ["SIGNOFF_VDD"], "SIGNOFF_VDD")
    except KeyError as error:
        raise MeasureError(f"{error.args[0]} is not set") from None
    with open(os.path.join(directory, ".spiceinit"), "w", encoding="utf-8") as handle:
        handle.write(SPICEINIT)

    # the channel runs beside the block benches
    points = POINTS + quadrants(PAIRS[1]) + quadrants(PAIRS[2])
    vx, vy = point_lists(points)
    channel = start("channel", deck_text("channel", {"vx": vx, "vy": vy}, header, netlist,
                                         channel_subckt()), directory)
    try:
        blocks = run_blocks(directory, header, netlist, vdd)
    finally:
        finish(channel, directory)
    table = read_table(os.path.join(directory, "channel.txt"), ["vx", "vy", "vout"])
    channel_points = by_point(table["vx"], table["vy"], table["vout"])

    parameters, gains = fit(blocks)
    write_parameters(os.path.join(directory, "model_params.txt"), parameters, gains)
    run_testbench(parameters, directory)
    model = run_model(parameters, [(sx * FULL_SCALE, sy * FULL_SCALE, 0, TRIM_CENTER)
                                   for sx, sy in points], directory)
    if np.any(model["fault"] != 0):
        raise MeasureError("the model flagged a point of the bench")
    model_points = by_point(model["vx"], model["vy"], model["vout"])

    model_k = cross_k(model_points)
    channel_k = cross_k(channel_points)
    print(f"model_k = {model_k:.6g}")
    print(f"channel_k = {channel_k:.6g}")
    print(f"k_error_pct = {k_error_pct(model_k, channel_k):.6g}")
    for pair, name in [(PAIRS[1], "half_x"), (PAIRS[2], "half_y")]:
        error = k_error_pct(cross_k(model_points, pair), cross_k(channel_points, pair))
        print(f"k_{name}_error_pct = {error:.6g}")
    print(f"model_bw_mhz = {parameters['BW_HZ'] / 1e6:.6g}")
    print(f"model_range_ratio = {model_range_ratio(parameters, directory):.6g}")
    print(f"model_offset_mv = {1000 * model_points[(0, 0)]:.6g}")
    print(f"channel_offset_mv = {1000 * channel_points[(0, 0)]:.6g}")


# ------------------------------------------------------------------
# Records
# ------------------------------------------------------------------

SURFACE_STEPS = 33
MODEL_KEYS = ["K", "CX", "CY", "QX", "QY", "OFFSET", "TRIM_ZERO"] + [f"TRIM_BIT{bit}" for bit in range(6)] \
    + ["RANGE_RATIO", "BW_HZ"]


def records(parameter_file, directory):
    """Linearity surface and trim curve of the model at one corner."""
    found = read_parameters(parameter_file)
    missing = [key for key in MODEL_KEYS if key not in found]
    if missing:
        raise MeasureError(f"{parameter_file}: no {', '.join(missing)}")
    parameters = {key: found[key] for key in MODEL_KEYS}
    os.makedirs(directory, exist_ok=True)

    grid = np.linspace(-FULL_SCALE, FULL_SCALE, SURFACE_STEPS)
    points = [(vx, vy, 0, TRIM_CENTER) for vx in grid for vy in grid]
    table = run_model(parameters, points, directory, "surface")
    with open(os.path.join(directory, "surface.csv"), "w", encoding="utf-8") as handle:
        handle.write("vx_mv,vy_mv,vout_mv\n")
        for vx, vy, vout in zip(table["vx"], table["vy"], table["vout"]):
            handle.write(f"{1000 * vx:.4f},{1000 * vy:.4f},{1000 * vout:.6f}\n")

    # the DC nonlinearity of the surface, as the dcsweep bench defines it
    figures_found = dcsweep_figures(table)
    with open(os.path.join(directory, "summary.txt"), "w", encoding="utf-8") as handle:
        for key, value in figures_found.items():
            handle.write(f"{key} {value:.6g}\n")

    points = [(0.0, 0.0, 0, code) for code in range(64)]
    table = run_model(parameters, points, directory, "trim")
    with open(os.path.join(directory, "trim.csv"), "w", encoding="utf-8") as handle:
        handle.write("code,vout_mv\n")
        for code, vout in zip(table["code"], table["vout"]):
            handle.write(f"{int(code)},{1000 * vout:.6f}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model bench, or model records at one corner")
    commands = parser.add_subparsers(dest="command")
    record = commands.add_parser("records", help="surface and trim curve from fitted parameters")
    record.add_argument("parameters", help="model_params.txt of a model bench run")
    record.add_argument("directory", help="folder for surface.csv and trim.csv")
    options = parser.parse_args(argv)
    try:
        if options.command == "records":
            records(options.parameters, options.directory)
        else:
            bench()
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
