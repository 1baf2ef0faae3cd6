import os
import re
import resource
import string
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "loop_decks"
KIT_CELLS = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

F_REF = 125e6
RATIO = 32
F_TARGET = F_REF * RATIO
NOMINAL_FINE_STEP = 150e3
NOMINAL_TDC_STEP = 7e-12

# ngspice prints these on a failed or voided run
FAILURES = (
    r"(?i)\berror\b",
    r"(?i)timestep too small",
    r"(?i)simulation\(s\) aborted",
    r"(?i)no such vector",
    r"(?i)measure.*fail",
)


class BenchError(Exception):
    pass


# SIGNOFF ENVIRONMENT

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    return {
        "folder": folder,
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ["SIGNOFF_CORNER"],
    }


# DECKS

def kit_cells(names, netlist_text, library=None):
    """Kit standard cells that the netlist does not define yet, as SPICE text."""
    if library is None:
        if not os.environ.get("PDK_ROOT"):
            raise BenchError("PDK_ROOT is not set, so the kit's cell library cannot be found")
        library = Path(os.environ["PDK_ROOT"]) / KIT_CELLS
    library_text = Path(library).read_text()
    found = []
    for name in names:
        if re.search(rf"^\.subckt\s+{re.escape(name)}\s", netlist_text, re.M | re.I):
            continue
        match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b", library_text, re.M | re.S | re.I)
        if match is None:
            raise BenchError(f"{name} is not in the kit's cell library")
        found.append(match.group(0))
    return "\n".join(found) + "\n"


def write_deck(template, target, values):
    """Fills the $NAME fields of a deck template; a field left unfilled is an error."""
    text = Path(template).read_text()
    filled = string.Template(text).safe_substitute({key: str(value) for key, value in values.items()})
    left = sorted(set(re.findall(r"\$([A-Z][A-Z0-9_]*)", filled)))
    if left:
        raise BenchError(f"{Path(template).name}: no value for " + ", ".join(left))
    Path(target).write_text(filled)
    return Path(target)


def run_ngspice(deck):
    """Runs a deck in its own folder and returns the log; any sign of failure raises."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exit code {result.returncode}, see {log}")
    for pattern in FAILURES:
        match = re.search(pattern, text)
        if match:
            line = text[text.rfind("\n", 0, match.start()) + 1:text.find("\n", match.start())]
            raise BenchError(f"{deck.name}: {line.strip()} (see {log})")
    return text


def read_table(path, names):
    """Reads a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise BenchError(f"{path.name} holds no data")
    header = lines[0].split()
    if len(header) != len(names) + 1:
        raise BenchError(f"{path.name}: {len(header)} columns, expected {len(names) + 1}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise BenchError(f"{path.name}: unreadable line ({error})")
    if data.ndim != 2 or data.shape[1] != len(names) + 1 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name}: ragged or non-finite data")
    table = {"time": data[:, 0]}
    for k, name in enumerate(names):
        table[name] = data[:, k + 1]
    return table


def read_values(log, names):
    """Values echoed by a deck as 'name = number'."""
    values = {}
    for name in names:
        matches = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M)
        if not matches:
            raise BenchError(f"the deck printed no {name}")
        try:
            values[name] = float(matches[-1])
        except ValueError:
            raise BenchError(f"{name} = {matches[-1]} is not a number")
        if not np.isfinite(values[name]):
            raise BenchError(f"{name} = {matches[-1]} is not finite")
    return values


# WAVEFORMS

def crossings(time, value, level, rising=True):
    """Linearly interpolated times at which value crosses level."""
    before = value[:-1] - level
    after = value[1:] - level
    if rising:
        index = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        index = np.nonzero((before > 0) & (after <= 0))[0]
    share = before[index] / (before[index] - after[index])
    return time[index] + share * (time[index + 1] - time[index])


