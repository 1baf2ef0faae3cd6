import json
import os
import re
import resource
import sys
import time  # noqa: F401
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))

import loop_tools as tools  # noqa: E402
from model import constants as c  # noqa: E402
from model import cocotb_run, measure, noise, runs, spice  # noqa: E402
from model.plant import Dco, ModelError, Replica, Tdc, parameters_of, tdc_part  # noqa: E402

DECKS = HERE / "model_decks"
ROOT = HERE.parent
PUFLOC = ROOT / "circuits" / "pufloc.sp"

STEP = 5e-12
START = 5e-9           # oscillator start-up from the kick
FINE_SETTLE = 0.5e-9   # a fine cell's nodes return to VSS through 60 kohm in about 0.2 ns
FINE_PERIODS = 3       # the window holds this many periods, so three edges at least
BIT_PERIODS = 8        # a binary bit's step is a sixteenth of a unit's, so it is timed longer
# A closing coarse bit still creeps for a few ns, longer the more units it holds. These waits
# leave under 1 MHz for bits 0 to 4; bit 5 serves only the band search.
BAND_SETTLE = (1.0e-9, 1.0e-9, 1.25e-9, 1.75e-9, 2.5e-9, 5.0e-9)
BAND_WINDOW = 1.0e-9   # three periods or more down to 3.3 GHz
TEMPERATURE_START = 4e-9
TEMPERATURE_WINDOW = 1.0e-9
HOP_HOLD = 8.5e-9      # an opened bit creeps for several ns
HOP_SPAN = 1.5e-9
HOP_END = 0.5e-9       # beyond the hold, for the predicted edge's error and the last interpolation points
HOP_WEIGHT = 30.0      # the hop's two bands, measured at 4 GHz, outweigh the far bands of the band run
KICKS = 16
KICK_CHARGE = 2e-15
KICK_SPACING = 1.0e-9
KICK_SETTLE = 0.6e-9   # amplitude recovery after a kick, left out of the phase fit
NOISE_POINTS = 16
EDGE_LEVEL = 0.5

TEMPERATURE_ENDS = (-40.0, 125.0)
TDC_CLEAR_WINDOW = 7e-9   # after REF falls; the drawn line clears in under 4 ns at ss and 125 C
RAMP_START = -40.0
START_PHASES = (0.1, 0.35, 0.6, 0.85)   # DIV's first edge, in reference cycles after REF's
RELEASE_AFTER_FALL = 1.9e-9             # DIV at the release, while the line still clears
RELEASE_FAST = 4e-4                     # DCO error at the search's band and FINE 208
LOCK_LIMIT = 40e-6
HOLD = 2e-6                             # held in lock before the registers are read
FINE_CODES_MEASURED = [0, 1, 2, 4, 8] + [16 * k for k in range(1, 32)] + [511]
BAND_SEQUENCE = [63, 62, 60, 56, 48, 32, 0]


def figure(name, value):
    tools.print_figure(name, value)


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Timer:
    """CPU seconds of each ngspice run."""

    def __init__(self):
        self.spent = {}

    def run(self, name, deck):
        start = child_seconds()
        log = tools.run_ngspice(deck)
        self.spent[name] = child_seconds() - start
        return log


# NETS

def code_nets():
    nets = {"vdd": "vdd", "vss": "0", "ibias": "ibias", "clk_out": "clk_out", "div": "div"}
    nets.update(spice.bus("band", 6))
    nets.update(spice.bus("ft", 31))
    nets.update(spice.bus("fb", 4))
    return nets


def oscillator_instance():
    ports = spice.subckt_ports(PUFLOC, "pufloc_osc")
    return spice.instance("XOSC", "pufloc_osc", ports, code_nets()), "xosc.lp", "xosc.ln"


def bank_levels(band, fine):
    """Code levels at the dco's own pins, where BAND5..3 arrive as seven segment lines."""
    levels = tools.code_levels(band, fine)
    for bit in range(3, 6):
        del levels[f"band{bit}"]
    levels.update({f"seg{k}": int((int(band) >> 3) > k) for k in range(7)})
    return levels


