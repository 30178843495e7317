"""Eye at the slicer input, folded on the slicer clocks."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

UI = 500e-12
BURST_LENGTH = 16


@dataclass(frozen=True)
class PositionEye:
    count: int
    height: float | None
    width: float
    sampling_offset: float | None
    min_one: float | None
    max_zero: float | None


@dataclass(frozen=True)
class Eye:
    """Opening of the folded eye.

    height is min over 1-bits less max over 0-bits at the sampling instant (V,
    negative when closed). width is the widest span of offsets within +-1 UI in
    which every 1-trace is above 0 V and every 0-trace below it (s, 0 when
    closed), and sampling_offset runs from the instant to that span's centre (s,
    None when closed). centre_offset is (min_one + max_zero) / 2 (V).
    """
    count: int
    height: float
    width: float
    sampling_offset: float | None
    centre_offset: float
    min_one: float
    max_zero: float
    span: tuple | None
    positions: dict
    worst_position: int | None
    instants: np.ndarray

    @property
    def height_by_position(self):
        return {position: eye.height for position, eye in self.positions.items()}


@dataclass(frozen=True)
class BitErrors:
    count: int
    errors: int
    by_position: np.ndarray


def read_columns(path, names=None):
    """Read a table of numbers (CSV with a header, or ngspice wrdata) into columns.

    Without a header line the columns are named by `names`. Lines that begin with
    # are comments. Every row must be whole and every value finite.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"cannot read waveform file {path}: {error}") from error
    lines = [line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise ValueError(f"{path} is empty")

    def split(line):
        return line.replace(",", " ").split()

    header = split(lines[0])
    try:
        [float(field) for field in header]
    except ValueError:
        first_row = 2
    else:
        if names is None:
            raise ValueError(f"{path} has no header and no column names were given")
        header, first_row = list(names), 1
    data = lines[first_row - 1:]
    if not data:
        raise ValueError(f"{path} holds a header and no data")

    rows = []
    for number, line in enumerate(data, start=first_row):
        fields = split(line)
        if len(fields) != len(header):
            raise ValueError(f"{path} line {number}: {len(fields)} fields, {len(header)} columns")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise ValueError(f"{path} line {number}: {error}") from error
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds NaN or infinite values")
    columns = {name: table[:, i] for i, name in enumerate(header)}
    if names is not None:
        missing = [name for name in names if name not in columns]
        if missing:
            raise ValueError(f"{path} has no column {', '.join(missing)}")
    return columns


def _series(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _waveform(time, voltage):
    time = _series("time", time)
    voltage = _series("voltage", voltage)
    if time.size != voltage.size:
        raise ValueError(f"{time.size} time points against {voltage.size} voltages")
    if time.size < 2:
        raise ValueError("a waveform needs at least two samples")
    if not np.all(np.diff(time) > 0):
        raise ValueError("time is not strictly increasing")
    return time, voltage


def _bit_array(name, values, size):
    array = _series(name, values)
    if array.size != size:
        raise ValueError(f"{array.size} {name} against {size} sampling instants")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return array.astype(bool)


def rising_crossings(time, voltage, threshold):
    """Times at which the waveform rises through the threshold, interpolated."""
    time, voltage = _waveform(time, voltage)
    below = voltage < threshold
    index = np.flatnonzero(below[:-1] & ~below[1:])
    v0, v1 = voltage[index], voltage[index + 1]
    return time[index] + (threshold - v0) / (v1 - v0) * (time[index + 1] - time[index])


def sampling_instants(time, ck, ckb, threshold):
    """Rising edges of ck and ckb merged in order, with a flag for the ckb ones."""
    even = rising_crossings(time, ck, threshold)
    odd = rising_crossings(time, ckb, threshold)
    instants = np.concatenate((even, odd))
    flags = np.concatenate((np.zeros(even.size, bool), np.ones(odd.size, bool)))
    order = np.argsort(instants, kind="stable")
    return instants[order], flags[order]


def _zero_crossings(time, voltage):
    sign = np.sign(voltage)
    exact = time[sign == 0]
    index = np.flatnonzero(sign[:-1] * sign[1:] < 0)
    v0, v1 = voltage[index], voltage[index + 1]
    between = time[index] - v0 / (v1 - v0) * (time[index + 1] - time[index])
    return np.concatenate((exact, between))


def _open_span(time, voltage, instants, ones, ui):
    """Widest span of offsets within +-ui where every trace is on its own side of 0 V."""
    boundaries = [np.array([-ui, ui])]
    for instant in instants:
        low, high = np.searchsorted(time, [instant - ui, instant + ui], side="right")
        window = np.concatenate(([instant - ui], time[low:high], [instant + ui]))
        boundaries.append(_zero_crossings(window, np.interp(window, time, voltage)) - instant)
    edges = np.unique(np.clip(np.concatenate(boundaries), -ui, ui))

    # Test each interval between crossings at its middle
    middles = (edges[:-1] + edges[1:]) / 2
    values = np.interp(instants[:, None] + middles[None, :], time, voltage)
    correct = np.where(ones[:, None], values > 0, values < 0).all(axis=0)

    # Join open intervals into spans
    spans, begin = [], None
    for i, is_open in enumerate(correct):
        if is_open and begin is None:
            begin = edges[i]
        if not is_open and begin is not None:
            spans.append((begin, edges[i]))
            begin = None
    if begin is not None:
        spans.append((begin, edges[-1]))
    if not spans:
        return None
    return max(spans, key=lambda span: (span[1] - span[0], -abs(span[0] + span[1])))


def _fold(time, voltage, instants, ones, ui):
    levels = np.interp(instants, time, voltage)
    min_one = float(levels[ones].min()) if ones.any() else None
    max_zero = float(levels[~ones].max()) if (~ones).any() else None
    span = _open_span(time, voltage, instants, ones, ui)
    width = 0.0 if span is None else float(span[1] - span[0])
    offset = None if span is None else float((span[0] + span[1]) / 2)
    return min_one, max_zero, span, width, offset


def measure_eye(time, voltage, instants, bits, positions=None, ui=UI, min_samples=8):
    """Fold the differential slicer input on its sampling instants."""
    time, voltage = _waveform(time, voltage)
    instants = _series("sampling instants", instants)
    if not np.all(np.diff(instants) > 0):
        raise ValueError("sampling instants are not strictly increasing")
    ones = _bit_array("expected bits", bits, instants.size)
    if not ones.any() or ones.all():
        raise ValueError("the eye needs both 1-bits and 0-bits")
    if not ui > 0:
        raise ValueError(f"UI of {ui} s is not positive")

    # Check the samples around each instant
    if instants[0] - ui < time[0] or instants[-1] + ui > time[-1]:
        raise ValueError(f"instants from {instants[0]:.4e} to {instants[-1]:.4e} s need the waveform "
                         f"one UI either side, it runs from {time[0]:.4e} to {time[-1]:.4e} s")
    low = np.searchsorted(time, instants - ui, side="left")
    high = np.searchsorted(time, instants + ui, side="right")
    sparse = np.flatnonzero(high - low < min_samples)
    if sparse.size:
        raise ValueError(f"{sparse.size} instants have fewer than {min_samples} samples within "
                         f"one UI, the first at {instants[sparse[0]]:.4e} s")

    min_one, max_zero, span, width, offset = _fold(time, voltage, instants, ones, ui)

    # Fold each bit position apart
    by_position, worst = {}, None
    if positions is not None:
        positions = _series("bit positions", positions)
        if positions.size != instants.size or not np.all(positions == np.round(positions)):
            raise ValueError("bit positions must be one integer for each sampling instant")
        for position in np.unique(positions).astype(int):
            chosen = positions == position
            one, zero, _, part_width, part_offset = _fold(time, voltage, instants[chosen],
                                                          ones[chosen], ui)
            height = None if one is None or zero is None else one - zero
            by_position[int(position)] = PositionEye(count=int(chosen.sum()), height=height,
                                                     width=part_width, sampling_offset=part_offset,
                                                     min_one=one, max_zero=zero)
        rated = [(eye.height, position) for position, eye in by_position.items()
                 if eye.height is not None]
        worst = min(rated)[1] if rated else None

    return Eye(count=int(instants.size), height=min_one - max_zero, width=width,
               sampling_offset=offset, centre_offset=(min_one + max_zero) / 2,
               min_one=min_one, max_zero=max_zero,
               span=None if span is None else (float(span[0]), float(span[1])),
               positions=by_position, worst_position=worst, instants=instants.copy())


def bit_errors(decided, sent, positions=None, burst_length=BURST_LENGTH):
    """Compare decided bits with sent ones and count errors by bit position in the burst."""
    decided = _series("decided bits", decided)
    sent = _bit_array("sent bits", sent, decided.size)
    decided = _bit_array("decided bits", decided, decided.size)
    if positions is None:
        positions = np.arange(decided.size) % burst_length
    positions = _series("bit positions", positions)
    if positions.size != decided.size:
        raise ValueError(f"{positions.size} bit positions against {decided.size} bits")
    if not np.all((positions >= 0) & (positions < burst_length) & (positions == np.round(positions))):
        raise ValueError(f"bit positions must be integers from 0 to {burst_length - 1}")

    wrong = decided != sent
    by_position = np.bincount(positions.astype(int)[wrong], minlength=burst_length)
    return BitErrors(count=int(decided.size), errors=int(wrong.sum()), by_position=by_position)
