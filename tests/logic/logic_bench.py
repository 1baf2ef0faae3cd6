import json
import os
import resource
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import First, ReadOnly, RisingEdge, Timer
from cocotb.types import LogicArray
from cocotb.utils import get_sim_time

from model import runs
from model.closed_loop import ClosedLoop
from model.constants import LOCK_TAP, T_REF
from model.plant import ModelError, Replica, Tdc
from tests.logic import plants
from tests.logic.plants import OUTPUTS

RESULT = Path(os.environ.get("LOGIC_RESULT", "logic_result.json"))
CURVES = sorted(Path(os.environ.get("LOGIC_CURVES", "tests/cases")).glob("tdc_mismatch_*.txt"))

# REGISTERS AND STATES
CONTROL, GAIN, STATUS, BAND, FINE_LOW, FINE_HIGH, RAT, STEP_UP, STEP_DOWN, BAND_LIVE, DCC = range(11)
IDLE, BIAS, RAT_SEARCH, BAND_SEARCH, RELEASE, ACQUIRE, MEASURE = range(7)
LEARN_AWAY, LEARN_BACK, LEARN_END, TRACK, LOCKED, LOAD, HALT = range(7, 14)
STATE_NAMES = ["IDLE", "BIAS", "RAT", "BAND", "RELEASE", "ACQUIRE", "MEASURE", "LEARN_AWAY", "LEARN_BACK",
               "LEARN_END", "TRACK", "LOCKED", "LOAD", "HALT"]

LOCK_LIMIT = 20e-6
HOP_HIGH, HOP_LOW = 448, 63
RERUN_CYCLES = 1 << 17
SEARCH_WINDOW = 250


def now():
    return get_sim_time("fs") * 1e-15


def cpu():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def level(signal):
    """Integer value, or -1 where any bit is X or Z."""
    value = signal.value
    return int(value) if value.is_resolvable else -1


# RESULTS

class Results:
    def __init__(self):
        self.lines = []
        self.failures = 0
        self.figures = {}
        self.seconds = {}

    def check(self, case, what, passed, detail=""):
        passed = bool(passed)
        self.failures += not passed
        line = f"{'PASS' if passed else 'FAIL'} {case}: {what}"
        if detail:
            line += f" ({detail})"
        self.lines.append(line)
        cocotb.log.info(line)

    def note(self, case, text):
        line = f"NOTE {case}: {text}"
        self.lines.append(line)
        cocotb.log.info(line)

    def save(self):
        RESULT.write_text(json.dumps({"lines": self.lines, "failures": self.failures, "figures": self.figures,
                                      "seconds": self.seconds}, indent=1))


results = Results()


def timed(function):
    async def run(dut):
        start = cpu()
        try:
            await function(dut)
        finally:
            results.seconds[function.__name__] = round(cpu() - start, 2)
            results.save()
    run.__name__ = function.__name__
    run.__qualname__ = function.__qualname__
    return cocotb.test()(run)


# LOOP

class Tolerant:
    """A view of the DUT whose reads take unknown bits as 0."""

    def __init__(self, handle):
        object.__setattr__(self, "_handle", handle)

    def __getattr__(self, name):
        return Tolerant(getattr(self._handle, name))

    @property
    def value(self):
        text = str(self._handle.value)
        return int("".join(bit if bit in "01" else "0" for bit in text), 2)

    @value.setter
    def value(self, new):
        self._handle.value = new


class BenchLoop(ClosedLoop):
    """The model's closed loop with a record of sequencer states and a few waits.

    The driver sees the DUT through Tolerant, so an unknown output fails the checks that read
    it instead of stopping the run.
    """

    def __init__(self, dut, die, tdc, replica, temperature=27.0, div_phase=0.3, **options):
        start = now() + 2e-9
        super().__init__(Tolerant(dut), die, tdc, replica, temperature=temperature, ref_start=start,
                         div_start=start + div_phase * T_REF, **options)
        self.raw = dut
        self.states = []

    async def launch(self):
        # Leaves the ReadOnly phase that run_until ends in, since start() drives the inputs.
        await Timer(1, "ps")
        self.start()
        self._tasks.append(cocotb.start_soon(self._watch_states()))

    async def _watch_states(self):
        state = self.raw.u_sequencer.state
        while True:
            await state.value_change
            self.states.append((now(), level(state)))

    def entered(self, code, after=0.0):
        return next((t for t, state in self.states if state == code and t >= after), None)

    def visited(self, after=0.0):
        return [state for t, state in self.states if t >= after]

    async def cycles(self, count):
        await self.run_until(lambda: False, count * T_REF)

    async def wait_state(self, code, limit):
        state = self.raw.u_sequencer.state
        return await self.run_until(lambda: level(state) == code, limit)

    async def wait_edge(self, signal, limit):
        """Rising edge of signal, or None at limit."""
        timer = Timer(round(limit * 1e15), "fs")
        fired = await First(RisingEdge(signal), timer)
        return None if fired is timer else now()

    def edge_index(self, t):
        times = self.records["time"]
        return next((k for k in range(len(times) - 1, -1, -1) if times[k] < t), -1) + 1

    def phase_errors(self, first, last):
        """DIV lateness against the lock threshold of recorded edges first..last-1."""
        times = self.records["time"][first:last]
        return [t - self.last_ref_edge(t) - self.tdc.thresholds[LOCK_TAP] for t in times]

    async def place_div(self, lateness):
        """Stretches the period after the next DIV edge so that the edge after it has this lateness."""
        dut = self.raw
        await RisingEdge(dut.div_clk)
        await Timer(1, "ps")
        edge = now() - 1e-12
        period = 32.0 / self.dco.dco.frequency(self.bank_band, level(dut.fine), self.temperature(edge))
        arrival = edge + period
        shift = (lateness - (arrival - self.last_ref_edge(arrival))) % T_REF
        self.dco.kick(shift)