def direct_oscillator():
    """The tank, buffers and divider as pufloc_osc places them, with the coarse bank driven directly,
    so that a band change reaches the bank at once."""
    nets = code_nets()
    nets.update(spice.bus("seg", 7))
    nets.update({"lp": "tankp", "ln": "tankn"})
    lines = [
        "XL tankp tankn 0 inductor_pi",
        spice.instance("XDCO", "dco", spice.subckt_ports(ROOT / "circuits" / "dco.sp", "dco"), nets),
        "XBUFOUT tankp clk_out vdd 0 buffer",
        "XBUFDIV tankn ckdiv vdd 0 buffer",
        "XDIV2 ckdiv ck2 ck2b vdd 0 div2",
        "XDIV16 ck2 div dq0 dq1 dq2 dq3 vdd 0 ripple16",
        "CWCKDIV ckdiv 0 5f              $ buffer to div2",
        "CWCK2 ck2 0 3f                  $ div2 to the first ripple stage",
    ]
    lines += [f"CW{net.upper()} {net} 0 10f" for net in list(spice.bus("band", 3).values())
              + list(spice.bus("seg", 7).values()) + list(spice.bus("ft", 31).values())
              + list(spice.bus("fb", 4).values())]
    return "\n".join(lines), "tankp", "tankn"


def code_steps(schedule, levels=tools.code_levels):
    return [(moment, levels(band, fine)) for moment, band, fine in schedule]


def oscillator_deck(env, fields, name, oscillator, schedule, runs, kicks="", levels=tools.code_levels):
    lines, plus, minus = oscillator
    values = dict(fields, OSCILLATOR=lines, TANKP=plus, CODES=tools.code_sources(code_steps(schedule, levels)),
                  KICKS=kicks, RUNS=runs)
    return tools.write_deck(DECKS / "oscillator.sp", env["folder"] / f"{name}.sp", values)


def transient(name, stop, temperature, plus, minus):
    return "\n".join([f"option temp = {temperature}", f"tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}",
                      f"wrdata {name}.txt v({plus},{minus}) v({plus}) v({minus}) v(div)"])


def read_oscillator(folder, name):
    time_axis, (tank, plus, minus, divider) = spice.read_columns(folder / f"{name}.txt", 4)
    return time_axis, tank, plus, minus, divider


# DCO RUNS

def band_run(env, fields, timer, temperature):
    """Bands from 63 down to 0 by closing one bit at a time, at FINE 256."""
    schedule, windows = [], []
    moment = 0.0
    for k, band in enumerate(BAND_SEQUENCE):
        schedule.append((moment, band, 256))
        settle = START if k == 0 else BAND_SETTLE[k - 1]
        windows.append((moment + settle, moment + settle + BAND_WINDOW))
        moment += settle + BAND_WINDOW
    oscillator = direct_oscillator()
    deck = oscillator_deck(env, fields, "bands", oscillator, schedule,
                           transient("bands", moment, temperature, "tankp", "tankn"), levels=bank_levels)
    timer.run("bands", deck)
    time_axis, tank, *_ = read_oscillator(env["folder"], "bands")
    frequencies, _ = measure.point_frequencies(time_axis, tank, windows)
    return [(band, 256, f) for band, f in zip(BAND_SEQUENCE, frequencies)]


def temperature_run(env, fields, timer, band, fine, corner_temperature):
    temperatures = sorted(set([corner_temperature, *TEMPERATURE_ENDS]))
    stop = TEMPERATURE_START + TEMPERATURE_WINDOW
    # The bank is driven directly because the retiming flip-flops start in whatever state the
    # operating point gives them and take the band only at the first DIV edge, which at -40 C
    # came after the window.
    oscillator = direct_oscillator()
    runs = "\n".join(transient(f"temperature_{k}", stop, t, oscillator[1], oscillator[2])
                     for k, t in enumerate(temperatures))
    deck = oscillator_deck(env, fields, "temperatures", oscillator, [(0.0, band, fine)], runs,
                           levels=bank_levels)
    timer.run("temperatures", deck)
    frequency = {}
    for k, t in enumerate(temperatures):
        time_axis, tank, *_ = read_oscillator(env["folder"], f"temperature_{k}")
        frequency[t], _ = measure.point_frequencies(time_axis, tank, [(TEMPERATURE_START, stop)])
        frequency[t] = frequency[t][0]
    factors = [frequency[t] / frequency[corner_temperature] for t in temperatures]
    return temperatures, factors


