import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

import loop_tools as tools  # noqa: E402

START_STEPS = 4      # preset phase error, TDC steps late
STARTUP = 12e-9      # tank start-up before the ten cycles
CYCLES = 10
STOP = STARTUP + (CYCLES + 0.6) / tools.F_REF

# The spur run starts half a step late, so the first word reads 17 ones and no start error is
# corrected. Its window is the last 64 ns (eight reference cycles, the sidebands eight bins from
# the carrier), placed from the sixth DIV edge after start-up, two cycles after the filter's
# first update, so the window holds the filter's own dither but no settling.
SPUR_STEPS = 0.5
SPUR_SPAN = 64e-9
SPUR_DELAY = 6
SPUR_CORNERS = ("tt",)


def inlock_run(env, fields, name, fit, rat, gain, first_ref, reset, stop):
    logic = f"band_preset={fit['band']} fine_preset={fit['fine']} gain={gain} rat_preset={rat} run_rat=0"
    values = dict(fields, REFERENCE=tools.reference(first_ref), RESET=f"{reset:.6e}", STOP=f"{stop:.6e}",
                  LOGIC=logic, TABLE=f"{name}.txt")
    deck = tools.write_deck(tools.DECKS / "inlock.sp", env["folder"] / f"{name}.sp", values)
    tools.run_ngspice(deck)
    return tools.read_table(env["folder"] / f"{name}.txt", ["clk_out", "div", "ref", "ones", "fine", "supply"])


def first_reference(edge, lateness):
    """First REF source edge that puts the DIV edge at edge the given lateness after the lock point."""
    first = (edge - lateness) % (1 / tools.F_REF)
    return first + 1 / tools.F_REF if first < 0.5e-9 else first


def main():
    env = tools.environment()
    fields = tools.prepare(env)
    vdd = env["vdd"]

    # PRESETS FROM RUNS AT THIS CORNER AND STEP
    fit = tools.oscillator_fit(env, fields)
    rat = tools.rat_search(env, fields)
    taps = tools.tdc_taps(env, fields, rat_code=rat["code"])
    gain = tools.gain_setting(fit["fine_step"], taps["step"])
    for name, value in (("band_preset", fit["band"]), ("fine_preset", fit["fine"]), ("rat_preset", rat["code"]),
                        ("rat_failed", rat["failed"]), ("gain", gain), ("preset_ghz", fit["frequency"] * 1e-9),
                        ("tdc_step_ps", taps["step"] * 1e12)):
        tools.print_figure(name, value)

    # DIVIDER PHASE WITH THE LOOP HELD
    # The fit's run at the preset codes has the oscillator and divider alone, with the logic in
    # reset and the samplers' clock load. REF does not reach them, so their DIV edges are those of
    # the whole deck until FINE first moves.
    held = fit["table"]
    edges = tools.crossings(held["time"], held["div"], vdd / 2)
    edges = edges[edges >= STARTUP]
    if len(edges) == 0:
        raise tools.BenchError("no divider edge after start-up in the run at the preset codes")
    lock_point = edges[0] - taps["lock_delay"]

    # IN LOCK
    # RSTN rises at once. Its synchronisers let the filter act from about the fourth cycle of the window.
    first_ref = first_reference(lock_point, START_STEPS * taps["step"])
    table = inlock_run(env, fields, "inlock", fit, rat["code"], gain, first_ref, 0.5e-9, STOP)
    figures = tools.inlock_figures(table, vdd, edges[0] - 0.5 / tools.F_REF, fit["fine"], taps["lock_interval"])
    for name in ("start_error", "lateness_start_ps", "lateness_end_ps", "fine_last", "divide_ratio",
                 "correction_sign", "power_mw"):
        tools.print_figure(name, figures[name])

    # SPUR IN LOCK
    if env["corner"] in SPUR_CORNERS:
        window = edges[0] + (SPUR_DELAY - 0.5) / tools.F_REF
        first_ref = first_reference(lock_point, SPUR_STEPS * taps["step"])
        table = inlock_run(env, fields, "spur", fit, rat["code"], gain, first_ref, 0.5e-9, window + SPUR_SPAN)
        moved = np.nonzero(np.abs(table["fine"] - fit["fine"]) > 0.5)[0]
        if len(moved) == 0 or table["time"][moved[0]] > window:
            raise tools.BenchError("FINE had not moved before the spur window, so the filter was not yet running")
        figures = tools.spur_figures(table, vdd, window, SPUR_SPAN)
        for name in ("spur_error_max", "ref_spur_dbc"):
            tools.print_figure(name, figures[name])


if __name__ == "__main__":
    try:
        main()
    except (tools.BenchError, OSError) as error:
        print(f"inlock: {error}", file=sys.stderr)
        sys.exit(1)