async def read_registers(loop, addresses):
    return {address: await loop.read(address) for address in addresses}


async def lock_from_reset(dut, die, tdc, replica, temperature=27.0, div_phase=0.3, hold=2e-6, limit=40e-6):
    loop = BenchLoop(dut, die, tdc, replica, temperature=temperature, div_phase=div_phase)
    await loop.launch()
    await loop.reset()
    locked = await loop.run_until(lambda: level(dut.lock) == 1, limit)
    loop.lock_time = None if locked is None else locked - loop.reset_release
    if locked is not None and hold:
        await loop.run_until(lambda: False, hold)
    return loop


def lock_time_text(loop):
    return "no lock" if loop.lock_time is None else f"{loop.lock_time * 1e6:.2f} us"


async def check_lock(case, loop, dut, temperature, gain_tolerance=0.06, step_tolerance=4):
    """Checks after a cold start: lock time, codes, tuned code, gain word, learnt steps, status."""
    dco = loop.dco.dco
    results.check(case, "LOCK within 20 us of reset", loop.lock_time is not None and loop.lock_time < LOCK_LIMIT,
                  lock_time_text(loop))
    band, fine = level(dut.band), level(dut.fine)
    records = loop.records
    mean = sum(dco.frequency(b, f, temperature) for b, f in zip(records["band"][-256:], records["fine"][-256:])) / 256
    off = (mean - 4.0e9) / dco.fine_step(band, fine, temperature)
    results.check(case, "BAND and FINE over 256 cycles give 4.000 GHz within half a fine step", abs(off) <= 0.5,
                  f"BAND {band}, FINE {fine}, {off:+.2f} steps")
    results.check(case, "FINE inside the hop thresholds", HOP_LOW < fine < HOP_HIGH, f"FINE {fine}")
    values = await read_registers(loop, [GAIN, STATUS, RAT, STEP_UP, STEP_DOWN, BAND_LIVE])
    kept = loop.replica.kept_code()
    results.check(case, "tuned code is the replica's and no CAL_FAIL",
                  values[RAT] == (kept << 4 | kept) and level(dut.cal_fail) == 0,
                  f"RAT 0x{values[RAT]:02x}, replica keeps {kept}")
    expected = runs.gain_word(dco, loop.tdc, band, fine, temperature)
    results.check(case, f"gain word within {gain_tolerance:.0%} of the plant's",
                  abs(values[GAIN] - expected) <= gain_tolerance * expected, f"{values[GAIN]} against {expected}")
    up, down = plants.band_steps(dco, band, fine, temperature)
    results.check(case, f"learnt steps within {step_tolerance} codes of the plant's",
                  abs(values[STEP_UP] - up) <= step_tolerance and abs(values[STEP_DOWN] - down) <= step_tolerance,
                  f"up {values[STEP_UP]} against {up:.1f}, down {values[STEP_DOWN]} against {down:.1f}")
    results.check(case, "STATUS reads LOCKED, LOCK, no LOL, CAL_FAIL or NO_DIV",
                  values[STATUS] == (LOCKED << 4 | 0x1), f"0x{values[STATUS]:02x}")
    results.check(case, "BAND_LIVE reads BAND", values[BAND_LIVE] == band, f"{values[BAND_LIVE]}")
    return values


# RESET TEST
# Defined first so that it runs first, while the flops still hold their unknown power-up values.

class UnknownWatch:
    """Samples every output bit after each edge of either clock from the start of reset on."""

    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        self.bits = set()
        self.samples = 0
        self.tasks = [cocotb.start_soon(self._watch(dut.ref_clk)), cocotb.start_soon(self._watch(dut.div_clk))]

    async def _watch(self, clock):
        while True:
            await clock.value_change
            await ReadOnly()
            self.sample()

    def sample(self):
        dut = self.dut
        self.samples += 1
        for name in OUTPUTS:
            # reg_rdata is a read mux of reg_addr, so it is judged only while the address is known.
            if name == "reg_rdata" and not str(dut.reg_addr.value).isdigit():
                continue
            text = str(getattr(dut, name).value)
            for k, bit in enumerate(reversed(text)):
                if bit not in "01" and (name, k) not in self.bits:
                    self.bits.add((name, k))
                    if len(self.bits) <= 8:
                        results.note(self.case, f"{name}[{k}] is {bit} at {now() * 1e9:.3f} ns")

    def stop(self):
        for task in self.tasks:
            task.cancel()


