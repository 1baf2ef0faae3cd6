import math

import cocotb
from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

from .constants import F_TARGET, RATIO, SEARCH_FINE, T_REF

FEMTO = 1e-15


def _femtoseconds(seconds):
    return int(round(seconds / FEMTO))


def _value(signal):
    return int(signal.value)


class ClosedLoop:
    """pufloc_logic closed around the DCO, TDC and RAT replica plants.

    REF rises at ref_start + k*T_REF. Each DIV edge comes RATIO DCO periods after the one before,
    at the frequency of the band held by the retiming flops and the FINE that the logic drives just
    after that edge. The samplers' word reaches q clock_to_q after the DIV edge, and the comparator
    decides at each falling REF edge while cmp_en is high.

    release, when given as (delay, share), moves the first DIV edge after the datapath's release
    to delay after a falling REF edge and makes the DCO that share fast at the band it then holds
    and FINE 208, the code of the band search.
    """

    def __init__(self, dut, dco, tdc, replica, temperature=27.0, ref_start=2e-9, div_start=None,
                 clock_to_q=150e-12, band_at_start=None, release=None):
        self.dut = dut
        self.dco = dco
        self.tdc = tdc
        self.replica = replica
        self.temperature = temperature if callable(temperature) else (lambda t, value=temperature: value)
        self.ref_start = float(ref_start)
        self.div_start = self.ref_start + 0.5 * T_REF if div_start is None else float(div_start)
        self.clock_to_q = float(clock_to_q)
        self.bank_band = band_at_start
        self.divider_running = True
        self.release = release
        self.frequency_scale = 1.0
        self.released_at = None
        self.ref_pin = self._pin("q_ref")
        if tdc.ref_window is not None and self.ref_pin is None:
            raise ValueError("the TDC has a REF sampler but the logic has no q_ref input")
        self.records = {"time": [], "ones": [], "band": [], "fine": [], "lock": [], "lol": []}
        self.ref_edges = 0
        self.reset_release = None
        self._tasks = []

    def _pin(self, name):
        try:
            return getattr(self.dut, name)
        except AttributeError:
            return None

    # TIME

    def now(self):
        return get_sim_time("fs") * FEMTO

    async def wait_until(self, seconds):
        delay = _femtoseconds(seconds) - get_sim_time("fs")
        if delay > 0:
            await Timer(delay, "fs")

    def last_ref_edge(self, seconds):
        k = math.floor((seconds - self.ref_start) / T_REF)
        return self.ref_start + k * T_REF

    # PLANT PROCESSES

    def start(self):
        dut = self.dut
        dut.ref_clk.value = 0
        dut.div_clk.value = 0
        dut.cmp.value = 0
        dut.dcc_cmp.value = 0
        dut.q.value = 0
        if self.ref_pin is not None:
            self.ref_pin.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_we.value = 0
        self._tasks = [cocotb.start_soon(self._reference()), cocotb.start_soon(self._divider())]

    def stop(self):
        for task in self._tasks:
            task.cancel()
        self._tasks = []

    async def _reference(self):
        dut = self.dut
        k = 0
        while True:
            rise = self.ref_start + k * T_REF
            await self.wait_until(rise)
            dut.ref_clk.value = 1
            self.ref_edges += 1
            await self.wait_until(rise + 0.5 * T_REF)
            dut.ref_clk.value = 0

            # The comparator is clocked by the inverted reference and holds while cmp_en is low.
            if _value(dut.cmp_en):
                dut.cmp.value = self.replica.compare(_value(dut.replica), _value(dut.search))

            # Output duty of 48.3 % at the mid code and 0.5 % a code, so the trim settles on 19 and 20.
            if _value(dut.dcc_cmp_en):
                dut.dcc_cmp.value = int(48.3 + 0.5 * (_value(dut.dcc) - 16) > 50.0)
            k += 1

    async def _divider(self):
        dut = self.dut
        edge = self.div_start
        while True:
            await self.wait_until(edge)
            if not self.divider_running:
                edge += T_REF
                continue

            # The retiming flops beside the bank take BAND as it was before this edge.
            logic_band = _value(dut.band)
            previous_band = logic_band if self.bank_band is None else self.bank_band
            self.bank_band = logic_band
            dut.div_clk.value = 1
            lateness = edge - self.last_ref_edge(edge)
            word = self.tdc.word(lateness)
            ref_high = self.tdc.ref_high(lateness)

            await self.wait_until(edge + self.clock_to_q)
            dut.q.value = word
            if self.ref_pin is not None:
                self.ref_pin.value = int(ref_high)
            await ReadOnly()
            fine = _value(dut.fine)
            self._record(edge, self.tdc.ones(lateness), fine)

            period = RATIO / (self.frequency_scale * self.dco.frequency(self.bank_band, fine, self.temperature(edge)))
            if self.release is not None and self.released_at is None and _value(dut.running):
                period = self._place_release(edge)
            jump = 0.0
            if self.bank_band - previous_band in (1, -1):
                jump = self.dco.hop_delay(self.bank_band - previous_band)
            await self.wait_until(edge + 0.5 * period)
            dut.div_clk.value = 0
            edge += period + jump

    def _place_release(self, edge):
        """Period that puts the next DIV edge at the release's delay after a falling REF edge."""
        delay, share = self.release
        temperature = self.temperature(edge)
        search_frequency = self.dco.frequency(self.bank_band, SEARCH_FINE, temperature)
        self.frequency_scale = (1.0 + share) * F_TARGET / search_frequency
        fall = self.last_ref_edge(edge) + 0.5 * T_REF
        while fall + delay <= edge + 0.5 * T_REF:
            fall += T_REF
        self.released_at = fall + delay
        return self.released_at - edge

    def _record(self, edge, ones, fine):
        dut = self.dut
        self.records["time"].append(edge)
        self.records["ones"].append(ones)
        self.records["band"].append(self.bank_band)
        self.records["fine"].append(fine)
        self.records["lock"].append(_value(dut.lock))
        self.records["lol"].append(_value(dut.lol))

    # CONTROL

    async def reset(self, cycles=4):
        self.dut.rst_n.value = 0
        await self.wait_until(self.now() + cycles * T_REF)
        self.dut.rst_n.value = 1
        self.reset_release = self.now()

    async def _ref_rise(self):
        k = math.floor((self.now() - self.ref_start) / T_REF + 1e-6) + 1
        await self.wait_until(self.ref_start + k * T_REF)

    async def write(self, address, data):
        """One write on the register bus, set up between REF edges and taken on a rising edge."""
        dut = self.dut
        await self._ref_rise()
        await self.wait_until(self.now() + 0.25 * T_REF)
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_we.value = 1
        await self._ref_rise()
        await self.wait_until(self.now() + 0.25 * T_REF)
        dut.reg_we.value = 0

    async def read(self, address):
        dut = self.dut
        await self._ref_rise()
        await self.wait_until(self.now() + 0.25 * T_REF)
        dut.reg_addr.value = address
        await self._ref_rise()
        await self.wait_until(self.now() + 0.25 * T_REF)
        return _value(dut.reg_rdata)

    async def run_until(self, condition, limit):
        """Waits REF cycle by cycle until condition() holds; returns the time, or None at limit."""
        stop = self.now() + limit
        while self.now() < stop:
            await self._ref_rise()
            await ReadOnly()
            if condition():
                return self.now()
        return None

    def lateness(self):
        """DIV-to-REF lateness of every recorded DIV edge."""
        return [t - self.last_ref_edge(t) for t in self.records["time"]]
