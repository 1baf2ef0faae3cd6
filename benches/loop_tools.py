import os
import re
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


def correction_sign(lateness, preset, fines):
    """+1 when FINE first moves to cancel the DIV lateness measured on the waveforms and the lateness
    then falls, -1 when either goes the wrong way, 0 when FINE never moves.

    A late DIV edge needs a higher FINE (a faster DCO). The decoded TDC error is not used, so an
    inverted sampler output cannot pass."""
    lateness = np.asarray(lateness, dtype=float)
    fines = np.asarray(fines)
    if len(lateness) < 2:
        raise BenchError("fewer than two DIV to REF intervals")
    direction = np.sign(lateness[0])
    moved = fines[fines != preset]
    if direction == 0 or len(moved) == 0:
        return 0
    first_move = np.sign(moved[0] - preset)
    shrinks = np.sign(lateness[-1] - lateness[0]) == -direction
    return 1 if first_move == direction and shrinks else -1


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


# BENCH PIECES

KIT_CELL_NAMES = ("sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__buf_4")
POINT = 21e-9        # length of each oscillator run at fixed codes
MEASURE = 8e-9       # frequency window at the end of it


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
            "ROOT": ROOT}


def reference(first_edge):
    """REF from a pulse source with 50 ps edges, 100 ohm and a kit inverter on the bench supply."""
    return "\n".join([
        f"VREFSOURCE refsource 0 pulse({{vdd}} 0 {first_edge:.6e} 50p 50p {0.5 / F_REF - 50e-12:.6e} {1 / F_REF:.6e})",
        "RREFSOURCE refsource refdrive 100",
        "XREFDRIVE refdrive 0 0 bench bench ref sky130_fd_sc_hd__inv_2",
    ])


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


def held_run(env, fields, name, band, fine, stop):
    """Oscillator and divider with the logic in reset at (band, fine); returns the table."""
    logic = f"band_preset={band} fine_preset={fine} gain=64 rat_preset=8 run_rat=0"
    values = dict(fields, REFERENCE=reference(1e-9), STOP=f"{stop:.6e}", LOGIC=logic)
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


class OscillatorPoints:
    """Frequency at fixed codes, each from its own run started at those codes."""

    def __init__(self, env, fields):
        self.env = env
        self.fields = fields
        self.found = {}
        self.tables = {}

    def __call__(self, band, fine):
        if (band, fine) not in self.found:
            name = f"oscillator_{band}_{fine}"
            table = held_run(self.env, self.fields, name, band, fine, POINT)
            self.found[(band, fine)] = window_frequency(table, self.env["vdd"], POINT - MEASURE)
            self.tables[(band, fine)] = table
        return self.found[(band, fine)]


def oscillator_fit(env, fields, band=32, tries=3):
    """Band and fine code nearest 4 GHz at this corner and step, with the local steps."""
    frequency = OscillatorPoints(env, fields)
    band_step = (frequency(band + 8, 256) - frequency(band, 256)) / 8.0
    if band_step <= 0:
        raise BenchError(f"frequency does not rise with BAND ({band_step:.3g} Hz a band)")
    band = int(np.clip(band + round((F_TARGET - frequency(band, 256)) / band_step), 0, 63))

    for attempt in range(tries):
        fine, slope = lock_code([256, 384], [frequency(band, 256), frequency(band, 384)])
        if 32 <= fine <= 480:
            break
        shift = int(round((fine - 256) * slope / band_step)) or (1 if fine > 480 else -1)
        if not 0 <= band + shift <= 63:
            raise BenchError(f"4 GHz is outside the coarse range (fine code {fine:.0f} in band {band})")
        band += shift
    else:
        raise BenchError(f"no band puts 4 GHz inside the fine range after {tries} tries")

    # Two secant steps from the straight line, each on a run at the code itself.
    code = int(round(fine))
    for attempt in range(2):
        error = (F_TARGET - frequency(band, code)) / slope
        if abs(error) < 0.5:
            break
        code = int(np.clip(round(code + error), 0, 511))

    preset = frequency(band, code)
    table = frequency.tables[(band, code)]
    return {
        "band": band, "fine": code, "frequency": preset, "fine_step": slope,
        "unit_step": 16.0 * slope, "bit_step": slope, "band_step": band_step,
        "divider_edge": divider_edge(table, env["vdd"], POINT - MEASURE), "table": table,
    }