def hop_band(dco_guess, temperatures, factors, corner_temperature):
    """Lower band of the boundary within the ramp's bands that carries into the highest BAND bit. At
    every multiple of 8 the three binary bits close and a segment opens, so this is one of the
    boundaries that switch the most units."""
    guess = Dco(dco_guess.base, dco_guess.band_weights, dco_guess.unit_weights, dco_guess.bit_weights,
                temperatures, factors, corner_temperature)
    ends = [int(np.argmin([abs(guess.frequency(b, 256, t) - c.F_TARGET) for b in range(c.BANDS)]))
            for t in TEMPERATURE_ENDS]
    low, high = min(ends) - 1, max(ends) + 1
    low, high = max(low, 0), min(high, c.BANDS - 1)
    opened = [((b + 1) & ~b).bit_length() for b in range(low, high)]
    return low + int(np.argmax(opened)), ends


def fine_run(env, fields, timer, band, band_frequency, temperature, with_kicks):
    """Fine codes through every unit and bit, then kicks at FINE 256, on the directly driven bank; the
    hop up and back in its own run through the retiming flip-flops."""
    period = 1.0 / c.F_TARGET
    # The windows take the period of FINE 0, up to 2 % below the band run's FINE 256, because the
    # hop band can lie well under 4 GHz at the corner's own temperature.
    longest = 1.0 / (0.98 * band_frequency)
    schedule, windows = [], []
    moment = 0.0
    for k, code in enumerate(FINE_CODES_MEASURED):
        schedule.append((moment, band, code))
        settle = START + 1.5e-9 if k == 0 else FINE_SETTLE       # the first point waits for the amplitude
        periods = BIT_PERIODS if code < c.UNIT_CODES else FINE_PERIODS
        windows.append((moment + settle, moment + settle + (periods + 0.05) * longest))
        moment += settle + (periods + 0.1) * longest
    # Without kicks the run ends just past the last window, with points for its last crossing.
    if with_kicks:
        schedule.append((moment, band, 256))
        moment += HOP_SPAN + FINE_SETTLE
        settled = moment
    else:
        moment += 0.1e-9

    # KICKS
    kick_times = []
    kicks = ""
    oscillator = direct_oscillator()
    if with_kicks:
        points = []
        for k in range(KICKS):
            start = moment + k * (KICK_SPACING + period / KICKS)
            kick_times.append(start + 10e-12)
            points += [(start, 0.0), (start + 10e-12, 2 * KICK_CHARGE / 20e-12), (start + 20e-12, 0.0)]
        moment += KICKS * (KICK_SPACING + period / KICKS) + KICK_SPACING
        pwl = " ".join(f"{t:.6e} {i:.6e}" for t, i in points)
        kicks = f"IKICKS {oscillator[2]} {oscillator[1]} pwl({pwl})"

    deck = oscillator_deck(env, fields, "fine", oscillator, schedule,
                           transient("fine", moment, temperature, oscillator[1], oscillator[2]), kicks,
                           levels=bank_levels)
    timer.run("fine", deck)
    time_axis, tank, plus, minus, _ = read_oscillator(env["folder"], "fine")
    frequencies, edges = measure.point_frequencies(time_axis, tank, windows)
    result = {"points": [(band, code, f) for code, f in zip(FINE_CODES_MEASURED, frequencies)]}
    if with_kicks:
        sensitivity, phases, measured_period = measure.impulse_sensitivity(edges, kick_times, KICK_CHARGE,
                                                                         KICK_SETTLE, KICK_SPACING)
        first = edges[edges > settled - 2 * period]
        cycle_phases, lp, ln = measure.cycle_points(time_axis, plus, minus, first[:2], NOISE_POINTS)
        result.update(sensitivity=sensitivity, kick_phases=phases, cycle_phases=cycle_phases,
                      cycle_lp=lp, cycle_ln=ln, period=measured_period)
    result.update(hop_run(env, fields, timer, band, temperature))
    return result


