#!/usr/bin/env python3
# ==============================================================================
# sar_model.py -- self-checking SAR bench around the amplifier model
# ==============================================================================
"""Command bench of the row sar_bench, run by signoff at the typical corner:

    python3 design/sar_model.py

One transient takes the SAR of rtl/sar.sv, through d_cosim, the macro's own
comparator and the Verilog-A model through a sequence of cases. Each case is
judged against the code and flags that the SAR's algorithm gives for the
model's offset and trim step. Exit status 1 when a simulation fails or its
record is missing or garbled.
"""

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import model_params as mp  # noqa: E402

BENCH_INCLUDE = mp.ROOT / "bench" / "include" / "model_cal_bench.inc"
SAR_LIBRARY = mp.ROOT / "build" / "sar" / "sar_cosim.so"

# ------------------------------------------------------------------------------
# SAR and bench timing
# ------------------------------------------------------------------------------
BITS = 6
CODES = 1 << BITS
MID_SCALE = CODES // 2
TRIM_MID = 31.5
EDGES = 8                  # sar_clk edges from cal_en to cal_done

FIRST_EDGE = 1e-6          # clk rises at FIRST_EDGE + k * PERIOD
PERIOD = 5e-6
RESET_END = 2e-6           # power-up reset of the bench
CAL_LIMIT = 40e-6          # cal_en to cal_done
SAMPLE_DELAY = 1e-6        # code and flags are read this long after an edge
FLAG_DELAY = 100e-9        # flag edge after its sar_clk edge, at most
FLAG_SKEW = 10e-9          # cal_busy against cal_done
EDGE_TIME = 10e-9          # source edges of the bench

# The decision needs millivolts at the comparator, where the least residual
# of a third of a step develops to tens of millivolts. Looser tolerances than
# the header's therefore keep the 500-draw record within five minutes of CPU,
# and the bench's breakpoints through each strobe keep the latch resolved.
SIM_OPTIONS = ".option reltol=3e-3 vntol=1e-5 abstol=1e-10 chgtol=1e-13 klu"
MAX_STEP = "500n"

RECORD_SIGNALS = ("vdd", "sar_clk", "cal_en", "rst_n", "cal_busy", "cal_done",
                  "trim0", "trim1", "trim2", "trim3", "trim4", "trim5")


class SarError(RuntimeError):
    """A record that is missing or garbled, or a bench that cannot be built."""


def edge_time(index):
    """Rising edge of clk number index; sar_clk follows once the comparator resolves."""
    return FIRST_EDGE + index * PERIOD


# ------------------------------------------------------------------------------
# Expected codes
# ------------------------------------------------------------------------------
def ideal_code(offset, vos, step):
    """Real-valued code at which the trim cancels the bench offset plus the model's own."""
    if not step > 0:
        raise SarError(f"trim step {step!r} V: a higher code must lower the offset")
    return TRIM_MID + (offset + vos) / step


def offset_for(code, vos, step):
    """Bench offset whose ideal code is code."""
    return (code - TRIM_MID) * step - vos


def residual(offset, vos, step, code):
    """Input-referred offset left at a trim code."""
    return offset + vos - step * (code - TRIM_MID)


def trial_paths(ideal, margin=0.0):
    """Codes after the third to eighth sar_clk edges, one tuple for each way the
    trials may be decided.

    cmp = 1 keeps a trial bit, and the comparator sees outp above outn while the
    trial code is below the ideal code. A trial within margin of the ideal code
    may go either way.
    """
    paths = []

    def decide(code, bit, codes):
        if bit == 0:
            paths.append(tuple(codes))
            return
        choices = (True, False) if abs(code - ideal) <= margin else (code < ideal,)
        for keep in choices:
            following = (code if keep else code & ~bit) | (bit >> 1)
            decide(following, bit >> 1, codes + [following])

    decide(MID_SCALE, MID_SCALE, [])
    return paths


def expected_sequences(ideal, margin=0.0, previous=MID_SCALE):
    """Codes after each of the eight sar_clk edges of one calibration.

    The start-up wait keeps the code that was there before cal_en (mid-scale
    after a reset), and the second edge applies the MSB trial, mid-scale.
    """
    return [(previous, MID_SCALE) + path for path in trial_paths(ideal, margin)]


