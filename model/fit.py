"""Corner fit of the loop's blocks: what the edge model and the linear model read.

A fit is a flat JSON object. Frequencies in Hz, currents in A, times in s, the
filter in ohm and F. freq_hz[code][point] is the loaded VCO at band code
(b3..b0, code 0 the highest band) and control voltage vctrl_v[point].

from_cases builds a first fit from the vco and cp benches' recorded figures in
tests/cases and the filter's netlist. Its band table, pump currents, mismatch,
leakage and reset pulse are measured; its filter values are the netlist's drawn
sizes at the corner's sheet resistance and MIM scale; band_settle_s and
supply_start_s are the vco and supply benches' printed figures typed in;
tap_settle_s and divider_delay_s are estimates. The model bench replaces every
one of them with figures measured in its own run.
"""

import json
import math
import re
from dataclasses import asdict, dataclass, fields
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LPF_NETLIST = ROOT / "cells" / "lpf.spice"

CORNERS = ("typ", "slow", "fast")
BANDS = 16
# control points a band: the vco bench's table (five since 2026-12-21; the committed case
# tables hold seven); at least three, for a slope at each
MIN_POINTS = 3
COUNTS = 4
F_REF = 320e6
FILTER_KEYS = ("r1", "c1", "c2", "r3", "c3", "cvar")

# kit corners: rppd sheet and cap_cmim scale
RPPD_SHEET = {"typ": 260.0, "slow": 286.0, "fast": 234.0}
CMIM_SCALE = {"typ": 1.0, "slow": 1.1, "fast": 0.9}
CMIM_AREA_F_PER_M2 = 1.5e-3

# vco bench band_settle_ns and supply bench supply_start
BAND_SETTLE = {"typ": 23.7e-9, "slow": 32.9e-9, "fast": 18.0e-9}
SUPPLY_START = {"typ": 1.02e-6, "slow": 1.44e-6, "fast": 0.72e-6}

# estimates: the varactor taps' precharge aims to settle them about 1 us from the
# supply's enable; two CML cells, the shifter and two TSPC cells from tank to fb
TAP_SETTLE = 1.0e-6
DIVIDER_DELAY = 0.4e-9

# varactor load at vctrl, an estimate from the linear plan
VARACTOR_LOAD = 0.2e-12


@dataclass
class CornerFit:
    corner: str
    source: str
    f_ref_hz: float
    vctrl_v: list
    freq_hz: list
    icp_a: list
    cp_mismatch: float
    cp_leak_a: float
    pfd_reset_s: float
    filter: dict
    band_settle_s: float
    tap_settle_s: float
    supply_start_s: float
    divider_delay_s: float

    def __post_init__(self):
        if not isinstance(self.vctrl_v, (list, tuple)) or len(self.vctrl_v) < MIN_POINTS:
            raise ValueError(f"vctrl_v: expected at least {MIN_POINTS} values, got {self.vctrl_v!r}")
        points = len(self.vctrl_v)
        self.vctrl_v = [_number("vctrl_v", v) for v in self.vctrl_v]
        if any(b <= a for a, b in zip(self.vctrl_v, self.vctrl_v[1:])):
            raise ValueError(f"vctrl_v must rise: {self.vctrl_v}")

        rows = _sequence("freq_hz", self.freq_hz, BANDS)
        self.freq_hz = [[_positive("freq_hz", f) for f in _sequence("freq_hz row", row, points)] for row in rows]

        self.icp_a = [_positive("icp_a", i) for i in _sequence("icp_a", self.icp_a, COUNTS)]
        self.f_ref_hz = _positive("f_ref_hz", self.f_ref_hz)
        self.cp_mismatch = _number("cp_mismatch", self.cp_mismatch)
        if not 0.0 <= abs(self.cp_mismatch) < 0.5:
            raise ValueError(f"cp_mismatch is a fraction, got {self.cp_mismatch}")
        self.cp_leak_a = _number("cp_leak_a", self.cp_leak_a)
        if abs(self.cp_leak_a) > 1e-6:
            raise ValueError(f"cp_leak_a of {self.cp_leak_a} A is not a leakage")
        self.pfd_reset_s = _positive("pfd_reset_s", self.pfd_reset_s)
        if self.pfd_reset_s > 1e-9:
            raise ValueError(f"pfd_reset_s of {self.pfd_reset_s} s is not a reset pulse")

        if not isinstance(self.filter, dict) or set(self.filter) != set(FILTER_KEYS):
            raise ValueError(f"filter must have exactly {FILTER_KEYS}, got {self.filter!r}")
        self.filter = {k: _positive(f"filter.{k}", self.filter[k]) for k in FILTER_KEYS}

        for name in ("band_settle_s", "tap_settle_s", "supply_start_s"):
            setattr(self, name, _positive(name, getattr(self, name)))
        self.divider_delay_s = _number("divider_delay_s", self.divider_delay_s)
        if not 0.0 <= self.divider_delay_s < 1.0 / self.f_ref_hz:
            raise ValueError(f"divider_delay_s of {self.divider_delay_s} s is out of range")
        if not isinstance(self.corner, str) or not self.corner:
            raise ValueError("corner must be named")
        if not isinstance(self.source, str):
            raise ValueError("source must be a string")


def _sequence(name, value, length):
    if not isinstance(value, (list, tuple)) or len(value) != length:
        raise ValueError(f"{name}: expected {length} values, got {value!r}")
    return list(value)


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name}: expected a finite number, got {value!r}")
    return float(value)


def _positive(name, value):
    value = _number(name, value)
    if value <= 0:
        raise ValueError(f"{name}: expected a positive number, got {value}")
    return value


