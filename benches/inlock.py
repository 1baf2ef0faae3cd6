import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

import loop_tools as tools  # noqa: E402

START_STEPS = 4      # preset phase error, TDC steps late at the first tracked sample
CYCLES = 10

# The spur run starts half a step late, so the words read 16 and 17 ones and no start error is
# corrected. Its window opens on the filter's first update, once the tank has settled, so it
# holds the filter's own dither and no settling. It spans 40 ns, five reference cycles, the
# shortest that keeps the sidebands five bins from a carrier that fills whole bins.
SPUR_STEPS = 0.5
SPUR_SPAN = 40e-9
SPUR_OPENS = tools.FIRST_TRACKED + 1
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


def placed_train(held_edges, taps, threshold, lateness, start, stop):
    """125 MHz REF that puts the first tracked DIV edge of the held run lateness after the lock point."""
    lead = taps["pin_delay"] + threshold + lateness
    return tools.reference_train(tools.first_train_edge(held_edges[tools.FIRST_TRACKED], lead, start[3]), stop)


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

    # OPEN LOOP
    # The run at the preset codes has the oscillator, divider and replica with the logic in reset
    # showing the presets. Its DIV edges are those of the whole deck up to the filter's first update,
    # which places REF, and carried on at its settled period they are the open loop that the closed
    # loop's correction is measured against.
    period = 1 / tools.F_REF
    held_edges = tools.open_loop(fit["table"], vdd, tools.FIRST_TRACKED + CYCLES + 1)

    # IN LOCK
    start = tools.start_up(held_edges[0])
    stop = held_edges[tools.FIRST_TRACKED + CYCLES] + 0.6 * period
    train = placed_train(held_edges, taps, threshold, START_STEPS * taps["step"], start, stop)
    before = tools.cpu_seconds()
    table = whole_deck(env, fields, "inlock", fit, rat["code"], iref, gain, start, train, stop)
    tools.print_figure("cpu_whole_deck_s", tools.cpu_seconds() - before)
    figures = tools.inlock_figures(table, vdd, fit["fine"], threshold, held_edges, CYCLES)
    for name in ("start_error", "lateness_ps", "pull_ps", "fine_last", "divide_ratio", "correction_sign",
                 "power_mw"):
        tools.print_figure(name, figures[name])

    # SPUR IN LOCK
    if env["corner"] in SPUR_CORNERS:
        opens = held_edges[SPUR_OPENS]
        train = placed_train(held_edges, taps, threshold, SPUR_STEPS * taps["step"], start, opens + SPUR_SPAN)
        table = whole_deck(env, fields, "spur", fit, rat["code"], iref, gain, start, train, opens + SPUR_SPAN)
        edges, samples = tools.cycle_samples(table, vdd, ["ones", "fine"])
        tools.filter_start(table, vdd, edges, samples, fit["fine"])
        figures = tools.spur_figures(table, vdd, opens, SPUR_SPAN)
        tools.print_figure("ref_spur_dbc", figures["ref_spur_dbc"])

    tools.print_figure("cpu_total_s", tools.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (tools.BenchError, OSError) as error:
        print(f"inlock: {error}", file=sys.stderr)
        sys.exit(1)
