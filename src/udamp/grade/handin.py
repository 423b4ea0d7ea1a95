"""The parameters a lab 2 hand-in may carry beside its netlist: `<stem>.yaml` in the lab 1 design
file's form (designs/lab1_start.yaml), with the student's Ibias and their Table 5 figures. Only
Ibias changes how the hand-in is simulated; the claims are scored against what udamp measures."""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from .. import design

# Table 5's performance column, in the manual's units: key -> (graded figure, SI value of one unit)
CLAIMS = {
    "gain_db": ("gain_db", 1.0), "pm_deg": ("pm_deg", 1.0), "ugb_mhz": ("ugb_hz", 1e6),
    "p2_mhz": ("p2_hz", 1e6), "zero_mhz": ("zero_hz", 1e6), "isupply_ua": ("supply_current_a", 1e-6),
    "ptot_uw": ("supply_current_a", 1e-6),   # divided by vdd: the manual's Ptot counts Ibias too
}
CLAIM_NAMES = {"gain_db": "Gain_dB", "pm_deg": "PM_deg", "ugb_mhz": "UGB_MHz", "p2_mhz": "P2_MHz",
               "zero_mhz": "Zero_MHz", "isupply_ua": "Isupply_uA", "ptot_uw": "Ptot_uW"}
# the YAML itself is read whole, so it has a bound of its own
MAX_YAML_BYTES = 65536


class HandInError(ValueError):
    """The hand-in's .yaml is unreadable or holds what Table 5 does not."""


@dataclass(frozen=True)
class HandIn:
    ibias: float | None = None                    # A; None: the spec's condition
    claims: dict[str, float] = field(default_factory=dict)   # graded figure -> SI value
    text: bytes = b""                             # the file as read, part of the result's key


def params_path(netlist: Path) -> Path:
    return Path(netlist).with_suffix(".yaml")


def load(netlist: Path, vdd: float) -> HandIn:
    """The .yaml beside a netlist, or the spec's conditions and no claims when there is none."""
    path = params_path(netlist)
    if not path.is_file():
        return HandIn()
    raw = path.open("rb").read(MAX_YAML_BYTES + 1)
    if len(raw) > MAX_YAML_BYTES:
        raise HandInError(f"{path.name}: larger than {MAX_YAML_BYTES} bytes")
    try:
        data = yaml.safe_load(raw.decode("utf-8"))
    except (UnicodeDecodeError, yaml.YAMLError) as e:
        raise HandInError(f"{path.name}: not YAML text: {str(e).splitlines()[0]}") from e
    if data is None:
        return HandIn(text=raw)
    if not isinstance(data, dict):
        raise HandInError(f"{path.name}: not a mapping of Table 5 names to values")
    return _read(path.name, data, vdd, raw)


def _read(src: str, data: dict, vdd: float, raw: bytes) -> HandIn:
    ibias, claims = None, {}
    for key, value in data.items():
        k = str(key).lower()
        if k in design.PARAMS:
            v = _design_value(src, k, value)
            ibias = v if k == "ibias" else ibias
        elif k in CLAIMS:
            figure, unit = CLAIMS[k]
            if figure in claims:
                raise HandInError(f"{src}: {key}: the supply current is claimed twice (Ptot_uW and Isupply_uA)")
            claims[figure] = _claim(src, key, value) * unit / (vdd if k == "ptot_uw" else 1.0)
        elif k not in design.TEXT_KEYS:
            raise HandInError(f"{src}: unknown key {key!r}; known: {_known()}")
    return HandIn(ibias, claims, raw)


def _design_value(src: str, key: str, value) -> float:
    try:
        v = design.parse_param(src, key, value)
    except design.DesignError as e:
        raise HandInError(str(e)) from e
    if v <= 0 and key != "rz":
        raise HandInError(f"{src}: {design.PARAMS[key][0]}: {v:g} is not positive")
    return v


def _claim(src: str, key, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise HandInError(f"{src}: {key}: {value!r} is not a plain number (the unit is in the key's name)")
    return float(value)


def _known() -> str:
    return ", ".join([n for n, _ in design.PARAMS.values()] + list(CLAIM_NAMES.values()) + list(design.TEXT_KEYS))
