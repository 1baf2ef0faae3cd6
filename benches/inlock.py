import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop_tools as tools  # noqa: E402

START_STEPS = 4      # preset phase error, TDC steps late
STARTUP = 12e-9      # tank start-up before the ten cycles
CYCLES = 10
STOP = STARTUP + (CYCLES + 0.6) / tools.F_REF


def inlock_run(env, fields, fit, rat, gain, first_ref, reset):
    logic = f"band_preset={fit['band']} fine_preset={fit['fine']} gain={gain} rat_preset={rat} run_rat=0"
    values = dict(fields, REFERENCE=tools.reference(first_ref), RESET=f"{reset:.6e}", STOP=f"{STOP:.6e}",
                  LOGIC=logic)
    deck = tools.write_deck(tools.DECKS / "inlock.sp", env["folder"] / "inlock.sp", values)
    tools.run_ngspice(deck)
    return tools.read_table(env["folder"] / "inlock.txt", ["clk_out", "div", "ref", "ones", "fine", "supply"])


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
    target = edges[0] - taps["lock_delay"] - START_STEPS * taps["step"]
    first_ref = target % (1 / tools.F_REF)
    if first_ref < 0.5e-9:
        first_ref += 1 / tools.F_REF

    # IN LOCK
    # RSTN rises at once. Its synchronisers let the filter act from about the fourth cycle of the window.
    table = inlock_run(env, fields, fit, rat["code"], gain, first_ref, 0.5e-9)
    figures = tools.inlock_figures(table, vdd, edges[0] - 0.5 / tools.F_REF, fit["fine"])
    for name in ("start_error", "fine_last", "divide_ratio", "correction_sign", "power_mw", "ref_spur_dbc"):
        tools.print_figure(name, figures[name])


if __name__ == "__main__":
    try:
        main()
    except (tools.BenchError, OSError) as error:
        print(f"inlock: {error}", file=sys.stderr)
        sys.exit(1)