async def own_clocks(dut, cycles):
    """REF at 125 MHz and DIV at 4.0 GHz / 32 plus 1 %, each from its own loop, for cycles REF cycles."""
    async def square(signal, half, delay, count):
        await Timer(delay, "ps")
        for _ in range(count):
            signal.value = 1
            await Timer(half, "ps")
            signal.value = 0
            await Timer(half, "ps")
    ref = cocotb.start_soon(square(dut.ref_clk, 4000, 1000, cycles))
    div = cocotb.start_soon(square(dut.div_clk, 3960, 3000, cycles))
    await ref
    await div


async def reset_test(dut, x_inputs):
    case = "reset test, inputs " + ("X during reset" if x_inputs else "driven")
    unknown = "X" if x_inputs else "0"
    await Timer(1, "ps")
    dut.rst_n.value = 1
    dut.q.value = LogicArray(unknown * 16 + ("X" if x_inputs else "1") * 16)
    dut.q_ref.value = LogicArray("X" if x_inputs else "1")
    for name, width in (("cmp", 1), ("dcc_cmp", 1), ("reg_addr", 4), ("reg_wdata", 8), ("reg_we", 1)):
        getattr(dut, name).value = LogicArray(unknown * width)

    # Three cycles with no reset, then reset with clocks running, then the closed loop from its release.
    clocks = cocotb.start_soon(own_clocks(dut, 12))
    await Timer(3 * 8000 + 500, "ps")
    dut.rst_n.value = 0
    watch = UnknownWatch(dut, case)
    await Timer(1, "ps")
    await ReadOnly()
    watch.sample()
    await clocks

    die, tdc, replica = plants.corner_plant("tt")
    loop = BenchLoop(dut, die, tdc, replica)
    await loop.launch()
    await loop.cycles(4)
    await Timer(3300, "ps")
    dut.rst_n.value = 1

    async def read_every_address():
        while True:
            for address in range(16):
                await loop.read(address)
    reader = cocotb.start_soon(read_every_address())
    locked = await loop.run_until(lambda: level(dut.lock) == 1, 30e-6)
    await loop.cycles(250)
    reader.cancel()
    watch.stop()
    loop.stop()
    results.check(case, "no output bit X or Z at any clock edge after reset acted", not watch.bits,
                  f"{len(watch.bits)} bits over {watch.samples} samples")
    results.check(case, "LOCK from reset", locked is not None)
    return len(watch.bits)


@timed
async def reset_unknown_outputs(dut):
    count = await reset_test(dut, x_inputs=False)
    count += await reset_test(dut, x_inputs=True)
    results.figures["reset_unknown_outputs"] = count


# COLD START AT EACH CORNER

async def corner(dut, name):
    case = f"corner {name}"
    die, tdc, replica = plants.corner_plant(name)
    temperature = plants.CORNERS[name]["temperature"]
    loop = await lock_from_reset(dut, die, tdc, replica, temperature=temperature)
    await check_lock(case, loop, dut, temperature)
    results.check(case, "no LOL in the 2 us after LOCK", max(loop.records["lol"]) == 0)
    loop.stop()


@timed
async def corner_tt(dut):
    await corner(dut, "tt")


@timed
async def corner_ss(dut):
    await corner(dut, "ss")


@timed
async def corner_ff(dut):
    await corner(dut, "ff")


# RELEASE WHILE THE LINE CLEARS

@timed
async def release_while_clearing(dut):
    # The extracted core at tt and 125 C clears tap k 1.009 + 0.0564 k ns after REF falls, within
    # 12 ps, and its REF sampler turns to 1 40 ps after REF rises and to 0 27 ps after it falls
    # (model bench at tt). DIV 1.9 ns after the fall finds 16 ones, which QREF must cancel.
    case = "release 1.9 ns after REF falls, 125 C"
    die, tdc, replica = plants.corner_plant("tt")
    clears = 1.009e-9 + 0.0564e-9 * np.arange(32)
    line = Tdc(263e-12 + 8.35e-12 * np.arange(32), clears, (40e-12, 27e-12))
    loop = BenchLoop(dut, die, line, replica, temperature=125.0, release=(1.9e-9, 4e-4))
    await loop.launch()
    await loop.reset()
    locked = await loop.run_until(lambda: level(dut.lock) == 1, LOCK_LIMIT)
    loop.lock_time = None if locked is None else locked - loop.reset_release
    results.check(case, "release placed in REF's low half with 16 taps still high",
                  loop.released_at is not None and line.ones(loop.released_at - loop.ref_start) == 0
                  and bin(line.word(loop.released_at - loop.ref_start)).count("1") == 16)
    results.check(case, f"lock within {LOCK_LIMIT * 1e6:.0f} us", locked is not None, lock_time_text(loop))
    loop.stop()


# RESISTOR OUTSIDE THE TUNING RANGE