def final_codes(ideal, margin=0.0):
    return sorted({path[-1] for path in trial_paths(ideal, margin)})


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------
class Record:
    """Waveforms of one transient, with logic levels read against half of vdd."""

    def __init__(self, columns, source="record", signals=RECORD_SIGNALS):
        self.source = str(source)
        missing = [name for name in ("time",) + tuple(signals) if name not in columns]
        if missing:
            raise SarError(f"{self.source}: no column {', '.join(missing)}")
        self.time = np.asarray(columns["time"], float)
        if np.any(np.diff(self.time) < 0):
            raise SarError(f"{self.source}: time runs backwards")
        self.columns = {name: np.asarray(columns[name], float) for name in signals}
        supply = float(np.median(self.columns["vdd"])) if "vdd" in self.columns else None
        if supply is None or not supply > 0.5:
            raise SarError(f"{self.source}: no supply level to read logic against")
        self.threshold = supply / 2

    @classmethod
    def read(cls, path, signals=RECORD_SIGNALS):
        try:
            columns = measure.read_columns(path)
        except measure.MeasureError as error:
            raise SarError(str(error)) from None
        return cls(columns, path, signals)

    @property
    def end(self):
        return float(self.time[-1])

    def level(self, name, when):
        return bool(np.interp(when, self.time, self.columns[name]) > self.threshold)

    def code(self, when):
        return sum(self.level(f"trim{bit}", when) << bit for bit in range(BITS))

    def edges(self, name, rising=True, start=0.0, stop=math.inf):
        """Times at which name crosses half of vdd, by linear interpolation."""
        value = self.columns[name] - self.threshold
        if not rising:
            value = -value
        index = np.nonzero((value[:-1] <= 0) & (value[1:] > 0))[0]
        share = value[index] / (value[index] - value[index + 1])
        times = self.time[index] + share * (self.time[index + 1] - self.time[index])
        return times[(times > start) & (times < stop)]

    def covers(self, stop):
        """Raises unless the record runs to stop, within one interpolation step."""
        step = float(np.max(np.diff(self.time))) if self.time.size > 1 else 0.0
        if self.end < stop - step - 1e-12:
            raise SarError(f"{self.source} ends at {self.end * 1e6:.2f} us, "
                           f"before {stop * 1e6:.2f} us")

    def first_edge(self, name, rising, start, stop=math.inf):
        times = self.edges(name, rising, start, stop)
        return float(times[0]) if times.size else None


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
@dataclass
class Case:
    """One stretch of the sequence, judged on its own.

    kind is "full" (a whole calibration), "reset_busy" (rst_n asserted during
    one) or "reset_done" (rst_n asserted while cal_done is high).
    """
    name: str
    kind: str = "full"
    ideal: float = None
    margin: float = 0.0
    enable: float = None
    disable: float = None
    reset: tuple = None
    hold_ideal: float = None
    until: float = None
    expected: str = ""
    read: str = ""
    misses: list = field(default_factory=list)


def _flags_after(record, edges):
    return [(record.level("cal_busy", edge + SAMPLE_DELAY),
             record.level("cal_done", edge + SAMPLE_DELAY)) for edge in edges]


def _first_change(record, times, wanted):
    """The first of times at which (code, busy, done) is not wanted, with what was read."""
    for when in times:
        state = (record.code(when), record.level("cal_busy", when), record.level("cal_done", when))
        if state != wanted:
            return when, state
    return None


def _state_text(when, state):
    return f"at {when * 1e6:.2f} us code {state[0]}, busy {int(state[1])}, done {int(state[2])}"


def _hold(record, case, start, code, busy, done):
    """Code and flags held at every sar_clk edge from start until the next case."""
    stop = case.until if case.until is not None else record.end - SAMPLE_DELAY
    edges = [start] + list(record.edges("sar_clk", True, start, stop - SAMPLE_DELAY))
    times = [edge + SAMPLE_DELAY for edge in edges if edge + SAMPLE_DELAY < stop]
    change = _first_change(record, times, (code, busy, done))
    if change:
        case.misses.append(f"{_state_text(*change)}, held {code}, {int(busy)}, {int(done)} expected")


