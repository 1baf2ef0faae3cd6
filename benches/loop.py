import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop_tools as tools  # noqa: E402

START_STEPS = 7      # preset phase error, TDC steps late; the first word reads 1 to 2 fewer
RESET = 2e-9
SETTLE = 0.6e-6      # allowed for settling after the resistor search, before the 64 cycles that show lock
DCO_RATIO = 16       # the model emits every 16th DCO edge and the divider model halves that

# No tank runs in this deck, so the step is capped at 1 ns only. The trtol of 1 that ngspice sets
# for XSPICE devices then keeps every TDC reading equal to that of a 5 ps run, except at ties.
STEP = "1n"


def settling_run(env, fields, fit, taps, gain, stop):
    # The model's first CK rise is at half its period and the divider answers on it, so the DIV
    # edges are known before the run and REF is placed against them.
    edge = fit["divider_edge"] / 0.6
    first_div = 0.5 * DCO_RATIO / tools.F_TARGET + 1e-12 + edge / 2
    first_ref = (first_div - taps["lock_delay"] - START_STEPS * taps["step"]) % (1 / tools.F_REF)
    if first_ref < 0.5e-9:
        first_ref += 1 / tools.F_REF

    units, bits = divmod(fit["fine"], 16)
    base = fit["frequency"] - fit["band_step"] * fit["band"] - fit["unit_step"] * units - fit["bit_step"] * bits
    model = (f"f_base={base:.9e} band_step={fit['band_step']:.6e} unit_step={fit['unit_step']:.6e} "
             f"fine_step={fit['bit_step']:.6e} phase0=0 f_hold={tools.F_TARGET:.9e} ratio={DCO_RATIO}")
    logic = f"band_preset={fit['band']} fine_preset={fit['fine']} gain={gain} rat_preset=8 run_rat=1"
    divider = f"ratio={tools.RATIO // DCO_RATIO} delay=1p edge={edge:.4e}"
    values = dict(fields, REFERENCE=tools.reference(first_ref), RESET=f"{RESET:.6e}", STOP=f"{stop:.6e}",
                  STEP=STEP, DCO_MODEL=model, DIV_MODEL=divider, LOGIC=logic)
    deck = tools.write_deck(tools.DECKS / "settling.sp", env["folder"] / "settling.sp", values)
    tools.run_ngspice(deck)
    table = tools.read_table(env["folder"] / "settling.txt", ["div", "ref", "ones", "fine", "rat", "ratdone", "calfail"])
    figures = tools.settling_figures(table, env["vdd"])
    figures["rat_code"] = int(round(table["rat"][-1]))
    return figures


def main():
    env = tools.environment()
    fields = tools.prepare(env)

    # BLOCK FITS AT THIS CORNER
    # The resistor search is also run alone, because its length sets that of the settling run.
    fit = tools.oscillator_fit(env, fields)
    rat = tools.rat_search(env, fields)
    taps = tools.tdc_taps(env, fields, rat_code=rat["code"])
    gain = tools.gain_setting(fit["fine_step"], taps["step"])
    tools.print_figure("band_preset", fit["band"])
    tools.print_figure("fine_preset", fit["fine"])
    tools.print_figure("preset_ghz", fit["frequency"] * 1e-9)
    tools.print_figure("fine_step_khz", fit["fine_step"] * 1e-3)
    tools.print_figure("tdc_step_ps", taps["step"] * 1e12)
    tools.print_figure("gain", gain)

    # SETTLING
    stop = rat["time"] + SETTLE + 64.5 / tools.F_REF
    figures = settling_run(env, fields, fit, taps, gain, stop)
    for name in ("start_error", "rat_code", "calfail", "settling_us", "locked_cycles", "fine_mean", "locked"):
        tools.print_figure(name, figures[name])


if __name__ == "__main__":
    try:
        main()
    except (tools.BenchError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