@timed
async def calibration_fail(dut):
    case = "resistor 20 % low"
    die, tdc, _ = plants.corner_plant("tt")
    replica = Replica.from_law(spread=-0.20)
    loop = BenchLoop(dut, die, tdc, replica)
    await loop.launch()
    await loop.reset()
    await loop.wait_state(BAND_SEARCH, 3e-6)
    status = await loop.read(STATUS)
    raised = level(dut.cal_fail) == 1
    results.check(case, "CAL_FAIL raised when the search ends", raised and status & 0x4,
                  f"CAL_FAIL {level(dut.cal_fail)}, STATUS 0x{status:02x}")
    results.check(case, "RAT and REPLICA railed at 1111", level(dut.rat) == 15 and level(dut.replica) == 15,
                  f"RAT {level(dut.rat)}, REPLICA {level(dut.replica)}")
    locked = await loop.run_until(lambda: level(dut.lock) == 1, 30e-6)
    results.note(case, "LOCK " + ("rose" if locked else "did not rise") + " with the railed code")
    results.check(case, "CAL_FAIL still high after the sequence", level(dut.cal_fail) == 1)
    results.figures["calfail_raised"] = int(raised and level(dut.cal_fail) == 1)
    loop.stop()

    # Both ends of the tuning range pass, and a resistor 25 % high fails at 0000.
    for spread, fails in ((-0.13, False), (0.17, False), (0.25, True)):
        case = f"resistor {spread:+.0%}"
        replica = Replica.from_law(spread=spread)
        loop = BenchLoop(dut, die, tdc, replica)
        await loop.launch()
        await loop.reset()
        await loop.wait_state(BAND_SEARCH, 3e-6)
        code = level(dut.rat)
        if fails:
            results.check(case, "CAL_FAIL raised, code 0000", level(dut.cal_fail) == 1 and code == 0, f"RAT {code}")
        else:
            results.check(case, "no CAL_FAIL, kept code is the replica's",
                          level(dut.cal_fail) == 0 and code == replica.kept_code() == level(dut.replica),
                          f"RAT {code}, replica keeps {replica.kept_code()}")
        loop.stop()


# DIES ACROSS THE RANGE

async def die_case(dut, case, dco, temperature=27.0, tdc=None, div_phase=0.3):
    die = plants.Die(dco)
    tdc = tdc or Tdc.uniform(plants.CORNERS["tt"]["tdc_step"], plants.CORNERS["tt"]["lock_delay"])
    replica = Replica.from_law()
    loop = await lock_from_reset(dut, die, tdc, replica, temperature=temperature, div_phase=div_phase, hold=1e-6)

    # Any band with 4.000 GHz within one count of a 250-cycle window may be kept or dropped, so
    # the search keeps a band below 4.016 GHz at FINE 208 whose next band is above 4.000 GHz.
    release = loop.entered(RELEASE)
    searched = release is not None and loop.entered(BAND_SEARCH) is not None
    found = level(dut.u_band_ctrl.search_band)
    edge = 4.0e9 * (1 + 1.0 / SEARCH_WINDOW)
    allowed = [band for band in range(64) if dco.frequency(band, 208, temperature) < edge
               and (band == 63 or dco.frequency(band + 1, 208, temperature) > 4.0e9)]
    cycles = (release - loop.entered(BAND_SEARCH)) / T_REF if searched else -1
    results.check(case, "band search ends within one count of 4.000 GHz", searched and found in allowed,
                  f"BAND {found}, allowed {allowed}, {cycles:.0f} cycles")
    acquired = loop.records["fine"][loop.edge_index(loop.entered(MEASURE) or now()) - 1]
    results.check(case, "acquisition ends inside FINE's range", 0 < acquired < 511, f"FINE {acquired}")
    await check_lock(case, loop, dut, temperature)
    loop.stop()
    return loop


@timed
async def band_search_dies(dut):
    # BAND 32 at FINE 256 sits at 3.96 and 4.05 GHz (design review R1).
    for frequency in (3.96e9, 4.05e9):
        dco = plants.make_die(14.8e6, 112.9e3, (32, 256, frequency))
        await die_case(dut, f"die BAND 32 at {frequency / 1e9:.2f} GHz", dco)


@timed
async def die_sweep(dut):
    # BAND 32 from 3.60 to 4.40 GHz with the band and fine steps of each corner in turn.
    for k in range(17):
        frequency = 3.60e9 + 0.05e9 * k
        name = ("tt", "ss", "ff")[k % 3]
        figures = plants.CORNERS[name]
        dco = plants.make_die(figures["band_hz"], figures["fine_hz"], (32, 256, frequency))
        tdc = Tdc.uniform(figures["tdc_step"], figures["lock_delay"])
        await die_case(dut, f"sweep {frequency / 1e9:.2f} GHz {name} steps", dco, tdc=tdc, div_phase=0.1 + 0.05 * k)


# LEARNING NEAR EITHER END OF FINE

async def learning_case(dut, case, dco, temperature=27.0):
    loop = BenchLoop(dut, plants.Die(dco), Tdc.uniform(6.72e-12, 332e-12), Replica.from_law(),
                     temperature=temperature)
    await loop.launch()
    await loop.reset()
    away = await loop.wait_state(LEARN_AWAY, 30e-6)
    acquired = level(dut.u_pi_filter.integ_code)
    band = level(dut.band)
    track = await loop.wait_state(TRACK, 5e-6)
    first = loop.edge_index(away or now())
    fines = loop.records["fine"][first:]
    bands = loop.records["band"][first:]
    results.check(case, "learning ran", away is not None and track is not None)
    near = acquired < 256
    results.note(case, f"acquired code {acquired} in BAND {band}")
    moved = [b for b in bands if b != band]
    results.check(case, "learning hop goes away from the nearer end of FINE",
                  bool(moved) and (moved[0] == band - 1 if near else moved[0] == band + 1),
                  f"from BAND {band} to {moved[0] if moved else band}")
    results.check(case, "FINE never at 0 or 511 while learning", 0 < min(fines) and max(fines) < 511,
                  f"FINE {min(fines)} to {max(fines)}")
    locked = await loop.run_until(lambda: level(dut.lock) == 1, 10e-6)
    loop.lock_time = None if locked is None else locked - loop.reset_release
    await loop.run_until(lambda: False, 1e-6)
    await check_lock(case, loop, dut, temperature)
    loop.stop()
    return acquired