def judge_full(record, case):
    sequences = expected_sequences(case.ideal, case.margin, record.code(case.enable))
    finals = sorted({sequence[-1] for sequence in sequences})
    case.expected = f"code {' or '.join(str(code) for code in finals)} (ideal {case.ideal:.3f})"

    edges = record.edges("sar_clk", True, case.enable)[:EDGES]
    if edges.size < EDGES:
        case.read = f"{edges.size} sar_clk edges"
        case.misses.append(f"only {edges.size} sar_clk edges after cal_en in the record")
        return case
    codes = tuple(record.code(edge + SAMPLE_DELAY) for edge in edges)
    case.read = f"code {codes[-1]}, codes {' '.join(str(code) for code in codes)}"
    if codes not in sequences:
        allowed = " or ".join(" ".join(str(code) for code in sequence) for sequence in sequences)
        case.misses.append(f"codes {' '.join(str(code) for code in codes)}, expected {allowed}")

    flags = _flags_after(record, edges)
    wanted = [(True, False)] * (EDGES - 1) + [(False, True)]
    for number, (got, want) in enumerate(zip(flags, wanted), start=1):
        if got != want:
            case.misses.append(f"after sar_clk edge {number} busy {int(got[0])} done {int(got[1])}, "
                               f"expected busy {int(want[0])} done {int(want[1])}")
            break

    busy_rise = record.first_edge("cal_busy", True, case.enable)
    if busy_rise is None or not 0 <= busy_rise - edges[0] <= FLAG_DELAY:
        case.misses.append("cal_busy does not rise at the first sar_clk edge")
    done_rise = record.first_edge("cal_done", True, case.enable)
    busy_fall = record.first_edge("cal_busy", False, case.enable)
    if done_rise is None or not 0 <= done_rise - edges[-1] <= FLAG_DELAY:
        case.misses.append("cal_done does not rise at the eighth sar_clk edge")
    else:
        if busy_fall is None or abs(busy_fall - done_rise) > FLAG_SKEW:
            case.misses.append("cal_busy does not fall with cal_done")
        took = done_rise - case.enable
        case.read += f", done {took * 1e6:.2f} us after cal_en"
        if took > CAL_LIMIT:
            case.misses.append(f"cal_done {took * 1e6:.2f} us after cal_en, limit "
                               f"{CAL_LIMIT * 1e6:.0f} us")

    _hold(record, case, edges[-1], codes[-1], False, True)
    return case


def _check_reset(record, case, start, stop):
    """Code at mid-scale and both flags low through the reset and after it."""
    samples = [start + SAMPLE_DELAY / 2]
    samples += [edge + SAMPLE_DELAY for edge in record.edges("sar_clk", True, start, stop)]
    samples.append(stop - SAMPLE_DELAY / 2)
    change = _first_change(record, [when for when in samples if when < stop],
                           (MID_SCALE, False, False))
    if change:
        case.misses.append(f"{_state_text(*change)}, expected {MID_SCALE}, 0, 0")
        return
    case.read += f", code {MID_SCALE} and flags low from the reset on"


def judge_reset_busy(record, case):
    sequences = expected_sequences(case.ideal, case.margin, record.code(case.enable))
    low, _ = case.reset
    edges = record.edges("sar_clk", True, case.enable, low)
    count = edges.size
    prefixes = {sequence[:count] for sequence in sequences}
    codes = tuple(record.code(edge + SAMPLE_DELAY) for edge in edges)
    case.expected = (f"codes {' or '.join(' '.join(map(str, p)) for p in sorted(prefixes))} "
                     f"before the reset, then code {MID_SCALE}, busy 0, done 0")
    case.read = f"codes {' '.join(map(str, codes))}"
    if count == 0 or count >= EDGES:
        case.misses.append(f"{count} sar_clk edges before the reset, so it is not mid-sequence")
    elif codes not in prefixes:
        case.misses.append(f"codes {' '.join(map(str, codes))} before the reset")
    if count and not record.level("cal_busy", low - SAMPLE_DELAY / 2):
        case.misses.append("cal_busy low before the reset")
    _check_reset(record, case, low, case.until if case.until is not None else record.end)
    return case