def tdc_taps(env, fields, rat_code, first_edge=1e-9):
    """Tap delays from the reference source edge, the mean step and the delay at which 16 ones turn to 17."""
    steps = [(0.0, dict(bits("rat", 4, rat_code), search=0))]
    taps = " ".join(f"v(xtdc.p{k})" for k in range(32))
    values = dict(fields, REFERENCE=reference(first_edge), CODES=code_sources(steps),
                  STOP=f"{first_edge + 2e-9:.6e}", TAPS=taps)
    deck = write_deck(DECKS / "tdc.sp", env["folder"] / "tdc.sp", values)
    run_ngspice(deck)
    table = read_table(env["folder"] / "tdc.txt", ["ref"] + [f"p{k}" for k in range(32)])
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
    return {"delays": delays, "step": step, "lock_delay": delays[16],
            "lock_interval": first_edge + delays[16] - pin[0]}


def rat_search(env, fields, stop=1.2e-6):
    """Runs rat_ctrl against the replica and returns the code it keeps."""
    values = dict(fields, REFERENCE=reference(1e-9), RESET="2n", STOP=f"{stop:.6e}")
    deck = write_deck(DECKS / "rat.sp", env["folder"] / "rat.sp", values)
    run_ngspice(deck)
    table = read_table(env["folder"] / "rat.txt", ["rat", "ratdone", "calfail", "search"])
    vdd = env["vdd"]
    done = crossings(table["time"], table["ratdone"], vdd / 2)
    if len(done) == 0:
        raise BenchError("the resistor search did not finish")
    code = int(round(sample(table["time"], table["rat"], done[0] + 1e-9)))
    failed = sample(table["time"], table["calfail"], done[0] + 1e-9) > vdd / 2
    return {"code": code, "failed": int(failed), "time": done[0]}


# RUN FIGURES

def cycle_samples(table, vdd, names, delay=0.5 / F_REF):
    """Rising DIV edges and each named trace read delay after every edge that has one."""
    edges = crossings(table["time"], table["div"], vdd / 2)
    edges = edges[edges + delay <= table["time"][-1]]
    if len(edges) < 2:
        raise BenchError("fewer than two divider edges")
    return edges, {name: sample(table["time"], table[name], edges + delay) for name in names}


def settling_figures(table, vdd, window=64):
    """Lock and settling of a run whose loop is let go when RATDONE rises.

    A run whose resistor search raised CALFAIL is never reported as locked, since its TDC was not tuned."""
    released = crossings(table["time"], table["ratdone"], vdd / 2)
    if len(released) == 0:
        raise BenchError("RATDONE never rose, so the loop never ran")
    release = released[0]
    edges, samples = cycle_samples(table, vdd, ["ones", "fine"])
    after = edges > release
    if np.count_nonzero(after) < 2:
        raise BenchError("the run ends before the loop has run")
    errors = half_code_error(samples["ones"][after])
    codes = samples["fine"][after]
    first, locked = lock_run(errors, window=window)
    settled = edges[after][first] if first < len(errors) else table["time"][-1]
    calfail = bool(table["calfail"][-1] > vdd / 2)
    return {
        "locked": int(locked and not calfail),
        "calfail": int(calfail),
        "settling_us": (settled - release) * 1e6,
        "start_error": int(errors[0]),
        "locked_cycles": len(errors) - first,
        "fine_mean": float(np.mean(codes[-window:])),
        "release_us": release * 1e6,
    }


def inlock_figures(table, vdd, start, preset, lock_interval):
    """Count, correction sign and power from start to the end of a run started in lock."""
    time = table["time"]
    edges, samples = cycle_samples(table, vdd, ["ones", "fine"])
    inside = edges >= start
    if np.count_nonzero(inside) < 3:
        raise BenchError("fewer than three divider edges in the window")
    errors = half_code_error(samples["ones"][inside])
    codes = np.rint(samples["fine"][inside]).astype(int)
    lateness = div_to_ref(edges[inside], crossings(time, table["ref"], vdd / 2)) - lock_interval
    output_edges = crossings(time, table["clk_out"], vdd / 2)
    counts = edges_between(output_edges, edges[inside])
    keep = time >= edges[inside][0]
    power = -np.trapezoid(table["supply"][keep], time[keep]) / (time[keep][-1] - time[keep][0]) * vdd
    return {
        "divide_ratio": worst_count(counts),
        "correction_sign": correction_sign(lateness, preset, codes),
        "power_mw": power * 1e3,
        "start_error": int(errors[0]),
        "lateness_start_ps": lateness[0] * 1e12,
        "lateness_end_ps": lateness[-1] * 1e12,
        "fine_last": int(codes[-1]),
    }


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
    worst = int(errors[np.argmax(np.abs(errors))])
    if abs(worst) > limit:
        raise BenchError(f"the loop is out of lock in the spur window (error {worst} half codes)")
    return {
        "ref_spur_dbc": spur_dbc(time, table["clk_out"], F_TARGET, F_REF, span),
        "spur_error_max": worst,
    }