def save_fit(fit, path):
    Path(path).write_text(json.dumps(asdict(fit), indent=1) + "\n")


def load_fit(path):
    data = json.loads(Path(path).read_text())
    if not isinstance(data, dict):
        raise ValueError(f"{path}: a fit is a JSON object")
    names = {f.name for f in fields(CornerFit)}
    missing = names - set(data)
    extra = set(data) - names
    if missing or extra:
        raise ValueError(f"{path}: missing {sorted(missing)}, unknown {sorted(extra)}")
    return CornerFit(**data)


def read_vco_table(path):
    """vctrl grid and freq_hz[code][point] from the vco bench's table (code, vctrl_v, freq_ghz)."""
    table = {}
    header = None
    for line in Path(path).read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        cells = [c.strip() for c in line.split(",")]
        if header is None:
            header = cells
            if header != ["code", "vctrl_v", "freq_ghz"]:
                raise ValueError(f"{path}: unexpected header {header}")
            continue
        if len(cells) != 3:
            raise ValueError(f"{path}: bad row {line!r}")
        code, vctrl, freq = int(cells[0]), float(cells[1]), float(cells[2])
        if (code, vctrl) in table:
            raise ValueError(f"{path}: code {code} at {vctrl} V twice")
        table[(code, vctrl)] = freq * 1e9
    if header is None:
        raise ValueError(f"{path}: empty table")
    grid = sorted({v for _, v in table})
    codes = sorted({c for c, _ in table})
    if codes != list(range(BANDS)) or len(grid) < MIN_POINTS or len(table) != BANDS * len(grid):
        raise ValueError(f"{path}: expected {BANDS} codes x at least {MIN_POINTS} points on one grid, "
                         f"got {len(codes)} codes, {len(grid)} points and {len(table)} values")
    return grid, [[table[(c, v)] for v in grid] for c in range(BANDS)]


def read_figures(path):
    """name = value lines of a bench's printed figures."""
    figures = {}
    for line in Path(path).read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)", line)
        if not match:
            raise ValueError(f"{path}: unparsed line {line!r}")
        figures[match.group(1)] = _number(match.group(1), float(match.group(2)))
    return figures


def read_passives(corner, path, subckt):
    """rppd resistors (ohm, by node pair) and capacitors to vss (F, by node) of one subcircuit's own lines."""
    sheet, scale = RPPD_SHEET[corner], CMIM_SCALE[corner]
    resistors, capacitors = {}, {}
    inside = False
    for line in Path(path).read_text().splitlines():
        words = line.split(";")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == subckt
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or words[0].startswith("*"):
            continue
        name = words[0].lower()
        params = dict(w.split("=", 1) for w in words if "=" in w)
        if name.startswith("x") and "rppd" in words:
            pair = frozenset(words[1:3])
            resistors[pair] = resistors.get(pair, 0.0) + sheet * _meters(params["l"]) / _meters(params["w"])
        elif name.startswith("x") and "cap_cmim" in words:
            if words[2] != "vss":
                raise ValueError(f"{path}: floating capacitor {line!r}")
            area = _meters(params["w"]) * _meters(params["l"])
            capacitors[words[1]] = capacitors.get(words[1], 0.0) + scale * CMIM_AREA_F_PER_M2 * area
        elif name.startswith("cw_"):
            capacitors[words[1]] = capacitors.get(words[1], 0.0) + _meters(words[3])
    if not resistors and not capacitors:
        raise ValueError(f"{path}: no rppd or cap_cmim in {subckt}")
    return resistors, capacitors


def read_filter(corner, path=LPF_NETLIST):
    """r1, c1, c2, r3, c3 from the filter netlist's drawn sizes at the corner's sheet and MIM scale."""
    resistors, capacitors = read_passives(corner, path, "lpf")
    try:
        return {"r1": resistors[frozenset(("vcp", "zero"))], "c1": capacitors["zero"],
                "c2": capacitors["vcp"], "r3": resistors[frozenset(("vcp", "vctrl"))],
                "c3": capacitors["vctrl"], "cvar": VARACTOR_LOAD}
    except KeyError as missing:
        raise ValueError(f"{path}: no element at {missing}") from None


def _meters(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", text.strip().lower())
    if not match:
        raise ValueError(f"unreadable size {text!r}")
    return float(match.group(1)) * {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}[match.group(2)]


def from_cases(corner, cases=CASES, netlist=LPF_NETLIST):
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}")
    grid, freq = read_vco_table(Path(cases) / f"vco_table_{corner}.csv")
    cp = read_figures(Path(cases) / f"cp_figures_{corner}.txt")
    try:
        icp = [cp[f"icp_ua_k{k}"] * 1e-6 for k in range(COUNTS)]
        mismatch = cp["mismatch_max_pct"] / 100.0
        leak = cp["leak_off_na"] * 1e-9
        reset = 0.5 * (cp["pulse_up_ps"] + cp["pulse_dn_ps"]) * 1e-12
    except KeyError as missing:
        raise ValueError(f"cp figures at {corner}: no {missing}") from None
    return CornerFit(corner=corner, source=f"cases {corner}", f_ref_hz=F_REF, vctrl_v=grid, freq_hz=freq,
                     icp_a=icp, cp_mismatch=mismatch, cp_leak_a=leak, pfd_reset_s=reset,
                     filter=read_filter(corner, netlist), band_settle_s=BAND_SETTLE[corner],
                     tap_settle_s=TAP_SETTLE, supply_start_s=SUPPLY_START[corner],
                     divider_delay_s=DIVIDER_DELAY)