def hop_stop(name, stop, temperature, hop_down, level):
    """The hop's transient, stopped HOP_END after the hold that follows the DIV edge that retimed
    the hop down."""
    # ngspice restarts its step control at a stop, which moves every later edge by some
    # femtoseconds, but not at a breakpoint of the sources. So the run pauses only at the hop
    # down's code change, predicts the retiming edge a DIV period after the last one, and stops
    # at its end.
    return "\n".join([
        f"option temp = {temperature}",
        f"stop when time > {hop_down:.6e}",
        f"tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}",
        f"meas tran divlast when v(div)={level:.4f} rise=last",
        f"let back = divlast - {1.5 * c.T_REF:.6e}",
        f"meas tran divbefore when v(div)={level:.4f} rise=1 td=$&back",
        f"let hopend = 2*divlast - divbefore + {HOP_HOLD + HOP_END:.6e}",
        f"if divlast - divbefore lt {0.5 * c.T_REF:.6e}",
        f"  let hopend = {stop:.6e}",
        "end",
        "delete all",
        f"if hopend lt {stop:.6e}",
        "  stop when time > $&hopend",
        "end",
        "resume",
        f"wrdata {name}.txt v(xosc.lp,xosc.ln) v(xosc.lp) v(xosc.ln) v(div)"])


def hop_run(env, fields, timer, band, temperature):
    """A hop up and back at FINE 256 through the retiming flip-flops."""
    # The flip-flops take a band change at the next DIV edge, up to a reference cycle later, so
    # each band is held for that cycle and HOP_HOLD more. The first DIV edge must come early
    # enough to leave the bank HOP_HOLD to settle before the hop. The run ends HOP_END after the
    # hop down's hold, which ngspice finds from DIV, so the rest of its last reference cycle is
    # not simulated.
    retimed_by = START + 1.5e-9
    hop_up = retimed_by + HOP_HOLD
    hop_down = hop_up + c.T_REF + HOP_HOLD
    latest = hop_down + c.T_REF + HOP_HOLD
    schedule = [(0.0, band, 256), (hop_up, band + 1, 256), (hop_down, band, 256)]
    deck = oscillator_deck(env, fields, "hop", oscillator_instance(), schedule,
                           hop_stop("hop", latest, temperature, hop_down, EDGE_LEVEL * env["vdd"]))
    timer.run("hop", deck)
    time_axis, tank, _, _, divider = read_oscillator(env["folder"], "hop")
    settled = time_axis[-1]
    edges = spice.rising_crossings(time_axis, tank)
    divider_edges = spice.rising_crossings(time_axis, divider, EDGE_LEVEL * env["vdd"])
    if not len(divider_edges) or divider_edges[0] >= retimed_by:
        raise ModelError("no DIV edge retimed the band before the hop's settling time")

    up = measure.band_change(edges, divider_edges, hop_up, hop_down, HOP_HOLD, HOP_SPAN)
    down = measure.band_change(edges, divider_edges, hop_down, settled, HOP_HOLD, HOP_SPAN)
    return {"hop_points": [(band, 256, up["old"]), (band + 1, 256, up["new"])],
            "hop_delay_up": up["delay"], "hop_delay_down": down["delay"]}


def noise_run(env, fields, timer, band, fine, lp, ln, temperature):
    """Differential noise current density into the tank held at each point of the cycle."""
    # The bank is driven directly, so that the operating point holds the band in it.
    lines, plus, minus = direct_oscillator()
    runs = [f"option temp = {temperature}"]
    for k, (vp, vn) in enumerate(zip(lp, ln)):
        runs += [f"alter vlp dc = {vp:.6f}", f"alter vln dc = {vn:.6f}",
                 f"noise v(sensep,sensen) vnoisein lin 1 {c.F_TARGET:.6e} {c.F_TARGET:.6e}",
                 "let density = onoise_spectrum",
                 f"echo \"sense_{k} = $&density\""]
    values = dict(fields, OSCILLATOR=lines, TANKP=plus, TANKN=minus,
                  CODES=tools.code_sources(code_steps([(0.0, band, fine)], bank_levels)), RUNS="\n".join(runs))
    deck = tools.write_deck(DECKS / "noise.sp", env["folder"] / "noise.sp", values)
    log = timer.run("noise", deck)
    sense = tools.read_values(log, [f"sense_{k}" for k in range(len(lp))])
    # v(sensep, sensen) is i(VLP) - i(VLN), twice the differential current
    return np.array([(sense[f"sense_{k}"] / 2.0) ** 2 for k in range(len(lp))])


# TDC AND REPLICA

def tdc_nets():
    nets = {"vdd": "vdd", "vss": "0", "ref": "ref", "iref": "iref", "vref": "vref", "rext": "rext", "div": "div",
            "cmp": "cmp", "search": "search", "cmpen": "cmpen"}
    nets.update(spice.bus("q", 32))
    nets["qref"] = "qref"
    nets.update(spice.bus("rat", 4))
    nets.update(spice.bus("replica", 4))
    return nets