def mean_frequency(edges):
    """Frequency from a straight-line fit of edge times against edge count."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 3:
        raise BenchError(f"{len(edges)} edges are too few for a frequency")
    period = np.polyfit(np.arange(len(edges)), edges, 1)[0]
    if period <= 0:
        raise BenchError("edges are not in time order")
    return 1.0 / period


def edges_between(fast, slow):
    """Number of fast edges in each interval between successive slow edges."""
    fast = np.asarray(fast)
    slow = np.asarray(slow)
    if len(slow) < 2:
        raise BenchError("fewer than two divider edges")
    return np.array([np.count_nonzero((fast >= a) & (fast < b)) for a, b in zip(slow[:-1], slow[1:])])


def worst_count(counts, nominal=RATIO):
    """The count farthest from nominal, so that one wrong interval shows in the figure."""
    counts = np.asarray(counts)
    if len(counts) == 0:
        raise BenchError("no intervals counted")
    return int(counts[np.argmax(np.abs(counts - nominal))])


def sample(time, value, instants):
    return np.interp(instants, time, value)


def div_to_ref(div_edges, ref_edges):
    """DIV edge time less that of the nearest REF edge, for every DIV edge."""
    div_edges = np.asarray(div_edges, dtype=float)
    ref_edges = np.asarray(ref_edges, dtype=float)
    if len(ref_edges) == 0:
        raise BenchError("no REF edge")
    nearest = np.abs(div_edges[:, None] - ref_edges[None, :]).argmin(axis=1)
    return div_edges - ref_edges[nearest]


# LOOP FIGURES

def half_code_error(ones):
    ones = np.rint(np.asarray(ones)).astype(int)
    if np.any((ones < 0) | (ones > 32)):
        raise BenchError("a TDC word with fewer than 0 or more than 32 ones")
    return 2 * ones - 33


def lock_run(errors, limit=2, window=64):
    """First cycle of the final run of errors within limit, and whether that run lasts window cycles."""
    errors = np.asarray(errors)
    bad = np.nonzero(np.abs(errors) > limit)[0]
    first = int(bad[-1]) + 1 if len(bad) else 0
    return first, (len(errors) - first) >= window


def correction_sign(lateness, preset, fines, pull, least=1e-12):
    """+1 when FINE first moves to cancel the DIV lateness measured on the waveforms and the loop then
    pulls DIV against that lateness by at least least, -1 when either goes the wrong way, 0 when FINE
    never moves.

    A late DIV edge needs a higher FINE (a faster DCO). pull is the closed loop's DIV edge less the
    held run's at the same count, so it holds the loop's own correction and none of the oscillator's
    drift. The decoded TDC error is not used, so an inverted sampler output cannot pass."""
    fines = np.asarray(fines)
    direction = np.sign(lateness)
    moved = fines[fines != preset]
    if direction == 0 or len(moved) == 0:
        return 0
    first_move = np.sign(moved[0] - preset)
    pulled = np.sign(pull) == -direction and abs(pull) >= least
    return 1 if first_move == direction and pulled else -1


def lock_code(codes, frequencies, target=F_TARGET):
    """Code at which a straight line through the measured points meets the target, and the slope."""
    codes = np.asarray(codes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if len(codes) < 2 or len(set(codes)) < 2:
        raise BenchError("two different codes are needed for a slope")
    slope, offset = np.polyfit(codes, frequencies, 1)
    if slope <= 0:
        raise BenchError(f"frequency falls as the code rises ({slope:.3g} Hz a code)")
    return (target - offset) / slope, slope


def gain_setting(fine_step, tdc_step):
    """gain input of logic_cosim that holds Kp*G at its value for 150 kHz and 7 ps."""
    gain = 64.0 * (NOMINAL_FINE_STEP / fine_step) * (tdc_step / NOMINAL_TDC_STEP)
    return int(min(255, max(1, round(gain))))


def spur_dbc(time, value, carrier, offset, span):
    """Larger sideband at carrier +- offset against the carrier, over the last span seconds."""
    stop = time[-1]
    start = stop - span
    if start < time[0]:
        raise BenchError("the run is shorter than the spur window")
    points = 1 << int(np.ceil(np.log2(span * carrier * 16)))
    grid = np.linspace(start, stop, points, endpoint=False)
    trace = np.interp(grid, time, value)
    trace = (trace - trace.mean()) * np.hanning(points)
    spectrum = np.abs(np.fft.rfft(trace))
    frequency = np.fft.rfftfreq(points, grid[1] - grid[0])

    def peak(centre):
        near = np.abs(frequency - centre) <= 1.5 / span
        if not np.any(near):
            raise BenchError(f"{centre:.4g} Hz is outside the spectrum")
        return spectrum[near].max()

    main = peak(carrier)
    side = max(peak(carrier - offset), peak(carrier + offset))
    return 20 * np.log10(side / main)


def print_figure(name, value):
    print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def cpu_seconds():
    """CPU time of this process and of every ngspice run it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# BENCH PIECES

KIT_CELL_NAMES = ("sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__buf_4",
                  "sky130_fd_sc_hd__nor2b_2")
POINT = 24e-9        # length of each oscillator run at fixed codes
MEASURE = 8e-9       # frequency window at the end of it

# START-UP
# In forced mode the logic shows the preset codes from time zero. The Verilated logic applies its
# asynchronous reset only on a clock edge, so RSTN rises just after the first DIV edge, with REF
# edges every 0.5 ns from before it. That burst lets the bus master write the presets (third to
# eighth REF edges after RSTN) and the sequencer pass LOAD (to the thirteenth) before the second
# DIV edge, where a chip at 125 MHz would take 13 reference cycles. The DIV domain leaves reset on
# its third edge and the release takes two more, so the sample of the fifth DIV edge is the first
# that moves FINE.
RESET_DELAY = 0.5e-9   # RSTN rises this long after the first DIV edge
PREAMBLE_START = 0.6e-9
PREAMBLE_PERIOD = 0.5e-9
PREAMBLE_HIGH = 0.2e-9
RELEASE_EDGES = 16     # after RSTN: the writes, CONTROL and LOAD, with three to spare
FIRST_TRACKED = 4      # index of the DIV edge whose sample the filter uses first