@timed
async def learning_ends(dut):
    # Low side: BAND 40 sits 8 to 14 MHz above 4.000 GHz at FINE 208, within one count of a
    # 250-cycle window, so the search may keep it and acquisition ends below 131 (one band).
    codes = []
    for k, offset in enumerate((8e6, 10e6, 12e6, 14e6)):
        dco = plants.make_die(14.8e6, 112.9e3, (40, 208, 4.0e9 + offset))
        codes.append(await learning_case(dut, f"learning low {offset / 1e6:.0f} MHz", dco))
    results.check("learning low", "one die acquired within a band of FINE 0", min(codes) < 131, f"codes {codes}")

    # High side: bands of 170 codes, a third of FINE's range, with BAND 41 6 to 10 MHz above
    # 4.000 GHz at FINE 208. Where the search drops BAND 41, acquisition ends near the highest
    # code that a search can leave, SEARCH_FINE plus one band less the window's resolution.
    codes = []
    for offset in (6e6, 8e6, 10e6):
        dco = plants.make_die(17.0e6, 100.0e3, (41, 208, 4.0e9 + offset))
        codes.append(await learning_case(dut, f"learning high {offset / 1e6:.0f} MHz", dco))
    results.check("learning high", "one die acquired above FINE 256", max(codes) > 256, f"codes {codes}")


# TEMPERATURE RAMP AND TUNING RERUN IN LOCK

FAST_RATE = 1.0e6     # kelvin a second, to bring FINE near a threshold
SLOW_RATE = 0.1e6     # kelvin a second through each hop, 20 times the specification's ramp
HOP_WINDOW = (16, 512)


async def ramp_to_hop(loop, ramp, direction, case):
    """Fast ramp until the integrator is 8 codes from the threshold, then slow until a hop and 600 cycles."""
    dut = loop.raw
    code = dut.u_pi_filter.integ_code
    near = (lambda: level(code) >= HOP_HIGH - 8) if direction > 0 else (lambda: level(code) <= HOP_LOW + 8)
    ramp.set_rate(now(), FAST_RATE * direction)
    reached = await loop.run_until(near, 150e-6)
    ramp.set_rate(now(), SLOW_RATE * direction)
    band = level(dut.band)
    hopped = await loop.run_until(lambda: level(dut.band) != band, 60e-6)
    ramp.set_rate(now(), 0.0)
    await loop.cycles(600)
    results.check(case, "integrator reached the threshold's neighbourhood", reached is not None,
                  f"{ramp(now()):.1f} C")
    return hopped


@timed
async def ramp_and_rerun(dut):
    case = "ramp"
    die, tdc, replica = plants.corner_plant("tt")
    ramp = plants.Ramp(27.0)
    loop = await lock_from_reset(dut, die, tdc, replica, temperature=ramp, hold=1e-6)
    results.check(case, "LOCK from reset", loop.lock_time is not None, lock_time_text(loop))
    tracking = loop.entered(TRACK)
    start = len(loop.records["time"])
    steps = {+1: await loop.read(STEP_UP), -1: await loop.read(STEP_DOWN)}

    # Heating lowers the DCO, so FINE climbs and the band hops up. Cooling hops it down.
    up = await ramp_to_hop(loop, ramp, +1, "ramp up")
    down = await ramp_to_hop(loop, ramp, -1, "ramp down")
    records = loop.records
    bands = records["band"]
    hops = [k for k in range(max(start, 1), len(bands)) if bands[k] != bands[k - 1]]
    directions = [bands[k] - bands[k - 1] for k in hops]
    results.check(case, "a hop up and a hop down", up is not None and down is not None and 1 in directions
                  and -1 in directions, f"hops {directions}")
    for k, direction in zip(hops, directions):
        name = f"ramp hop {'up' if direction > 0 else 'down'} to BAND {bands[k]}"
        # BAND reaches the bank on edge k, and the pre-corrected FINE is the one driven after it.
        jump = records["fine"][k] - records["fine"][k - 1]
        results.check(name, "FINE moves against the hop by the learnt step",
                      abs(jump + direction * steps[direction]) <= 12, f"{jump:+d} with step {steps[direction]}")
        errors = loop.phase_errors(k - HOP_WINDOW[0], k + HOP_WINDOW[1])
        peak = max(abs(error) for error in errors) * 1e12
        results.check(name, "peak phase error across the hop below 25 ps", peak < 25.0, f"{peak:.1f} ps")
    results.check(case, "LOCK held and no LOL through the ramp",
                  min(records["lock"][start:]) == 1 and max(records["lol"][start:]) == 0)

    # The rerun comes 2^17 REF cycles after the entry into tracking. A new resistor spread moves
    # the code, which must change once, at the end.
    case = "rerun in lock"
    loop.replica.spread = -0.06
    expected = loop.replica.kept_code()
    codes = []

    async def watch_code():
        while True:
            await dut.rat.value_change
            codes.append(level(dut.rat))

    watcher = cocotb.start_soon(watch_code())
    before = level(dut.rat)
    mark, mark_time = len(records["time"]), now()
    began = await loop.wait_edge(dut.cmp_en, (RERUN_CYCLES + 4000) * T_REF - (now() - tracking))
    results.check(case, "rerun starts 2^17 REF cycles after tracking began",
                  began is not None and abs((began - tracking) / T_REF - RERUN_CYCLES) <= 8,
                  "none" if began is None else f"{(began - tracking) / T_REF:.0f} cycles")
    walked = []
    while began is not None and level(dut.cmp_en) == 1 and now() - began < 2e-6:
        await loop.cycles(1)
        walked.append(level(dut.replica))
    await loop.cycles(64)
    watcher.cancel()
    results.check(case, "interpolator code changes once, to the new code",
                  codes == [expected] and level(dut.replica) == expected,
                  f"from {before}, changes {codes}, replica keeps {expected}")
    results.check(case, "replica code walks during the search", len(set(walked)) > 1, f"{sorted(set(walked))}")
    results.check(case, "LOCK held, no LOL, no CAL_FAIL, state stays LOCKED",
                  min(records["lock"][mark:]) == 1 and max(records["lol"][mark:]) == 0
                  and level(dut.cal_fail) == 0 and level(dut.u_sequencer.state) == LOCKED
                  and not loop.visited(mark_time),
                  f"states entered {[STATE_NAMES[s] for s in loop.visited(mark_time)]}")
    loop.stop()


