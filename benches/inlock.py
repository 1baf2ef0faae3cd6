import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop_tools as tools  # noqa: E402

START_STEPS = 4      # preset phase error, TDC steps late at the first sample it reaches
CYCLES = 10

# Where the spur row is judged, the run opens in lock and the phase error arrives as a REF step, so
# one run of the whole deck serves both. It is placed half a step early because the whole deck reads
# about a step later than the lock point of the sweeps, and so its words read 16 and 17 from the
# start. The window spans 40 ns, five reference cycles, the shortest that keeps the sidebands five
# bins from a carrier that fills whole bins. It opens just before the filter's first update and
# closes 1 ns before the DIV edge of the step, well ahead of the stepped REF edge.
SPUR_STEPS = -0.5
SPUR_SPAN = 40e-9
SPUR_CYCLES = 6      # DIV edges from the first tracked sample to the step
SPUR_GUARD = 1e-9
SPUR_CORNERS = ("tt",)


def whole_deck(env, fields, name, fit, rat, iref, gain, start, train, stop):
    reset, rises, highs, _ = start
    values = dict(fields, REFERENCE=tools.reference_edges(rises + train[0], highs + train[1]),
                  RESET=f"{reset:.6e}", STOP=f"{stop:.6e}", TABLE=f"{name}.txt", IREF=f"{iref:.6f}",
                  LOGIC=tools.logic_parameters(fit["band"], fit["fine"], gain, rat))
    deck = tools.write_deck(tools.DECKS / "inlock.sp", env["folder"] / f"{name}.sp", values)
    tools.run_ngspice(deck)
    return tools.read_table(env["folder"] / f"{name}.txt",
                            ["clk_out", "div", "ref", "ones", "fine", "released", "supply"])


def placed_train(held_edges, taps, threshold, start, stop, spur):
    """125 MHz REF that puts DIV edge first of the held run START_STEPS late, and with spur the
    edges before it SPUR_STEPS late; returns the train and first."""
    first = tools.FIRST_TRACKED + (SPUR_CYCLES if spur else 0)
    lead = taps["pin_delay"] + threshold + (SPUR_STEPS if spur else START_STEPS) * taps["step"]
    train_start = tools.first_train_edge(held_edges[tools.FIRST_TRACKED], lead, start[3])
    if not spur:
        return tools.reference_train(train_start, stop), first
    # The held edges drift against the train by a few ps a cycle, so the step starts half a cycle
    # ahead of its edge.
    shift_from = held_edges[first] - lead - 0.5 / tools.F_REF
    shift = -(START_STEPS - SPUR_STEPS) * taps["step"]
    return tools.reference_train(train_start, stop, shift_from=shift_from, shift=shift), first


def main():
    env = tools.environment()
    fields = tools.prepare(env)
    vdd = env["vdd"]

    # PRESETS FROM RUNS AT THIS CORNER AND STEP
    rat = tools.rat_search(env, fields)
    iref = tools.replica_level(env, fields, rat["code"])
    fit = tools.oscillator_fit(env, fields, rat["code"], iref)
    taps = tools.tdc_taps(env, fields, rat["code"])
    shape = tools.divider_shape(fit["table"], vdd, tools.POINT - tools.MEASURE)
    threshold = tools.sampler_threshold(env, fields, rat["code"], taps, shape)["threshold"]
    gain = tools.gain_setting(fit["fine_step"], taps["step"])
    for name, value in (("band_preset", fit["band"]), ("fine_preset", fit["fine"]), ("rat_preset", rat["code"]),
                        ("rat_failed", rat["failed"]), ("gain", gain), ("preset_ghz", fit["frequency"] * 1e-9),
                        ("tdc_step_ps", taps["step"] * 1e12), ("lock_interval_ps", threshold * 1e12)):
        tools.print_figure(name, value)
    tools.print_figure("cpu_preparation_s", tools.cpu_seconds())

    # OPEN LOOP
    # The run at the preset codes has the oscillator, divider and replica with the logic in reset
    # showing the presets. Its DIV edges are those of the whole deck up to the filter's first update,
    # which places REF, and carried on at its settled period they are the open loop that the closed
    # loop's correction is measured against.
    period = 1 / tools.F_REF
    spur = env["corner"] in SPUR_CORNERS
    first = tools.FIRST_TRACKED + (SPUR_CYCLES if spur else 0)
    held_edges = tools.open_loop(fit["table"], vdd, first + CYCLES + 1)

    # IN LOCK
    start = tools.start_up(held_edges[0])
    stop = held_edges[first + CYCLES] + 0.6 * period
    train, first = placed_train(held_edges, taps, threshold, start, stop, spur)
    before = tools.cpu_seconds()
    table = whole_deck(env, fields, "inlock", fit, rat["code"], iref, gain, start, train, stop)
    tools.print_figure("cpu_whole_deck_s", tools.cpu_seconds() - before)
    figures = tools.inlock_figures(table, vdd, fit["fine"], threshold, held_edges, CYCLES, first)
    for name in ("start_error", "lateness_ps", "pull_ps", "fine_last", "divide_ratio", "correction_sign",
                 "power_mw"):
        tools.print_figure(name, figures[name])

    # SPUR IN LOCK
    if spur:
        window = tools.table_until(table, held_edges[first] - SPUR_GUARD)
        figures = tools.spur_figures(window, vdd, window["time"][-1] - SPUR_SPAN, SPUR_SPAN)
        tools.print_figure("ref_spur_dbc", figures["ref_spur_dbc"])

    tools.print_figure("cpu_total_s", tools.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (tools.BenchError, OSError) as error:
        print(f"inlock: {error}", file=sys.stderr)
        sys.exit(1)