# At ff and -40 C the whole deck's operating point fails without a shunt of 1 nS from every node to
# ground, and ngspice's transient operating point never ends while the tank runs. At ss the same
# shunt moved the held oscillator's first DIV edge from 1.8 to 14.7 ns and its frequency at the
# same codes by 28 MHz, so it is set only where the operating point needs it, and the held run and
# the whole deck always carry the same (design note "Whole deck at ff: no operating point").
SHUNT_CORNERS = ("ff",)


def shunt_option(corner):
    """The .option line of the node shunt, or a comment where the corner needs none."""
    if corner in SHUNT_CORNERS:
        return ".option rshunt=1e9"
    return "* no node shunt at this corner"


def prepare(env):
    """Kit cells and a logic wrapper with its library path filled in, in the run folder."""
    folder = env["folder"]
    netlist_text = env["netlist"].read_text()
    (folder / "kitcells.spice").write_text(kit_cells(KIT_CELL_NAMES, netlist_text))
    wrapper = (ROOT / "benches" / "logic_cosim.sp").read_text().replace("$ROOT", str(ROOT))
    (folder / "logic_cosim.sp").write_text(wrapper)
    library = ROOT / "build" / "cosim" / "pufloc_cosim.so"
    if not library.exists():
        raise BenchError(f"{library} is missing; run make cosim")
    return {"HEADER": env["header"], "NETLIST": env["netlist"], "KITCELLS": folder / "kitcells.spice",
            "ROOT": ROOT, "SHUNT": shunt_option(env["corner"])}


def reference(first_edge):
    """REF from a pulse source with 50 ps edges, 100 ohm and a kit inverter on the bench supply."""
    return "\n".join([
        f"VREFSOURCE refsource 0 pulse({{vdd}} 0 {first_edge:.6e} 50p 50p {0.5 / F_REF - 50e-12:.6e} {1 / F_REF:.6e})",
        "RREFSOURCE refsource refdrive 100",
        "XREFDRIVE refdrive 0 0 bench bench ref sky130_fd_sc_hd__inv_2",
    ])


def reference_edges(rises, highs):
    """REF as reference() gives it, from a PWL source with edges of any spacing.

    The source falls at each time in rises and stays low for the matching time in highs, so REF
    rises one inverter delay after each of those times."""
    points = [(0.0, 1)]
    for rise, high in zip(rises, highs):
        if rise <= points[-1][0] or high < 50e-12:
            raise BenchError("REF edges overlap")
        points += [(rise, 1), (rise + 50e-12, 0), (rise + 50e-12 + high, 0), (rise + 100e-12 + high, 1)]
    pwl = " ".join(f"{time:.6e} {{{level}*vdd}}" for time, level in points)
    return "\n".join([
        f"VREFSOURCE refsource 0 pwl({pwl})",
        "RREFSOURCE refsource refdrive 100",
        "XREFDRIVE refdrive 0 0 bench bench ref sky130_fd_sc_hd__inv_2",
    ])


def preamble(reset):
    """The REF burst of the start-up: edges from PREAMBLE_START to RELEASE_EDGES after RSTN rises at reset."""
    rises = [PREAMBLE_START]
    while rises[-1] < reset:
        rises.append(rises[-1] + PREAMBLE_PERIOD)
    rises += [rises[-1] + k * PREAMBLE_PERIOD for k in range(1, RELEASE_EDGES)]
    return rises, [PREAMBLE_HIGH] * len(rises)


def start_up(first_div):
    """RSTN release time, the REF burst and the earliest time for the 125 MHz REF edges that follow."""
    reset = first_div + RESET_DELAY
    rises, highs = preamble(reset)
    return reset, rises, highs, rises[-1] + 1e-9


def reference_train(first, stop, shift_from=None, shift=0.0):
    """125 MHz source edges from first to stop; those from the edge at shift_from on come shift later."""
    rises = []
    time = first
    while time < stop:
        late = shift_from is not None and time >= shift_from - 1e-12
        rises.append(time + (shift if late else 0.0))
        time += 1 / F_REF
    return rises, [0.5 / F_REF - 50e-12] * len(rises)


def first_train_edge(edge, lead, after):
    """Time of the source edge that comes lead before edge, moved by whole cycles to lie after after."""
    first = (edge - lead - after) % (1 / F_REF) + after
    return first


def logic_parameters(band, fine, gain, rat, mode=1):
    return f"mode={mode} band={int(band)} fine={int(fine)} gain={int(gain)} rat={int(rat)}"


def bits(name, width, value):
    return {f"{name}{k}": (int(value) >> k) & 1 for k in range(width)}


def code_levels(band, fine):
    levels = bits("band", 6, band)
    levels.update({f"ft{k}": int(k < (int(fine) >> 4)) for k in range(31)})
    levels.update(bits("fb", 4, int(fine) & 15))
    return levels