def judge_reset_done(record, case):
    low, _ = case.reset
    before = low - SAMPLE_DELAY / 2
    code_before = record.code(before)
    case.expected = f"code {MID_SCALE}, busy 0, done 0 from the reset on"
    case.read = f"code {code_before} and done {int(record.level('cal_done', before))} before"
    if not record.level("cal_done", before) or code_before == MID_SCALE:
        case.misses.append(f"cal_done low or code {MID_SCALE} before the reset, so it tests nothing")
    _check_reset(record, case, low, case.until if case.until is not None else record.end)
    return case


JUDGES = {"full": judge_full, "reset_busy": judge_reset_busy, "reset_done": judge_reset_done}


def judge(record, case):
    case.misses = []
    if case.until is not None and case.until > record.end:
        raise SarError(f"{record.source} ends at {record.end * 1e6:.2f} us, before case "
                       f"{case.name} ends at {case.until * 1e6:.2f} us")
    if case.kind not in JUDGES:
        raise SarError(f"case {case.name}: unknown kind {case.kind!r}")
    return JUDGES[case.kind](record, case)


# ------------------------------------------------------------------------------
# Sequence
# ------------------------------------------------------------------------------
class Sequence:
    """Cases placed on the clock, with the offset, cal_en and rst_n waveforms."""

    def __init__(self, vos, step):
        self.vos, self.step = vos, step
        self.cases = []
        self.edge = 1
        self.offset = [(0.0, 0.0)]
        self.enable = [(0.0, 0.0)]
        self.reset = [(0.0, 0.0), (RESET_END, 0.0), (RESET_END + EDGE_TIME, 1.0)]

    @staticmethod
    def _step(points, when, value):
        points += [(when, points[-1][1]), (when + EDGE_TIME, value)]

    def _set_offset(self, when, ideal):
        self._step(self.offset, when, offset_for(ideal, self.vos, self.step))

    def _close(self, when):
        if self.cases and self.cases[-1].until is None:
            self.cases[-1].until = when

    def full(self, name, ideal, margin=0.0, late=False, hold_ideal=None, idle=1):
        """A whole calibration; late raises cal_en just after a sar_clk edge."""
        first = self.edge
        enable = edge_time(first - 1) + 0.1e-6 if late else edge_time(first) - 1.5e-6
        disable = edge_time(first + EDGES - 1) + 2e-6
        self._close(enable)
        self._set_offset(enable - 1e-6, ideal)
        self._step(self.enable, enable, 1.0)
        self._step(self.enable, disable, 0.0)
        if hold_ideal is not None:
            self._set_offset(disable + 0.5e-6, hold_ideal)
        case = Case(name, "full", ideal, margin, enable, disable, hold_ideal=hold_ideal)
        self.cases.append(case)
        self.edge = first + EDGES + idle
        return case

    def reset_busy(self, name, ideal, after=5):
        """rst_n asserted after the given number of sar_clk edges, across one edge."""
        first = self.edge
        enable = edge_time(first) - 1.5e-6
        low = edge_time(first + after - 1) + 1e-6
        disable = edge_time(first + after) + 0.5e-6
        high = edge_time(first + after) + 2e-6
        self._close(enable)
        self._set_offset(enable - 1e-6, ideal)
        self._step(self.enable, enable, 1.0)
        self._step(self.enable, disable, 0.0)
        self._step(self.reset, low, 0.0)
        self._step(self.reset, high, 1.0)
        case = Case(name, "reset_busy", ideal, 0.0, enable, disable, reset=(low, high))
        self.cases.append(case)
        self.edge = first + after + 3
        return case

    def reset_done(self, name):
        """rst_n asserted after a calibration, while cal_done is high."""
        first = self.edge
        low = edge_time(first - 1) + 1e-6
        high = edge_time(first) + 1e-6
        self._close(low)
        self._step(self.reset, low, 0.0)
        self._step(self.reset, high, 1.0)
        case = Case(name, "reset_done", reset=(low, high))
        self.cases.append(case)
        self.edge = first + 3
        return case

    @property
    def stop(self):
        return edge_time(self.edge) + 1e-6

    def finish(self):
        self._close(self.stop - SAMPLE_DELAY)
        return self