def sampler_branches():
    text = (ROOT / "circuits" / "tdc_sampler.sp").read_text()
    found = dict(re.findall(r"^XFF(\d+)\s+(\S+)", text, re.M))
    if len(found) != c.TAPS:
        raise ModelError(f"tdc_sampler has {len(found)} flip-flops, not {c.TAPS}")
    return [found[str(k)].lower() for k in range(c.TAPS)]


def ref_sampler():
    """Clock branch of the flip-flop that samples REF in tdc_sampler, and the net of pufloc_tdc that
    it samples; None where the samplers take the taps alone."""
    text = (ROOT / "circuits" / "tdc_sampler.sp").read_text()
    found = re.findall(r"^XFF\w*\s+(\S+)\s+REF\s", text, re.M | re.I)
    if not found:
        return None
    if len(found) > 1:
        raise ModelError("tdc_sampler samples REF more than once")
    ports = spice.subckt_ports(ROOT / "circuits" / "tdc_sampler.sp", "tdc_sampler")
    block = re.search(r"^\.subckt\s+pufloc_tdc\b.*?^\.ends", PUFLOC.read_text(), re.M | re.S | re.I).group(0)
    line = re.search(r"^XSAMPLER\s(.*?)(?=^[^+])", block, re.M | re.S).group(1).replace("\n+", " ").split()
    if len(line) != len(ports) + 1:
        raise ModelError("pufloc_tdc's XSAMPLER does not match tdc_sampler's ports")
    return found[0].lower(), line[[port.upper() for port in ports].index("REF")].lower()


def replica_run(env, fields, timer):
    ports = spice.subckt_ports(ROOT / "circuits" / "tdc_rat.sp", "tdc_rat")
    nets = {"iref": "iref", "vref": "vref", "rext": "rext", "search": "search", "ck": "ck", "cmp": "cmp",
            "vdd": "vdd", "vss": "0", "cmpen": "vdd"}
    reference = "rext" if "REXT" in [port.upper() for port in ports] else "vref"   # the comparator's other input
    nets.update(spice.bus("rat", 4))
    nets.update(spice.bus("replica", 4, "rat"))
    codes = [f"VRAT{bit} rat{bit} 0 dc 0" for bit in range(4)] + ["VSEARCH search 0 dc 0"]
    runs = []
    for search in (0, 1):
        leg = "in" if search else "out"
        runs.append(f"alter vsearch dc = {search * env['vdd']}")
        for code in range(16):
            runs += [f"alter vrat{bit} dc = {((code >> bit) & 1) * env['vdd']}" for bit in range(4)]
            runs += ["op", "let replica = v(iref)", f"let reference = v({reference})",
                     f"echo \"replica_{leg}_{code} = $&replica\"", f"echo \"reference_{leg}_{code} = $&reference\""]
    values = dict(fields, REPLICA=spice.instance("XRAT", "tdc_rat", ports, nets), CODES="\n".join(codes),
                  RUNS="\n".join(runs))
    deck = tools.write_deck(DECKS / "replica.sp", env["folder"] / "replica.sp", values)
    log = timer.run("replica", deck)
    names = [f"{kind}_{leg}_{code}" for kind in ("replica", "reference") for leg in ("out", "in") for code in range(16)]
    ratio_out, ratio_in = measure.replica_ratios(tools.read_values(log, names))
    return Replica(ratio_out, ratio_in)