# DCO WITHOUT DIVIDER EDGES

@timed
async def no_divider(dut):
    case = "divider stops in lock"
    die, tdc, replica = plants.corner_plant("tt")
    loop = await lock_from_reset(dut, die, tdc, replica, hold=1e-6)
    results.check(case, "LOCK from reset", loop.lock_time is not None, lock_time_text(loop))
    loop.divider_running = False
    stopped = now()
    halted = await loop.wait_state(HALT, 2e-6)
    status = await loop.read(STATUS)
    results.check(case, "HALT within 24 REF cycles", halted is not None and (halted - stopped) / T_REF <= 24,
                  "never" if halted is None else f"{(halted - stopped) / T_REF:.0f} cycles")
    results.check(case, "STATUS shows NO_DIV and HALT, LOCK low, CMPEN low",
                  status == (HALT << 4 | 0x8) and level(dut.lock) == 0 and level(dut.cmp_en) == 0,
                  f"0x{status:02x}")
    await restart(loop, case)
    loop.stop()

    case = "divider dead from reset"
    loop = BenchLoop(dut, die, tdc, replica)
    loop.divider_running = False
    await loop.launch()
    await loop.reset()
    halted = await loop.wait_state(HALT, 5e-6)
    status = await loop.read(STATUS)
    path = [STATE_NAMES[s] for s in loop.visited(loop.reset_release)]
    results.check(case, "sequence halts from the band search", halted is not None and path == [
        "BIAS", "RAT", "BAND", "HALT"], " > ".join(path))
    results.check(case, "STATUS shows NO_DIV and HALT, LOCK low, CMPEN low",
                  status == (HALT << 4 | 0x8) and level(dut.lock) == 0 and level(dut.cmp_en) == 0,
                  f"0x{status:02x}")
    await loop.cycles(200)
    results.check(case, "sequence stays halted", level(dut.u_sequencer.state) == HALT)
    await restart(loop, case)
    loop.stop()


async def restart(loop, case):
    """Divider back, RUN written low and high: the sequence must lock again and clear NO_DIV."""
    dut = loop.raw
    loop.divider_running = True
    await loop.write(CONTROL, 0x18)
    await loop.write(CONTROL, 0x19)
    start = now()
    locked = await loop.run_until(lambda: level(dut.lock) == 1, 30e-6)
    status = await loop.read(STATUS)
    results.check(case, "a restart locks again within 20 us and clears NO_DIV",
                  locked is not None and locked - start < LOCK_LIMIT and status == (LOCKED << 4 | 0x1),
                  "no lock" if locked is None else f"{(locked - start) * 1e6:.2f} us, STATUS 0x{status:02x}")


# RESET IN EVERY PHASE

# REF cycles spent in each state before the reset, about half of its length
DEPTH = {BIAS: 60, RAT_SEARCH: 8, BAND_SEARCH: 500, RELEASE: 1, ACQUIRE: 180, MEASURE: 30, LEARN_AWAY: 90,
         LEARN_BACK: 90, LEARN_END: 2, TRACK: 20, LOCKED: 100, LOAD: 1, HALT: 30}
RESET_LEVELS = {"band": 32, "fine": 256, "ft": (1 << 16) - 1, "fb": 0, "rat": 8, "replica": 8, "search": 0,
                "cmp_en": 0, "lock": 0, "lol": 0, "cal_fail": 0, "dcc": 16, "dcc_cmp_en": 0, "running": 0,
                "reg_rdata": 0x19}


