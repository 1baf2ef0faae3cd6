import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))

import numpy as np  # noqa: E402

import loop_tools as tools  # noqa: E402
from model.plant import ModelError, parameters_of  # noqa: E402
from model.runs import predict_step  # noqa: E402
import model_bench  # noqa: E402


STEP_STEPS = 8       # reference phase step, TDC steps; the TDC reads 16 steps each way
CYCLES = 30          # DIV edges compared after the step


# COMPARISON

def transistor_response(div_edges, ref_edges, first, cycles):
    """DIV-to-REF interval at the edges first to first + cycles - 1, less the interval just before."""
    if first < 1 or len(div_edges) < first + cycles:
        raise tools.BenchError(f"the run holds {len(div_edges)} DIV edges, not {first + cycles}")
    intervals = tools.div_to_ref(div_edges[first - 1:first + cycles], ref_edges)
    return intervals[1:] - intervals[0]


def step_error_pct(transistor, model, step):
    """Largest difference of the two responses, as a share of the step."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if len(transistor) != len(model) or len(transistor) == 0:
        raise tools.BenchError(f"{len(transistor)} transistor cycles against {len(model)} model cycles")
    if not np.all(np.isfinite(transistor)) or not np.all(np.isfinite(model)):
        raise tools.BenchError("a response holds a value that is not finite")
    if step == 0:
        raise tools.BenchError("no step")
    return float(np.max(np.abs(transistor - model)) / abs(step) * 100)


def model_response(parameters, lock, step, cycles):
    """The model's interval after a step of step seconds, less its interval on the edge before."""
    parameters = dict(parameters, lock=lock)
    after = predict_step(parameters, step * 1e12, cycles)
    before = predict_step(parameters, 0.0, 1, settle=511)[0]
    return (np.asarray(after) - before) * 1e-12


def main():
    env = tools.environment()
    vdd = env["vdd"]
    period = 1 / tools.F_REF

    # MODEL PARAMETERS AT THIS CORNER
    # The model bench's own measurement, in a folder of its own so that no deck is overwritten.
    model_env = dict(env, folder=env["folder"] / "model")
    model_env["folder"].mkdir(exist_ok=True)
    blocks = model_bench.measure_blocks(model_env, with_noise=False, with_ends=False)
    parameters = dict(parameters_of(blocks["dco"], blocks["tdc"], blocks["replica"]),
                      temperature=blocks["temperature"])
    measured = tools.cpu_seconds()

    # TRANSISTOR PRESETS
    # The transistor loop uses the resistor code at which the model's TDC was measured. The model's
    # DCO gives the preset, which runs of the whole deck's oscillator then check and correct.
    fields = tools.prepare(env)
    rat_code = blocks["rat_code"]
    iref = tools.replica_level(env, fields, rat_code)
    band, code, slope = tools.model_preset(blocks["dco"], blocks["temperature"])
    fit = tools.oscillator_near(env, fields, rat_code, iref, band, code, slope)
    taps = tools.tdc_taps(env, fields, rat_code)
    shape = tools.divider_shape(fit["table"], vdd, tools.POINT - tools.MEASURE)
    threshold = tools.sampler_threshold(env, fields, rat_code, taps, shape)["threshold"]
    gain = tools.gain_setting(fit["fine_step"], taps["step"])
    step = STEP_STEPS * taps["step"]
    for name, value in (("model_band", band), ("model_fine", code),
                        ("band_preset", fit["band"]), ("fine_preset", fit["fine"]),
                        ("preset_ghz", fit["frequency"] * 1e-9), ("rat_code", rat_code),
                        ("gain", gain), ("tdc_step_ps", taps["step"] * 1e12), ("lock_interval_ps", threshold * 1e12),
                        ("model_lock_interval_ps", blocks["tdc"].lock_delay * 1e12), ("step_ps", step * 1e12)):
        tools.print_figure(name, value)
    tools.print_figure("cpu_preparation_s", tools.cpu_seconds())

    # STEP ON TRANSISTORS
    # Started in lock: DIV meets the lock point and FINE holds the preset. REF moves later by the step
    # from the edge that the first tracked sample is taken against, so the run holds only the
    # start-up and the compared cycles.
    first = tools.FIRST_TRACKED
    held_edges = tools.open_loop(fit["table"], vdd, first + 1)
    reset, rises, highs, after = tools.start_up(held_edges[0])
    lead = taps["pin_delay"] + threshold
    first_ref = tools.first_train_edge(held_edges[first], lead, after)
    step_edge = held_edges[first] - lead
    if first_ref > held_edges[first - 1] - lead + 1e-12:
        raise tools.BenchError("no REF edge before the step to read the starting interval against")
    stop = held_edges[first] + (CYCLES - 1 + 0.6) * period
    train = tools.reference_train(first_ref, stop, shift_from=step_edge, shift=step)
    values = dict(fields, REFERENCE=tools.reference_edges(rises + train[0], highs + train[1]),
                  RESET=f"{reset:.6e}", STOP=f"{stop:.6e}", TABLE="compare.txt", IREF=f"{iref:.6f}",
                  LOGIC=tools.logic_parameters(fit["band"], fit["fine"], gain, rat_code))
    deck = tools.write_deck(tools.DECKS / "inlock.sp", env["folder"] / "compare.sp", values)
    before = tools.cpu_seconds()
    tools.run_ngspice(deck)
    whole = tools.cpu_seconds() - before
    table = tools.read_table(env["folder"] / "compare.txt", ["clk_out", "div", "ref", "ones", "fine", "released",
                                                             "supply"])
    edges, samples = tools.cycle_samples(table, vdd, ["ones", "fine"])
    tools.filter_start(table, vdd, edges, samples, fit["fine"])
    transistor = transistor_response(edges, tools.crossings(table["time"], table["ref"], vdd / 2), first, CYCLES)

    # MODEL AND COMPARISON
    lock = {"band": fit["band"], "fine": fit["fine"], "gain": gain}
    model = model_response(parameters, lock, step, CYCLES)
    tools.print_figure("transistor_min_ps", transistor.min() * 1e12)
    tools.print_figure("model_min_ps", model.min() * 1e12)
    tools.print_figure("transistor_end_ps", transistor[-1] * 1e12)
    tools.print_figure("model_end_ps", model[-1] * 1e12)
    worst = int(np.argmax(np.abs(transistor - model)))
    tools.print_figure("worst_cycle", worst)
    tools.print_figure("step_error_pct", step_error_pct(transistor, model, step))
    np.savetxt(env["folder"] / "responses.txt", np.array([transistor, model]).T * 1e12,
               header="transistor_ps model_ps", comments="")

    # CPU
    tools.print_figure("cpu_model_s", measured)
    tools.print_figure("cpu_whole_deck_s", whole)
    tools.print_figure("cpu_total_s", tools.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (tools.BenchError, ModelError, OSError) as error:
        print(f"compare: {error}", file=sys.stderr)
        sys.exit(1)
