# -----------------------------------------------------------------------------
# driver.py    khoris_ctrl pins closed around the plant
# -----------------------------------------------------------------------------

import dataclasses

import numpy as np

from cocotb.triggers import ValueChange

from khoris.model.plant import Codes

# ---- Timing ------------------------------------------------------------------

# The detector's clock is the reference where it reaches the detector, this
# long after the logic's rising edge, and its output settles bbpd_delay_s of
# the plant later. The window latches set a fixed time after the reference.
INSERTION_S  = 0.5e-9
LATCH_S      = 0.3e-9
DIVIDER_HIGH = 1.0e-9

# ---- Packed outputs of the harness -------------------------------------------

FIELDS = [
    ("fine", 16), ("band", 4), ("coarse", 4), ("dtc_b", 3), ("dtc_u", 7), ("inj_en", 1),
    ("hold", 1), ("div_rst", 1), ("fast_settle", 1), ("ratio", 6), ("state", 4), ("locked", 1),
    ("loss_of_lock", 1), ("cal_fail", 1), ("rdata", 16),
]

# Trace columns: the codes in force over a cycle, then what the plant's
# reference edge closing that cycle showed.
COLUMNS = [name for name, _ in FIELDS if name not in ("dtc_b", "dtc_u", "rdata")] + [
    "trim", "m", "q", "early_miss", "late_miss", "e_s", "injected", "edges", "tau_s", "delta_s"]


def unpack(word):
    values = {}
    for name, width in FIELDS:
        values[name] = word & ((1 << width) - 1)
        word >>= width
    return values


def thermometer_code(dtc_u, dtc_b):
    """Trim fine code from the dtc's thermometer units of 8 and binary LSBs."""
    units = bin(dtc_u).count("1")
    if dtc_u != (1 << units) - 1:
        raise ValueError(f"dtc_u {dtc_u:07b} is not a thermometer code")
    return 8 * units + dtc_b


class Trace:
    """One row a reference cycle, as columns on demand."""

    def __init__(self):
        self.rows = []

    def __len__(self):
        return len(self.rows)

    def save(self, path):
        """Every column, one row a cycle, as text."""
        with open(path, "w") as stream:
            stream.write(" ".join(COLUMNS) + "\n")
            for row in self.rows:
                stream.write(" ".join(f"{value:.4g}" if isinstance(value, float) else str(value) for value in row) + "\n")

    def column(self, name, start=0, stop=None):
        index = COLUMNS.index(name)
        return np.array([row[index] for row in self.rows[start:stop]])


@dataclasses.dataclass
class Timing:
    insertion_s: float = INSERTION_S
    latch_s: float = LATCH_S


# ---- Loop --------------------------------------------------------------------

class Loop:
    """khoris_ctrl in its harness, closed around a Plant.

    Every step is one reference cycle. At the tick after the falling edge
    the codes of both edges are in force for the reference edge that closes
    the cycle, so the plant is stepped there and its detector and latch bits
    are driven after the next rising edge. The plant gives the divider edges
    of the cycle only once the cycle is stepped, so they reach div one
    reference period late. That is a fixed latency of the divider path,
    which the RTL meets as a divider delay and which no count over a window
    depends on."""

    def __init__(self, dut, plant, timing=None):
        self.dut = dut
        self.plant = plant
        self.timing = timing or Timing()
        self.trace = Trace()
        self.now = {}
        self.watchers = []
        self.half_period_s = plant.params.ref_period_s / 2
        self.tick = dut.tick
        self.codes = dut.codes
        self.drive = dut.drive
        dut.latch_ps.value = round((self.timing.insertion_s + self.timing.latch_s) * 1e12)
        dut.high_ps.value = round(DIVIDER_HIGH * 1e12)

    # ---- One reference cycle -------------------------------------------------

    async def step(self):
        await ValueChange(self.tick)
        now = unpack(int(self.codes.value))
        now["trim"] = thermometer_code(now["dtc_u"], now["dtc_b"])
        self.now = now

        codes = Codes(band=now["band"], fine=now["fine"], coarse=now["coarse"], trim_fine=now["trim"],
                      inj_en=bool(now["inj_en"]), fast_settle=bool(now["fast_settle"]), hold=bool(now["hold"]))
        sample = self.plant.cycle(codes)

        delay = self.timing.insertion_s + sample.bbpd_delay_s
        if delay >= self.half_period_s:
            raise ValueError(f"detector output {delay * 1e9:.2f} ns after the rising edge misses the falling-edge capture")
        times = sample.edge_times_s
        if len(times) > 3:
            raise ValueError(f"{len(times)} divider edges in one reference period")
        word = sample.bbpd_q | sample.early << 1 | sample.late << 2 | round(delay * 1e12) << 3
        for slot, time in enumerate(times):
            word |= (round(time * 1e12) | 1 << 15) << (16 * slot + 16)
        self.drive.value = word

        self.trace.rows.append((
            now["fine"], now["band"], now["coarse"], now["inj_en"], now["hold"], now["div_rst"],
            now["fast_settle"], now["ratio"], now["state"], now["locked"], now["loss_of_lock"],
            now["cal_fail"], now["trim"], sample.m, sample.bbpd_q, sample.early, sample.late,
            sample.e_s, sample.injected, sample.divider_edges, sample.tau_s, sample.delta_s))
        for watch in self.watchers:
            watch(self)
        return now

    async def run(self, cycles, until=None):
        """Step up to cycles reference cycles, or until until(self) holds.
        Returns the cycles stepped."""
        for count in range(1, cycles + 1):
            await self.step()
            if until is not None and until(self):
                return count
        return cycles

    # ---- Reset and register port ---------------------------------------------

    async def reset(self, cycles=4):
        """Reset, then wait out the RTL's two-stage reset synchroniser."""
        self.dut.reset_n.value = 0
        self.dut.we.value = 0
        await self.run(cycles)
        self.dut.reset_n.value = 1
        await self.run(cycles)

    async def write(self, address, value):
        dut = self.dut
        dut.addr.value = address
        dut.wdata.value = value & 0xFFFF
        dut.we.value = 1
        await self.step()
        dut.we.value = 0

    async def read(self, address):
        self.dut.addr.value = address
        await self.step()
        await self.step()
        return self.now["rdata"]