def standard_sequence(vos, step):
    """The cases of the row sar_bench, in the order they run."""
    sequence = Sequence(vos, step)
    sequence.full("low end of the range", 0.5)
    sequence.full("high end of the range", 63.5)
    for boundary in (32, 16, 48):
        sequence.full(f"boundary {boundary - 1}/{boundary}", boundary, margin=0.5)
        sequence.full(f"a third of a step below {boundary - 1}/{boundary}", boundary - 1 / 3)
        sequence.full(f"a third of a step above {boundary - 1}/{boundary}", boundary + 1 / 3)
    sequence.full("beyond the low end", -10.0)
    sequence.full("beyond the high end", 75.0)
    sequence.full("cal_en just after a sar_clk edge", 21.4, late=True)
    sequence.full("code held after cal_en falls", 44.6, hold_ideal=-10.0, idle=4)
    sequence.reset_busy("rst_n during a calibration", 10.4)
    sequence.full("calibration after the reset", 10.4)
    sequence.reset_done("rst_n after cal_done")
    return sequence.finish()


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def bench_text():
    """The shared bench include with its own includes inlined and $ROOT filled in."""
    if not SAR_LIBRARY.is_file():
        raise SarError(f"{SAR_LIBRARY.relative_to(mp.ROOT)} is missing; run make sar-cosim")
    return mp.netlist.expand(BENCH_INCLUDE).replace("$ROOT", str(mp.ROOT))


def deck(corner, params, sources, stop, name, signals=RECORD_SIGNALS, grid=None,
         title="sar_model"):
    """The calibration bench on the corner's header and netlist, written to name.dat.

    With grid, the record is interpolated onto steps of that many seconds.
    """
    control = [".control", "save " + " ".join(signals),
               f"tran {grid or 10e-9:.6g} {stop:.9g} 0 {MAX_STEP}"]
    if grid:
        control.append("linearize " + " ".join(signals))
    control += ["set wr_vecnames", "set wr_singlescale",
                f"wrdata {name}.dat " + " ".join(signals), ".endc"]
    return "\n".join([f"* {title} -- SAR through d_cosim around the amplifier model",
                      mp.osdi_preamble(), f".include {corner.header}", f".include {corner.cells}",
                      bench_text(), sources, mp.model_card(params), SIM_OPTIONS,
                      "\n".join(control), ".end"])


def logic_source(name, nodes, points):
    """A PWL source whose levels of 0 and 1 are written as 0 and vdd."""
    words = " ".join(f"{when:.9g} {'{vdd}' if value else 0}" for when, value in points)
    return f"{name} {nodes} pwl({words})"


def sources_for(sequence):
    offset = " ".join(f"{when:.9g} {value:.9g}" for when, value in sequence.offset)
    return "\n".join([f"voffset offp vicm pwl({offset})",
                      logic_source("ven", "cal_en 0", sequence.enable),
                      logic_source("vrst", "rst_n 0", sequence.reset)])


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def report(cases):
    lines = []
    for case in cases:
        verdict = "met" if not case.misses else "MISS"
        lines.append(f"sar_model: {verdict:4} {case.name}: expected {case.expected}; read {case.read}")
        lines += [f"sar_model:      {miss}" for miss in case.misses]
    return lines


def main(argv=None):
    try:
        corner = mp.Corner.from_environment()
        params = mp.parameters(corner)
        sequence = standard_sequence(params["vos"], params["trim_step"])
        text = deck(corner, params, sources_for(sequence), sequence.stop, "sar_model")
        folder = corner.folder / "sar_model"
        mp.run(text, folder, "sar_model")
        record = Record.read(folder / "sar_model.dat")
        record.covers(sequence.stop)
        cases = [judge(record, case) for case in sequence.cases]
    except (SarError, mp.ModelError, mp.netlist.NetlistError) as error:
        print(f"sar_model: {error}", file=sys.stderr)
        return 1

    print(f"sar_model: Verilog-A model, vos {params['vos'] * 1e3:.4f} mV, "
          f"trim step {params['trim_step'] * 1e3:.4f} mV")
    for line in report(cases):
        print(line)
    print(f"failures = {sum(1 for case in cases if case.misses)}")
    print(f"cases = {len(cases)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