async def reset_now(loop, case):
    """Asserts RSTN between clock edges, checks every output at its reset level, and releases it."""
    dut = loop.raw
    await Timer(3300, "ps")
    dut.reg_addr.value = CONTROL
    dut.rst_n.value = 0
    await Timer(1, "ns")
    await ReadOnly()
    wrong = {name: level(getattr(dut, name)) for name, value in RESET_LEVELS.items()
             if level(getattr(dut, name)) != value}
    results.check(case, "every output at its reset level", not wrong, f"{wrong}" if wrong else "")
    await loop.cycles(4)
    await Timer(3300, "ps")
    dut.rst_n.value = 1
    loop.reset_release = now()
    started = await loop.wait_state(BIAS, 6 * T_REF)
    results.check(case, "sequence starts again after the release", started is not None)


@timed
async def reset_in_every_phase(dut):
    die, tdc, replica = plants.corner_plant("tt")
    loop = BenchLoop(dut, die, tdc, replica)
    await loop.launch()
    await loop.reset()
    state = dut.u_sequencer.state
    for target in (BIAS, RAT_SEARCH, BAND_SEARCH, RELEASE, ACQUIRE, MEASURE, LEARN_AWAY, LEARN_BACK, LEARN_END,
                   TRACK, LOCKED, LOAD, HALT):
        case = f"reset in {STATE_NAMES[target]}"
        if target == LOAD:
            await loop.write(CONTROL, 0x05)
        if target == HALT:
            loop.divider_running = False
        reached = await loop.wait_state(target, 30e-6)
        if target not in (LOAD, RELEASE, LEARN_END):
            await loop.cycles(DEPTH[target])
        results.check(case, "state reached and still held at the reset", reached is not None and level(state) == target,
                      f"state {STATE_NAMES[level(state)] if level(state) >= 0 else 'unknown'}")
        loop.divider_running = True
        await reset_now(loop, case)

    case = "lock after the resets"
    start = loop.reset_release
    locked = await loop.run_until(lambda: level(dut.lock) == 1, 30e-6)
    loop.lock_time = None if locked is None else locked - start
    await loop.cycles(100)
    await check_lock(case, loop, dut, 27.0)
    loop.stop()


# REGISTER BUS, FORCED BRING-UP AND LOSS OF LOCK

REGISTER_RESET = {CONTROL: 0x19, GAIN: 64, BAND: 32, FINE_LOW: 0, FINE_HIGH: 1, RAT: 0x88, STEP_UP: 96,
                  STEP_DOWN: 96, BAND_LIVE: 32, DCC: 0x10, **{address: 0 for address in range(0xB, 0x10)}}
# address: (written, read back)
WRITES = [(GAIN, 0xA5, 0xA5), (GAIN, 0x5A, 0x5A), (BAND, 0xEA, 0x2A), (BAND, 0x15, 0x15), (FINE_LOW, 0xC3, 0xC3),
          (FINE_LOW, 0x3C, 0x3C), (FINE_HIGH, 0xFE, 0x00), (FINE_HIGH, 0x01, 0x01), (STEP_UP, 0x69, 0x69),
          (STEP_DOWN, 0x96, 0x96), (RAT, 0xF3, 0x33), (RAT, 0x0C, 0xCC), (BAND_LIVE, 0x3F, 0x15),
          (DCC, 0x2B, 0x0B), (0xB, 0xFF, 0x00), (0xF, 0x5A, 0x00), (CONTROL, 0x0A, 0x0A), (STATUS, 0xFD, 0x00)]