def code_sources(steps):
    """PWL sources through 1 kohm for a list of (time, {net: level}) steps."""
    nets = list(steps[0][1])
    lines = []
    for net in nets:
        points = [(0.0, steps[0][1][net])]
        for time, levels in steps[1:]:
            if levels[net] != points[-1][1]:
                points.append((time, points[-1][1]))
                points.append((time + 30e-12, levels[net]))
        pwl = " ".join(f"{time:.6e} {{{level}*vdd}}" for time, level in points)
        lines.append(f"V{net.upper()} {net}source 0 pwl({pwl})")
        lines.append(f"R{net.upper()} {net}source {net} 1k")
    return "\n".join(lines)


def replica_level(env, fields, code):
    """IREF at the operating point with the replica at code, as it settles after a search."""
    codes = code_sources([(0.0, dict(bits("replica", 4, code), search=0))])
    deck = write_deck(DECKS / "replica.sp", env["folder"] / "replica.sp", dict(fields, CODES=codes))
    level = read_values(run_ngspice(deck), ["iref"])["iref"]
    if not 0.0 < level < env["vdd"]:
        raise BenchError(f"IREF at {level:.3f} V is outside the supply")
    return level


def held_run(env, fields, name, band, fine, stop, rat, iref, gain=64):
    """Oscillator, divider and replica with the logic held in reset at the presets; returns the table."""
    values = dict(fields, REFERENCE=reference_edges([], []), STOP=f"{stop:.6e}", IREF=f"{iref:.6f}",
                  LOGIC=logic_parameters(band, fine, gain, rat))
    deck = write_deck(DECKS / "held.sp", env["folder"] / f"{name}.sp", values)
    run_ngspice(deck)
    table_path = env["folder"] / f"{name}.txt"
    (env["folder"] / "held.txt").replace(table_path)
    return read_table(table_path, ["clk_out", "div"])


def window_frequency(table, vdd, start, stop=None):
    edges = crossings(table["time"], table["clk_out"], vdd / 2)
    stop = table["time"][-1] if stop is None else stop
    return mean_frequency(edges[(edges >= start) & (edges < stop)])


def divider_edge(table, vdd, start):
    """Mean 20 to 80 % rise time of DIV after start."""
    time = table["time"]
    low = crossings(time, table["div"], 0.2 * vdd)
    high = crossings(time, table["div"], 0.8 * vdd)
    low = low[low >= start]
    rises = []
    for t in low:
        later = high[high > t]
        if len(later):
            rises.append(later[0] - t)
    if not rises:
        raise BenchError("no divider edge after the oscillator settled")
    return float(np.mean(rises))


def open_loop(table, vdd, count, settled=POINT - MEASURE):
    """DIV edges of a run at fixed codes, carried on to count edges at the period of its settled
    part, which the run's own DIV period holds to within 0.1 ps from 12 ns on at tt."""
    edges = crossings(table["time"], table["div"], vdd / 2)
    if len(edges) < 2 or edges[-1] < settled:
        raise BenchError("the run at the preset codes has no DIV edge after it settled")
    period = RATIO / window_frequency(table, vdd, settled)
    extra = np.arange(1, max(count - len(edges), 0) + 1) * period + edges[-1]
    return np.concatenate([edges, extra])[:count]


def divider_shape(table, vdd, start):
    """The first DIV rise after start, as times from its crossing of vdd/2 and levels from 2 to 98 %."""
    time, div = table["time"], table["div"]
    middle = crossings(time, div, vdd / 2)
    middle = middle[middle >= start]
    if len(middle) == 0:
        raise BenchError("no divider edge to copy")
    centre = np.searchsorted(time, middle[0])
    first = centre
    while first > 0 and div[first - 1] < div[first] and div[first] > 0.02 * vdd:
        first -= 1
    last = centre
    while last < len(div) - 1 and div[last + 1] > div[last] and div[last] < 0.98 * vdd:
        last += 1
    if div[first] > 0.1 * vdd or div[last] < 0.9 * vdd:
        raise BenchError("the divider edge does not run from rail to rail")
    return time[first:last + 1] - middle[0], div[first:last + 1]


class OscillatorPoints:
    """Frequency at fixed codes, each from its own run with the codes driven as in the whole deck.

    A run shorter than POINT serves only to choose codes. Its table is kept apart, so that the
    open loop and the divider edge always come from a run of full length."""

    def __init__(self, env, fields, rat, iref):
        self.env = env
        self.fields = fields
        self.rat = rat
        self.iref = iref
        self.found = {}
        self.tables = {}

    def __call__(self, band, fine, stop=POINT, window=MEASURE):
        key = (band, fine) if stop == POINT else (band, fine, stop)
        if key not in self.found:
            name = f"oscillator_{band}_{fine}" + ("" if stop == POINT else f"_{stop * 1e9:.0f}ns")
            table = held_run(self.env, self.fields, name, band, fine, stop, self.rat, self.iref)
            self.found[key] = window_frequency(table, self.env["vdd"], stop - window)
            self.tables[key] = table
        return self.found[key]


# Runs that only choose the band or the first code are cut short. The band runs of 14 ns read
# within 0.9 MHz of a full run at ss and 0.15 MHz at tt and ff, under a sixteenth of a band. The
# line runs of 20 ns read within 21 kHz at every corner, which left the code and the gain of the
# oscillator fit unchanged at tt, ss and ff (design note "CPU cost of the transistor loop").
SURVEY_POINT = 14e-9
LINE_POINT = 20e-9
SHORT_WINDOW = 4e-9