def tdc_run(env, fields, timer, rat_code, replica_code, temperature):
    """Taps and samplers over one REF pulse of half a cycle at this temperature."""
    first_edge = 1e-9
    branches = sampler_branches()
    clocks = sorted(set(branches))
    reference = ref_sampler()
    probes = ["v(ref)", "v(div)"] + [f"v(xtdc.s{k})" for k in range(c.TAPS)] \
        + [f"v(xtdc.xsampler.{name})" for name in clocks]
    if reference is not None:
        probes += [f"v(xtdc.xsampler.{reference[0]})", f"v(xtdc.{reference[1]})"]
    divider = "\n".join([
        f"VDIVSOURCE divsource 0 pulse({{vdd}} 0 {first_edge + 1.2e-9:.6e} 50p 50p 2n 8n)",
        "RDIVSOURCE divsource divdrive 100",
        "XDIVDRIVE divdrive 0 0 bench bench div sky130_fd_sc_hd__inv_4",
    ])
    levels = dict(tools.bits("rat", 4, rat_code), **tools.bits("replica", 4, replica_code), search=0, cmpen=0)
    ports = spice.subckt_ports(PUFLOC, "pufloc_tdc")
    name = f"tdc_{temperature:g}".replace("-", "m")
    values = dict(fields, REFERENCE=tools.reference_edges([first_edge], [0.5 * c.T_REF - 50e-12]),
                  DIVIDER=divider,
                  CODES=tools.code_sources([(0.0, {k: v for k, v in levels.items()
                                                   if k in {p.lower() for p in ports}})]),
                  TDC=spice.instance("XTDC", "pufloc_tdc", ports, tdc_nets()), NAME=name, TEMPERATURE=temperature,
                  STOP=f"{first_edge + 0.5 * c.T_REF + TDC_CLEAR_WINDOW:.6e}", PROBES=" ".join(probes))
    deck = tools.write_deck(DECKS / "tdc.sp", env["folder"] / f"{name}.sp", values)
    timer.run(name, deck)
    time_axis, columns = spice.read_columns(env["folder"] / f"{name}.txt", len(probes))
    level = EDGE_LEVEL * env["vdd"]
    names = ["ref", "div"] + [f"s{k}" for k in range(c.TAPS)] + clocks
    if reference is not None:
        names += ["ref_clock", "ref_data"]
    traces = dict(zip(names, columns))
    taps = [traces[f"s{k}"] for k in range(c.TAPS)]
    clock_traces = {name: traces[name] for name in clocks}
    thresholds = measure.tdc_thresholds(time_axis, traces["ref"], taps, traces["div"], clock_traces, branches,
                                        first_edge, level)
    clears = measure.tdc_clears(time_axis, traces["ref"], taps, traces["div"], clock_traces, branches,
                                first_edge, level)
    window = None
    if reference is not None:
        window = measure.ref_window(time_axis, traces["ref"], traces["ref_data"], traces["div"],
                                   traces["ref_clock"], first_edge, level)
    return Tdc(thresholds, clears, window)


# MEASUREMENT AT THE CORNER

def prepare(env):
    circuits = [ROOT / "circuits" / name for name in ("dco.sp", "dco_fine.sp", "pufloc.sp",
                                                      "tdc_rat.sp")]
    names = sorted(set(spice.kit_cell_names(circuits)) | {"sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_4"})
    kit = env["folder"] / "kitcells.spice"
    kit.write_text(tools.kit_cells(names, env["netlist"].read_text()))
    return {"HEADER": env["header"], "NETLIST": env["netlist"], "KITCELLS": kit, "ROOT": ROOT}


def measure_blocks(env, with_noise, with_ends=True):
    fields = prepare(env)
    timer = Timer()
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))

    replica = replica_run(env, fields, timer)
    rat_code = replica.kept_code()
    tdc = tdc_run(env, fields, timer, rat_code, rat_code, temperature)
    end_tdcs = {end: tdc_run(env, fields, timer, rat_code, rat_code, end)
                for end in TEMPERATURE_ENDS if with_ends and end != temperature}

    band_points = band_run(env, fields, timer, temperature)
    coarse = measure.band_frequencies(band_points)
    lock_band = int(np.argmin(np.abs(coarse - c.F_TARGET)))
    temperatures, factors = temperature_run(env, fields, timer, lock_band, 256, temperature)
    ramp_bands = [int(np.argmin(np.abs(coarse * np.interp(t, temperatures, factors) - c.F_TARGET)))
                  for t in TEMPERATURE_ENDS]
    if not 0 < max(ramp_bands) - min(ramp_bands) <= 16:
        raise ModelError(f"the ramp would run from band {ramp_bands[0]} to {ramp_bands[1]}")
    hop_band = measure.widest_opening(min(ramp_bands) - 1, max(ramp_bands) + 1)

    fine = fine_run(env, fields, timer, hop_band, coarse[hop_band], temperature, with_noise)
    # The hop's pair has its own offset, so it sets the step at its boundary and not the fine level.
    points = [(b, f, frequency, 1) for b, f, frequency in band_points] + \
             [(b, f, frequency, 2) for b, f, frequency in fine["hop_points"]] + \
             [(b, f, frequency, 0) for b, f, frequency in fine["points"]]
    weights = [1.0] * len(band_points) + [HOP_WEIGHT] * 2 + [1.0] * len(fine["points"])
    dco = Dco.from_points(points, temperatures, factors, temperature, weights=weights,
                          hop_delay_up=fine["hop_delay_up"], hop_delay_down=fine["hop_delay_down"])
    result = {"dco": dco, "tdc": tdc, "end_tdcs": end_tdcs, "replica": replica, "rat_code": rat_code,
              "hop_band": hop_band, "fine_points": fine["points"], "lock_band": lock_band, "timer": timer,
              "temperature": temperature}
    if with_noise:
        # The tank is symmetric, so the second half of the cycle repeats the first with LP and LN swapped.
        half = NOISE_POINTS // 2
        density = noise_run(env, fields, timer, hop_band, 256, fine["cycle_lp"][:half], fine["cycle_ln"][:half],
                            temperature)
        density = np.concatenate([density, density])
        result["noise"] = {"sensitivity": fine["sensitivity"], "kick_phases": fine["kick_phases"],
                           "cycle_phases": fine["cycle_phases"], "density": density, "period": fine["period"]}
    return result