@timed
async def register_bus(dut):
    case = "registers"
    die, tdc, replica = plants.corner_plant("tt")
    loop = BenchLoop(dut, die, tdc, replica)
    await loop.launch()
    await loop.reset()
    values = await read_registers(loop, sorted(REGISTER_RESET))
    wrong = {f"0x{a:x}": f"0x{v:02x}" for a, v in values.items() if v != REGISTER_RESET[a]}
    results.check(case, "reset values of every address but STATUS", not wrong, f"{wrong}" if wrong else "")

    # RUN low parks the sequence in IDLE, so no result of the sequence overwrites a field.
    await loop.write(CONTROL, 0x18)
    status = await loop.read(STATUS)
    results.check(case, "RUN low holds the sequence in IDLE", status == 0x00, f"STATUS 0x{status:02x}")
    for address, written, expected in WRITES:
        await loop.write(address, written)
        value = await loop.read(address)
        results.check(case, f"0x{address:x} written 0x{written:02x} reads 0x{expected:02x}", value == expected,
                      f"0x{value:02x}")
    results.check(case, "a RAT write sets both codes with no search running",
                  level(dut.rat) == 0xC and level(dut.replica) == 0xC)
    results.check(case, "the held datapath drives the written BAND and FINE",
                  level(dut.band) == 0x15 and level(dut.fine) == 0x13C,
                  f"BAND {level(dut.band)}, FINE {level(dut.fine)}")

    # FORCED BRING-UP
    # The codes of the die's lock point, its gain word and steps, then RUN, FORCE and HOP. The
    # loop starts at tracking gains, so DIV is placed 20 ps late at the release.
    case = "forced bring-up"
    dco = die.dco
    band, fine = 40, 161
    gain = runs.gain_word(dco, tdc, band, fine, 27.0)
    up, down = (round(step) for step in plants.band_steps(dco, band, fine, 27.0))
    for address, value in ((BAND, band), (FINE_LOW, fine & 0xFF), (FINE_HIGH, fine >> 8), (GAIN, gain),
                           (RAT, 0x06), (STEP_UP, up), (STEP_DOWN, down)):
        await loop.write(address, value)
    mark = now()
    write = cocotb.start_soon(loop.write(CONTROL, 0x15))
    released = await loop.wait_edge(dut.running, 2e-6)
    await ReadOnly()
    results.check(case, "datapath released with the written BAND and FINE",
                  released is not None and level(dut.band) == band and level(dut.fine) == fine,
                  f"BAND {level(dut.band)}, FINE {level(dut.fine)}")
    await write
    await loop.place_div(tdc.thresholds[LOCK_TAP] + 20e-12)
    locked = await loop.run_until(lambda: level(dut.lock) == 1, 10e-6)
    results.check(case, "LOCK within 5 us of the release", locked is not None and locked - released < 5e-6,
                  "no lock" if locked is None else f"{(locked - released) * 1e6:.2f} us")
    values = await read_registers(loop, [GAIN, RAT, STATUS])
    path = [STATE_NAMES[s] for s in loop.visited(mark)]
    results.check(case, "LOAD, TRACK, LOCKED without tuning, search, acquisition, measurement or learning",
                  path == ["LOAD", "TRACK", "LOCKED"], " > ".join(path))
    results.check(case, "written gain word and codes kept, no search",
                  values[GAIN] == gain and values[RAT] == 0x66 and level(dut.cmp_en) == 0,
                  f"GAIN {values[GAIN]}, RAT 0x{values[RAT]:02x}")
    await loop.write(BAND, band + 1)
    await loop.cycles(20)
    results.check(case, "a BAND write in lock waits for a restart", level(dut.band) == band and level(dut.lock) == 1,
                  f"BAND {level(dut.band)}")

    # The register test wrote code 11, which the first lock keeps. The plant's duty crosses 50 %
    # between DCC codes 19 and 20.
    await loop.cycles(120)
    held = await loop.read(DCC)
    results.check(case, "a written duty code is kept through the first lock", held == 0x0B,
                  f"DCC 0x{held:02x}")
    await loop.write(DCC, 0x80)
    await loop.cycles(120)
    trim = await loop.read(DCC)
    results.check(case, "the trim command ends tracking on code 19 or 20",
                  trim in (0x40 | 19, 0x40 | 20), f"DCC 0x{trim:02x}")

    # LOSS OF LOCK
    # A 2 ns step holds the TDC at its end for far longer than 16 cycles.
    case = "phase step in lock"
    await loop.cycles(200)
    band = level(dut.band)
    mark = len(loop.records["time"])
    loop.dco.kick(2e-9)
    lost = await loop.run_until(lambda: level(dut.lol) == 1, 2e-6)
    results.check(case, "LOL set and LOCK low", lost is not None and level(dut.lock) == 0)
    relocked = await loop.run_until(lambda: level(dut.lock) == 1, 20e-6)
    await loop.cycles(100)
    status = await loop.read(STATUS)
    results.check(case, "LOCK again with LOL still set", relocked is not None and status & 0x3 == 0x3,
                  f"STATUS 0x{status:02x}")
    results.check(case, "no band hop on the phase transient", set(loop.records["band"][mark:]) == {band},
                  f"bands {sorted(set(loop.records['band'][mark:]))}")
    await loop.write(STATUS, 0x02)
    await loop.cycles(8)
    status = await loop.read(STATUS)
    results.check(case, "writing 1 to LOL clears it", status & 0x3 == 0x1 and level(dut.lol) == 0,
                  f"STATUS 0x{status:02x}")
    loop.stop()


# GAIN MEASUREMENT ON MISMATCH CURVES

async def gain_from_reset(dut, die, tdc):
    loop = BenchLoop(dut, die, tdc, Replica.from_law())
    await loop.launch()
    await loop.reset()
    learning = await loop.wait_state(LEARN_AWAY, 25e-6)
    gain = await loop.read(GAIN)
    loop.stop()
    return gain if learning is not None else None


@timed
async def gain_on_mismatch_curves(dut):
    # The tdc bench's eight mismatch samples at tt against a uniform TDC of the same mean step
    # and lock delay (design review, finding 14).
    case = "gain on mismatch curves"
    results.check(case, "eight transfer curves in tests/cases", len(CURVES) == 8, f"{len(CURVES)} found")
    die = plants.corner_die("tt")
    for path in CURVES:
        name = f"gain {path.stem}"
        try:
            tdc = plants.read_thresholds(path)
        except (OSError, ModelError) as error:
            results.check(name, "curve read", False, str(error))
            continue
        uniform = plants.uniform_twin(tdc)
        measured = await gain_from_reset(dut, plants.Die(die), tdc)
        reference = await gain_from_reset(dut, plants.Die(die), uniform)
        expected = runs.gain_word(die, uniform, 40, 161, 27.0)
        passed = measured is not None and reference is not None and abs(measured - reference) <= 0.1 * reference
        results.check(name, "gain word within 10 % of a uniform TDC's", passed,
                      f"{measured} against {reference}, mean step {tdc.step * 1e12:.2f} ps, "
                      f"plant's {expected}")