def secant_code(frequency, band, code, slope, tries=2, first=POINT):
    """Moves code along slope until the run at it is within half a code of 4 GHz, at most tries times.

    The first run may be short (first), when it only corrects a model's code. The run at the
    returned code is always a full one, since its table is the open loop of the benches."""
    code = int(np.clip(round(code), 0, 511))
    for attempt in range(tries):
        stop = first if attempt == 0 else POINT
        window = MEASURE if stop == POINT else SHORT_WINDOW
        error = (F_TARGET - frequency(band, code, stop, window)) / slope
        if abs(error) < 0.5 and stop == POINT:
            break
        code = int(np.clip(round(code + error), 0, 511))
    frequency(band, code)
    return code


def oscillator_fit(env, fields, rat, iref, band=32, tries=3, exact=True):
    """Band and fine code nearest 4 GHz at this corner and step, with the local steps.

    Without exact, the code and its frequency come from the line through FINE 256 and 384 and no
    run is made at the code itself. Only then do the line runs take the full length, because the
    line is the preset."""
    frequency = OscillatorPoints(env, fields, rat, iref)
    survey = {"stop": SURVEY_POINT, "window": SHORT_WINDOW}
    line = {"stop": LINE_POINT, "window": SHORT_WINDOW} if exact else {}
    band_step = (frequency(band + 8, 256, **survey) - frequency(band, 256, **survey)) / 8.0
    if band_step <= 0:
        raise BenchError(f"frequency does not rise with BAND ({band_step:.3g} Hz a band)")
    band = int(np.clip(band + round((F_TARGET - frequency(band, 256, **survey)) / band_step), 0, 63))

    for attempt in range(tries):
        fine, slope = lock_code([256, 384], [frequency(band, 256, **line), frequency(band, 384, **line)])
        if 32 <= fine <= 480:
            break
        shift = int(round((fine - 256) * slope / band_step)) or (1 if fine > 480 else -1)
        if not 0 <= band + shift <= 63:
            raise BenchError(f"4 GHz is outside the coarse range (fine code {fine:.0f} in band {band})")
        band += shift
    else:
        raise BenchError(f"no band puts 4 GHz inside the fine range after {tries} tries")

    if exact:
        code = secant_code(frequency, band, fine, slope)
        preset = frequency(band, code)
        table = frequency.tables[(band, code)]
    else:
        code = int(np.clip(round(fine), 0, 511))
        preset = frequency(band, 256) + slope * (code - 256)
        table = frequency.tables[(band, 256 if abs(code - 256) <= abs(code - 384) else 384)]
    return {
        "band": band, "fine": code, "frequency": preset, "fine_step": slope,
        "unit_step": 16.0 * slope, "bit_step": slope, "band_step": band_step,
        "divider_edge": divider_edge(table, env["vdd"], POINT - MEASURE), "table": table,
    }


def model_preset(dco, temperature=None, low=32, high=480):
    """Band of a fitted DCO model whose 4 GHz code lies nearest mid-range, that code and the fine step there."""
    best = None
    for band in range(64):
        code = int(np.argmin(np.abs(np.asarray(dco.fine_table(band, temperature)) - F_TARGET)))
        if low <= code <= high and (best is None or abs(code - 256) < abs(best[1] - 256)):
            best = (band, code)
    if best is None:
        raise BenchError("no band of the model puts 4 GHz inside the fine range")
    band, code = best
    slope = dco.fine_step(band, code, temperature)
    if not slope > 0:
        raise BenchError(f"the model's frequency falls as FINE rises ({slope:.3g} Hz a code)")
    return band, code, slope


def oscillator_near(env, fields, rat, iref, band, code, slope, tries=2):
    """Preset at a code that a model puts near 4 GHz, checked and corrected on runs of this deck."""
    frequency = OscillatorPoints(env, fields, rat, iref)
    code = secant_code(frequency, band, code, slope, tries, first=LINE_POINT)
    table = frequency.tables[(band, code)]
    return {"band": band, "fine": code, "frequency": frequency(band, code), "fine_step": slope,
            "divider_edge": divider_edge(table, env["vdd"], POINT - MEASURE), "table": table}


def tap_net(k):
    """Net of tap k inside tdc_core: every eighth tap is a line node."""
    return f"d{k // 8}" if k % 8 == 0 else f"p{k}"


def tdc_run(env, fields, name, rises, highs, rat_code, divider, stop, taps=False):
    codes = code_sources([(0.0, dict(bits("rat", 4, rat_code), **bits("replica", 4, rat_code), search=0, cmpen=0))])
    probes = " ".join(f"v(xtdc.xcore.{tap_net(k)})" for k in range(32)) if taps else ""
    values = dict(fields, REFERENCE=reference_edges(rises, highs), CODES=codes, DIVIDER=divider, STOP=f"{stop:.6e}",
                  TAPS=probes, TABLE=f"{name}.txt")
    deck = write_deck(DECKS / "tdc.sp", env["folder"] / f"{name}.sp", values)
    run_ngspice(deck)
    names = ["ref", "div", "ones", "q16"] + ([f"p{k}" for k in range(32)] if taps else [])
    return read_table(env["folder"] / f"{name}.txt", names)