def lock_runs(env, parameters, temperature, end_tdcs):
    """Reset to lock through the RTL over four start phases at the corner and at each other
    temperature end, with the TDC measured there, and the placed release at each of them."""
    temperatures = [(temperature, None)] + [(end, tdc_part(tdc)) for end, tdc in end_tdcs.items()]
    cases, releases = [], []
    for case_temperature, tdc in temperatures:
        own = {"tdc": tdc} if tdc else {}
        cases += [dict(own, temperature=case_temperature, div_phase=phase, limit=LOCK_LIMIT, hold=HOLD)
                  for phase in START_PHASES]
        releases.append(dict(own, temperature=case_temperature, div_phase=START_PHASES[0], limit=LOCK_LIMIT,
                             release=[RELEASE_AFTER_FALL, RELEASE_FAST]))
    results, seconds = cocotb_run.run_lock(parameters, cases + releases, env["folder"] / "lock")
    count = len(START_PHASES)
    ends = {end: results[count * (k + 1):count * (k + 2)] for k, end in enumerate(end_tdcs)}
    return results[:count], ends, results[len(cases):], seconds


def locked_state(result):
    return {key: int(result[key]) for key in ("band", "fine", "gain", "step_up", "step_down")}


def main():
    env = tools.environment()
    with_noise = env["corner"] == "tt"
    blocks = measure_blocks(env, with_noise)
    dco, tdc, temperature = blocks["dco"], blocks["tdc"], blocks["temperature"]
    parameters = dict(parameters_of(dco, tdc, blocks["replica"]), temperature=temperature)
    (env["folder"] / "parameters.json").write_text(json.dumps(parameters, indent=1))
    (env["folder"] / "end_tdcs.json").write_text(json.dumps({f"{end:g}": tdc_part(end_tdc)
                                                             for end, end_tdc in blocks["end_tdcs"].items()}))

    # BLOCK FIGURES
    figure("tdc_step_ps", tdc.step * 1e12)
    figure("tdc_lock_delay_ps", tdc.lock_delay * 1e12)
    figure("rat_code", blocks["rat_code"])
    figure("kfine_khz", dco.fine_step(blocks["lock_band"], 256, temperature) * 1e-3)
    figure("band_step_mhz", dco.band_step(blocks["lock_band"], 1, 256, temperature) * 1e-6)
    figure("drift_ppm_per_k", dco.drift_ppm_per_kelvin())
    figure("hop_band", blocks["hop_band"])
    figure("hop_delay_up_ps", dco.hop_delay_up * 1e12)
    figure("hop_delay_down_ps", dco.hop_delay_down * 1e12)
    figure("fine_fit_residual_khz", np.max(np.abs(dco.fit_residual[-len(blocks["fine_points"]):])) * 1e-3)

    for end, end_tdc in blocks["end_tdcs"].items():
        label = f"{end:g}".replace("-", "m")
        figure(f"tdc_step_{label}_ps", end_tdc.step * 1e12)
        figure(f"tdc_clear_last_{label}_ns", end_tdc.clears.max() * 1e9)
    if tdc.ref_window is not None:
        figure("ref_sample_rise_ps", tdc.ref_window[0] * 1e12)
        figure("ref_sample_fall_ps", tdc.ref_window[1] * 1e12)
    figure("tdc_clear_first_ns", tdc.clears.min() * 1e9)
    figure("tdc_clear_last_ns", tdc.clears.max() * 1e9)

    # LOCK FROM RESET
    corner, ends, releases, lock_seconds = lock_runs(env, parameters, temperature, blocks["end_tdcs"])
    for end, results in ends.items():
        label = f"{end:g}".replace("-", "m")
        times = [result["lock_time"] * 1e6 if result["locked"] else LOCK_LIMIT * 1e6 for result in results]
        figure(f"lock_time_{label}_us", max(times))
    end_times = [result["lock_time"] if result["locked"] else LOCK_LIMIT for results in ends.values()
                 for result in results]
    figure("lock_time_ends_us", max(end_times) * 1e6)
    figure("release_after_fall_ns", max(result["release_after_fall"] for result in releases) * 1e9)
    figure("release_locked", min(int(result["locked"]) for result in releases))
    figure("release_lock_us", max(result["lock_time"] if result["locked"] else LOCK_LIMIT
                                  for result in releases) * 1e6)
    failed = [k for k, result in enumerate(corner) if not result["locked"]]
    if failed:
        figure("lock_time_us", LOCK_LIMIT * 1e6)
        raise ModelError(f"no lock within {LOCK_LIMIT * 1e6:.0f} us in cases {failed}")
    figure("lock_time_us", max(result["lock_time"] for result in corner) * 1e6)
    state = locked_state(corner[0])
    figure("gain_word", state["gain"])
    figure("lock_band", state["band"])
    figure("lock_fine", state["fine"])
    figure("step_up_codes", state["step_up"])
    figure("step_down_codes", state["step_down"])
    figure("lock_lol", max(result["lol"] for result in corner))

    # BANDWIDTH AND PEAKING
    loop = runs.bandwidth_figures(dco, tdc, state["band"], state["fine"], state["gain"], temperature)
    figure("loop_gain", loop["loop_gain"])
    figure("bandwidth_mhz", loop["bandwidth_mhz"])
    figure("peaking_db", loop["peaking_db"])

    # JITTER
    if with_noise:
        walk = noise.walk_coefficient(blocks["noise"]["sensitivity"], blocks["noise"]["kick_phases"],
                                      blocks["noise"]["density"], blocks["noise"]["cycle_phases"])
        figure("dco_noise_1mhz_dbc", float(noise.dco_phase_noise(walk, 1e6)))
        estimate = runs.jitter(parameters, walk, state=state, temperature=temperature)
        figure("jitter_ps", estimate["jitter_ps"])
        keep = (estimate["frequency"] >= 1e3) & (estimate["frequency"] <= 100e6)
        (env["folder"] / "noise.json").write_text(json.dumps({
            "walk": walk, "state": state, "loop_gain": loop["loop_gain"], "tdc_step": tdc.local_step(),
            "fine_step": dco.fine_step(state["band"], state["fine"], temperature),
            "frequency": list(estimate["frequency"][keep]), "density": list(estimate["density"][keep]),
            "sensitivity": list(blocks["noise"]["sensitivity"]), "kick_phases": list(blocks["noise"]["kick_phases"]),
            "cycle_density": list(blocks["noise"]["density"])}))

    # TEMPERATURE RAMP
    # The ramp starts locked at the cold end. Where no run locked there, it starts from the codes
    # nearest 4 GHz.
    cold = corner if temperature == RAMP_START else ends.get(RAMP_START, [])
    cold = [result for result in cold if result["locked"]]
    ramp = runs.ramp(parameters, state=locked_state(cold[0]) if cold else None)
    figure("ramp_lol_count", ramp["lol_count"])
    figure("ramp_peak_error_ps", ramp["peak_error_ps"])
    figure("ramp_band_hops", ramp["hops"])
    figure("ramp_cycles", ramp["cycles"])

    # CPU
    for name, seconds in blocks["timer"].spent.items():
        figure(f"cpu_{name}_s", seconds)
    figure("cpu_lock_s", lock_seconds)
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("cpu_total_s", own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime)


if __name__ == "__main__":
    try:
        main()
    except (tools.BenchError, ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
