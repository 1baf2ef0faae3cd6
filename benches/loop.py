import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop_tools as tools  # noqa: E402

START_STEPS = 7      # preset phase error, TDC steps late at the first tracked sample
HELD_CYCLES = 16     # LOCK must stay high this long before the run ends
LIMIT = 2.5e-6       # the run stops here if lock was not held
DCO_RATIO = 16       # the model emits every 16th DCO edge and the divider model halves that

# No tank runs in this deck, so the step is capped at 1 ns only. The trtol of 1 that ngspice sets
# for XSPICE devices then keeps every TDC reading equal to that of a 5 ps run, except at ties.
STEP = "1n"


def settling_run(env, fields, fit, rat, taps, threshold, gain):
    # The model's first CK rise is at half its period and the divider answers on it, so the DIV
    # edges are known before the run and REF is placed against them.
    edge = fit["divider_edge"] / 0.6
    first_div = 0.5 * DCO_RATIO / tools.F_TARGET + 1e-12 + edge / 2
    tracked = first_div + tools.FIRST_TRACKED / tools.F_REF
    lead = taps["pin_delay"] + threshold + START_STEPS * taps["step"]
    reset, rises, highs, after = tools.start_up(first_div)
    train, train_highs = tools.reference_train(tools.first_train_edge(tracked, lead, after), LIMIT)
    release = tracked - 2e-9

    units, bits = divmod(fit["fine"], 16)
    base = fit["frequency"] - fit["band_step"] * fit["band"] - fit["unit_step"] * units - fit["bit_step"] * bits
    model = (f"f_base={base:.9e} band_step={fit['band_step']:.6e} unit_step={fit['unit_step']:.6e} "
             f"fine_step={fit['bit_step']:.6e} phase0=0 f_hold={tools.F_TARGET:.9e} ratio={DCO_RATIO}")
    divider = f"ratio={tools.RATIO // DCO_RATIO} delay=1p edge={edge:.4e}"
    values = dict(fields, REFERENCE=tools.reference_edges(rises + train, highs + train_highs),
                  RESET=f"{reset:.6e}", STOP=f"{LIMIT:.6e}", STEP=STEP, DCO_MODEL=model, DIV_MODEL=divider,
                  LOGIC=tools.logic_parameters(fit["band"], fit["fine"], gain, rat["code"]),
                  RUN=f"VRUN run 0 pwl(0 0 {release:.6e} 0 {release + 100e-12:.6e} {{vdd}})",
                  HELD=f"{HELD_CYCLES / tools.F_REF * 1e9:.3f}")
    deck = tools.write_deck(tools.DECKS / "settling.sp", env["folder"] / "settling.sp", values)
    tools.run_ngspice(deck)
    table = tools.read_table(env["folder"] / "settling.txt",
                            ["div", "ref", "ones", "fine", "released", "lock", "lol", "held"])
    return tools.settling_figures(table, env["vdd"], fit["fine"], HELD_CYCLES)


def main():
    env = tools.environment()
    fields = tools.prepare(env)

    # BLOCK FITS AT THIS CORNER
    # The DCO is a model here, so its fit needs no run at the preset code itself, and the start error
    # of seven steps needs the lock point to about half a step only.
    rat = tools.rat_search(env, fields)
    fit = tools.oscillator_fit(env, fields, rat["code"], tools.replica_level(env, fields, rat["code"]),
                               exact=False)
    taps = tools.tdc_taps(env, fields, rat["code"])
    shape = tools.divider_shape(fit["table"], env["vdd"], tools.POINT - tools.MEASURE)
    threshold = tools.sampler_threshold(env, fields, rat["code"], taps, shape, fine=False)["threshold"]
    gain = tools.gain_setting(fit["fine_step"], taps["step"])
    for name, value in (("band_preset", fit["band"]), ("fine_preset", fit["fine"]),
                        ("preset_ghz", fit["frequency"] * 1e-9), ("fine_step_khz", fit["fine_step"] * 1e-3),
                        ("rat_code", rat["code"]), ("calfail", rat["failed"]), ("tdc_step_ps", taps["step"] * 1e12),
                        ("lock_interval_ps", threshold * 1e12), ("gain", gain)):
        tools.print_figure(name, value)
    tools.print_figure("cpu_preparation_s", tools.cpu_seconds())

    # SETTLING
    # A failed resistor search leaves the TDC untuned, so no lock is reported after one.
    figures = settling_run(env, fields, fit, rat, taps, threshold, gain)
    figures["locked"] = int(figures["locked"] and not rat["failed"])
    for name in ("start_error", "settling_us", "lock_us", "held_cycles", "locked_cycles", "fine_mean", "lol",
                 "locked"):
        if name in figures:
            tools.print_figure(name, figures[name])
    tools.print_figure("cpu_total_s", tools.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (tools.BenchError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