def tdc_taps(env, fields, rat_code, first_edge=1e-9):
    """Tap delays from the reference source edge, the mean step, the delay of P16 from the source
    edge and from the REF pin, and the delay from the source edge to the REF pin."""
    divider = "VDIV divsource 0 0\nRDIV divsource div 1k"
    table = tdc_run(env, fields, "tdc", [first_edge], [2e-9], rat_code, divider, first_edge + 2e-9, taps=True)
    half = env["vdd"] / 2
    delays = []
    for k in range(32):
        edges = crossings(table["time"], table[f"p{k}"], half)
        edges = edges[edges > first_edge]
        if len(edges) == 0:
            raise BenchError(f"tap P{k} never rose")
        delays.append(edges[0] - first_edge)
    delays = np.array(delays)
    if np.any(np.diff(delays) <= 0):
        raise BenchError("the taps do not rise in order")
    step = np.polyfit(np.arange(32), delays, 1)[0]
    pin = crossings(table["time"], table["ref"], half)
    pin = pin[pin > first_edge]
    if len(pin) == 0:
        raise BenchError("REF never rose at the TDC")
    return {"delays": delays, "step": step, "lock_delay": delays[16], "pin_delay": pin[0] - first_edge,
            "lock_interval": first_edge + delays[16] - pin[0]}


# Every reading is a run of its own from the operating point, where the line is at rest. In one run
# with REF every 3 ns the line had not come back to rest before the next edge, and the threshold
# came out 9 ps early, so a run of readings needed the loop's 8 ns cycle, most of it idle at the
# 5 ps step. A reading needs about 2.6 ns of run.
COARSE_OFFSETS = (-10.25, -6.5, -2.75)   # TDC steps from P16 at the interpolator
FINE_SAMPLES = 6
FINE_SPAN = 1.5                          # TDC steps across the fine grid
READING_EDGE = 0.5e-9                    # REF source edge after the operating point
READING_DELAY = 1.5e-9                   # word and Q16 read this long after DIV


def reading(env, fields, name, rat_code, shape, pin_delay, interval):
    """REF and then DIV, of the divider's own shape, at the given interval after REF at the pin;
    returns the measured interval and the word and Q16 after the DIV edge."""
    times, levels = shape
    vdd = env["vdd"]
    centre = READING_EDGE + pin_delay + interval
    points = [(0.0, 0.0)] + [(centre + t, v) for t, v in zip(times, levels)]
    if points[1][0] <= 0.0:
        raise BenchError(f"{name}: DIV would rise before the run starts")
    pwl = " ".join(f"{t:.6e} {v:.6e}" for t, v in points)
    # The source replays the divider's own edge, so its resistance stands for the route only.
    divider = f"VDIV divsource 0 pwl({pwl})\nRDIV divsource div 20"
    stop = centre + READING_DELAY + 0.1e-9
    table = tdc_run(env, fields, name, [READING_EDGE], [0.5 / F_REF - 50e-12], rat_code, divider, stop)
    time = table["time"]
    refs = crossings(time, table["ref"], vdd / 2)
    divs = crossings(time, table["div"], vdd / 2)
    if len(divs) != 1 or len(refs) == 0:
        raise BenchError(f"{name}: {len(divs)} DIV edges and {len(refs)} REF edges, not one of each")
    measured = div_to_ref(divs, refs)[0]
    ones = sample(time, table["ones"], divs + READING_DELAY)[0]
    q16 = sample(time, table["q16"], divs + READING_DELAY)[0] > vdd / 2
    return measured, ones, q16


def vernier(env, fields, name, rat_code, shape, pin_delay, intervals):
    """Readings at each interval; returns the measured intervals, words and Q16 bits."""
    found = [reading(env, fields, f"{name}{k}", rat_code, shape, pin_delay, interval)
             for k, interval in enumerate(intervals)]
    measured, ones, q16 = (np.array(column) for column in zip(*found))
    return measured, ones, q16


def word_threshold(intervals, ones, step):
    """Interval at which the word turns from 16 to 17 ones, from words read anywhere inside the range."""
    ones = np.asarray(ones)
    inside = (ones > 0.5) & (ones < 31.5)
    if not np.any(inside):
        raise BenchError("every coarse word is at an end of the TDC")
    estimates = np.asarray(intervals)[inside] - (np.rint(ones[inside]) - 16.5) * step
    return float(np.median(estimates))


def bit_threshold(intervals, bits):
    """Midpoint between the longest interval that left the bit low and the shortest that set it."""
    intervals = np.asarray(intervals)
    bits = np.asarray(bits, dtype=bool)
    order = np.argsort(intervals)
    intervals, bits = intervals[order], bits[order]
    if bits.all() or not bits.any():
        raise BenchError("the sampler's threshold lies outside the sweep")
    first_high = int(np.argmax(bits))
    if not bits[first_high:].all():
        raise BenchError("the sampler's output is not monotonic in the sweep")
    return 0.5 * (intervals[first_high - 1] + intervals[first_high])


