"""Pixel specification"""

import math
from dataclasses import dataclass

from resub import design


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class PixelSpec:
    iback_min: float
    iback_max: float
    is_min: float
    is_max: float
    t_int: float
    c_int: float
    v_r: float
    vdd: float
    pitch: float
    gate_source: float
    isub_error_max: float
    bsnu_max: float
    r_det: float
    c_det: float


# field, table, key, scale to SI units, lowest, highest
FIELDS = [
    ("iback_min", "background", "min_na", 1e-9, 1e-12, 1e-5),
    ("iback_max", "background", "max_na", 1e-9, 1e-12, 1e-5),
    ("is_min", "signal", "min_na", 1e-9, 1e-15, 1e-6),
    ("is_max", "signal", "max_na", 1e-9, 1e-15, 1e-6),
    ("t_int", "integration", "t_int_ms", 1e-3, 1e-6, 1.0),
    ("c_int", "integration", "c_int_pf", 1e-12, 1e-15, 1e-9),
    ("v_r", "integration", "v_r_mv", 1e-3, 0.0, 5.0),
    ("vdd", "supply", "vdd_v", 1.0, 0.5, 5.0),
    ("pitch", "pixel", "pitch_um", 1e-6, 1e-6, 1e-3),
    ("gate_source", "matching", "gate_source_mv", 1e-3, 1e-6, 1.0),
    ("isub_error_max", "matching", "isub_error_max_pct", 1e-2, 1e-6, 1.0),
    ("bsnu_max", "matching", "bsnu_max_pct", 1e-2, 1e-6, 1.0),
    ("r_det", "detector", "r_det_mohm", 1e6, 1e3, 1e12),
    ("c_det", "detector", "c_det_pf", 1e-12, 1e-16, 1e-9),
]


def load(path):
    table = design.read_toml(path, SpecError, "no such specification")
    return from_table(table, source=str(path))


def from_table(table, source="specification"):
    values = {}
    for name, group, key, scale, lowest, highest in FIELDS:
        where = f"{group}.{key}"
        try:
            raw = table[group][key]
        except (KeyError, TypeError):
            raise SpecError(f"{source}: {where} is missing") from None
        if isinstance(raw, bool) or not isinstance(raw, (int, float)) or not math.isfinite(raw):
            raise SpecError(f"{source}: {where} = {raw!r} is not a number")
        value = raw * scale
        if not lowest <= value <= highest:
            raise SpecError(f"{source}: {where} = {raw} is out of range")
        values[name] = value

    # check the ranges against each other
    spec = PixelSpec(**values)
    if spec.iback_min >= spec.iback_max:
        raise SpecError(f"{source}: background.min_na must lie below background.max_na")
    if spec.is_min >= spec.is_max:
        raise SpecError(f"{source}: signal.min_na must lie below signal.max_na")
    if spec.v_r >= spec.vdd:
        raise SpecError(f"{source}: integration.v_r_mv must lie below supply.vdd_v")
    return spec