def sampler_threshold(env, fields, rat_code, taps, shape, fine=True):
    """DIV-to-REF interval, pin to pin, at which sampler 16 turns from 0 to 1: the loop's lock point.

    The taps' crossings at the interpolator miss the samplers' own input stages and clock tree,
    which moved this point by about seven steps at tt, so it is found with the samplers. Without
    fine, the words of the coarse readings alone give it to about half a step."""
    step = taps["step"]
    coarse = [taps["lock_interval"] + k * step for k in COARSE_OFFSETS]
    intervals, ones, _ = vernier(env, fields, "vernier_coarse", rat_code, shape, taps["pin_delay"], coarse)
    estimate = word_threshold(intervals, ones, step)
    if not fine:
        return {"threshold": estimate, "estimate": estimate, "resolution": step}

    # FINE GRID
    # Sampler 16 turns once along the grid, so a bisection reads the two neighbouring points of the
    # turn in three readings of the six. The grid moves by its own span when the turn lies outside it.
    centre = estimate
    for attempt in range(3):
        grid = centre + (np.arange(FINE_SAMPLES) / (FINE_SAMPLES - 1) - 0.5) * FINE_SPAN * step
        found = {}

        def high(k):
            if k not in found:
                found[k] = reading(env, fields, f"vernier_fine{attempt}_{k}", rat_code, shape, taps["pin_delay"],
                                   grid[k])
            return found[k][2]

        low, top = 0, FINE_SAMPLES
        while low < top:
            middle = (low + top) // 2
            if high(middle):
                top = middle
            else:
                low = middle + 1
        if low == 0:
            centre -= FINE_SPAN * step
        elif low == FINE_SAMPLES:
            centre += FINE_SPAN * step
        else:
            read = sorted(found)
            return {"threshold": bit_threshold([found[k][0] for k in read], [found[k][2] for k in read]),
                    "estimate": estimate, "resolution": FINE_SPAN * step / (FINE_SAMPLES - 1),
                    "readings": len(found)}
    raise BenchError("the sampler's threshold lies outside three fine grids")


RAT_FAST_EDGES = 124    # REF edges every 2 ns for the sequencer's bias count
RAT_FAST_PERIOD = 2e-9


def rat_search(env, fields, stop=1.2e-6):
    """Runs the logic's own sequence against the replica and returns the code the search keeps.

    The bias count of 128 REF cycles runs on a 2 ns REF, since the bias starts settled from the
    operating point and the comparator's clock is off until the search. The real REF takes over
    eight cycles before the search starts."""
    rises = [1e-9 + k * RAT_FAST_PERIOD for k in range(RAT_FAST_EDGES)]
    highs = [0.5 * RAT_FAST_PERIOD - 50e-12] * len(rises)
    train, train_highs = reference_train(rises[-1] + 2e-9, stop)
    values = dict(fields, REFERENCE=reference_edges(rises + train, highs + train_highs),
                  RESET=f"{rises[0] + RESET_DELAY:.6e}", STOP=f"{stop:.6e}")
    deck = write_deck(DECKS / "rat.sp", env["folder"] / "rat.sp", values)
    run_ngspice(deck)
    table = read_table(env["folder"] / "rat.txt", ["rat", "cmpen", "calfail", "search"])
    vdd = env["vdd"]
    started = crossings(table["time"], table["cmpen"], vdd / 2)
    ended = crossings(table["time"], table["cmpen"], vdd / 2, rising=False)
    if len(started) == 0:
        raise BenchError("the resistor search never started")
    ended = ended[ended > started[0]]
    if len(ended) == 0:
        raise BenchError("the resistor search did not finish")
    after = ended[0] + 2 / F_REF
    if after > table["time"][-1]:
        raise BenchError("the resistor search ended too late to be read")
    code = int(round(sample(table["time"], table["rat"], after)))
    failed = sample(table["time"], table["calfail"], after) > vdd / 2
    return {"code": code, "failed": int(failed), "time": ended[0], "search_ns": (ended[0] - started[0]) * 1e9}


# RUN FIGURES

def cycle_samples(table, vdd, names, delay=0.5 / F_REF):
    """Rising DIV edges and each named trace read delay after every edge that has one."""
    edges = crossings(table["time"], table["div"], vdd / 2)
    edges = edges[edges + delay <= table["time"][-1]]
    if len(edges) < 2:
        raise BenchError("fewer than two divider edges")
    return edges, {name: sample(table["time"], table[name], edges + delay) for name in names}


def filter_start(table, vdd, edges, samples, preset, first=FIRST_TRACKED):
    """Checks that FINE holds the preset up to the first tracked sample and that the logic's first
    update comes on the next DIV edge, as the benches place REF for; returns that sample's edge."""
    codes = np.rint(samples["fine"]).astype(int)
    if len(codes) < first + 2:
        raise BenchError("the run ends before the filter's first update")
    if np.any(codes[:first + 1] != preset):
        raise BenchError(f"FINE left the preset {preset} before the first tracked sample")
    released = crossings(table["time"], table["released"], vdd / 2)
    if len(released) == 0 or not edges[first] < released[0] < edges[first + 1] + 0.25 / F_REF:
        raise BenchError("the filter's first update did not come on the DIV edge after the first tracked sample")
    return edges[first]


def settling_figures(table, vdd, preset, held_cycles, limit=2, window=64):
    """Lock reached and held in a settling run that ends once LOCK has been high for held_cycles.

    locked needs LOCK high at the end for held_cycles at least, LOL low, and every word of those
    cycles within the lock detector's window."""
    edges, samples = cycle_samples(table, vdd, ["ones", "fine", "lock", "lol"])
    start = filter_start(table, vdd, edges, samples, preset)
    tracked = edges >= start
    errors = half_code_error(samples["ones"][tracked])
    codes = samples["fine"][tracked]
    first, _ = lock_run(errors, limit, window)
    time = table["time"]
    rises = crossings(time, table["lock"], vdd / 2)
    rises = rises[rises > start]
    lock_high = table["lock"][-1] > vdd / 2
    since = time[-1] - rises[-1] if len(rises) and lock_high else 0.0
    held = np.asarray(edges[tracked])
    held_errors = errors[held >= time[-1] - since] if since > 0 else errors[:0]
    locked = (lock_high and since >= (held_cycles - 0.5) / F_REF and table["lol"][-1] < vdd / 2
              and len(held_errors) > 0 and np.all(np.abs(held_errors) <= limit))
    settled = edges[tracked][first] if first < len(errors) else time[-1]
    figures = {
        "locked": int(locked),
        "start_error": int(errors[0]),
        "settling_us": (settled - start) * 1e6,
        "held_cycles": int(round(since * F_REF)),
        "locked_cycles": len(errors) - first,
        "fine_mean": float(np.mean(codes[-window:])),
        "lol": int(table["lol"][-1] > vdd / 2),
    }
    if len(rises):
        figures["lock_us"] = (rises[0] - start) * 1e6
    return figures


def inlock_figures(table, vdd, preset, threshold, held_edges, cycles=10, first=FIRST_TRACKED):
    """Count, correction sign and power over cycles reference cycles from DIV edge first, the first
    tracked sample or the first sample after a REF step.

    The sign is judged against FINE as it stood at that edge, and the pull is the closed loop's
    move against the open loop over the cycles alone."""
    time = table["time"]
    edges, samples = cycle_samples(table, vdd, ["ones", "fine"])
    filter_start(table, vdd, edges, samples, preset)
    if first < FIRST_TRACKED:
        raise BenchError(f"DIV edge {first} comes before the first tracked sample")
    if len(edges) < first + cycles + 1 or len(held_edges) < first + cycles + 1:
        raise BenchError(f"fewer than {cycles} cycles after DIV edge {first}")
    window = slice(first, first + cycles + 1)
    lateness = div_to_ref(edges[window], crossings(time, table["ref"], vdd / 2)) - threshold
    codes = np.rint(samples["fine"][window]).astype(int)
    pull = (edges[first + cycles] - held_edges[first + cycles]) - (edges[first] - held_edges[first])
    output_edges = crossings(time, table["clk_out"], vdd / 2)
    counts = edges_between(output_edges, edges[window])
    keep = (time >= edges[first]) & (time <= edges[first + cycles])
    power = -np.trapezoid(table["supply"][keep], time[keep]) / (time[keep][-1] - time[keep][0]) * vdd
    return {
        "divide_ratio": worst_count(counts),
        "correction_sign": correction_sign(lateness[0], codes[0], codes, pull),
        "power_mw": power * 1e3,
        "start_error": int(half_code_error(samples["ones"][first])),
        "lateness_ps": lateness[0] * 1e12,
        "pull_ps": pull * 1e12,
        "fine_last": int(codes[-1]),
    }


def table_until(table, end):
    """The part of a run up to end, as a table of its own."""
    keep = table["time"] <= end
    if np.count_nonzero(keep) < 2:
        raise BenchError(f"the run holds nothing before {end * 1e9:.3f} ns")
    return {name: values[keep] for name, values in table.items()}


def spur_figures(table, vdd, window_start, span=64e-9, limit=2):
    """Reference spur over the last span of a run, which must be in lock over that span."""
    time = table["time"]
    if time[-1] - window_start < span - 1e-12:
        raise BenchError("the spur window starts too late for its span")
    edges, samples = cycle_samples(table, vdd, ["ones"])
    inside = edges >= time[-1] - span
    if np.count_nonzero(inside) < 2:
        raise BenchError("fewer than two divider edges in the spur window")
    errors = half_code_error(samples["ones"][inside])
    if np.any(np.abs(errors) > limit):
        raise BenchError(f"the loop is out of lock in the spur window (errors {errors.tolist()} half codes)")
    return {"ref_spur_dbc": spur_dbc(time, table["clk_out"], F_TARGET, F_REF, span)}
