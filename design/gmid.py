"""gm/ID table look-up"""

import csv
import math
from functools import lru_cache
from pathlib import Path

TABLES = Path(__file__).resolve().parent / "tables"

# The kit draws each device's VT shift with sigma A/sqrt(W*L) (its vth0_slope, V*um), so the VT
# difference of a matched pair has sqrt(2) times that.
A_VT = {"nfet_01v8": 3.356e-3, "nfet_01v8_lvt": 5.456e-3, "pfet_01v8": 5.856e-3, "pfet_01v8_lvt": 13.89e-3}


def device_offset(device, width, length):
    """Sigma of one device's VT shift, V."""
    return A_VT[device] / math.sqrt(width * length)


def pair_offset(device, width, length):
    """Sigma of the VT difference of two matched devices, V."""
    return math.sqrt(2) * device_offset(device, width, length)


@lru_cache(maxsize=None)
def load(device, corner):
    path = TABLES / f"{device}_{corner}.csv"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing; run `make tables` first")
    with path.open() as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if not rows:
        raise ValueError(f"{path} holds no rows")
    return [{key: float(value) for key, value in row.items()} for row in rows]


def lengths(device, corner="tt"):
    return sorted({row["l_um"] for row in load(device, corner)})


def _interpolate(points, key, target, wanted):
    # points sorted along VGS; gm/ID falls monotonically above weak inversion
    for lower, upper in zip(points, points[1:]):
        low, high = lower[key], upper[key]
        if (low - target) * (high - target) <= 0 and low != high:
            share = (target - low) / (high - low)
            return {name: lower[name] + share * (upper[name] - lower[name]) for name in wanted}
    raise ValueError(f"{key} = {target} lies outside the table")


def at_gm_id(device, length, gm_id, corner="tt"):
    """Operating point of a device at a given gm/ID and L: vgs, id_per_um, gm_gds, ft_hz, vdsat."""
    points = [row for row in load(device, corner) if abs(row["l_um"] - length) < 1e-9]
    if not points:
        raise ValueError(f"L = {length} um is not swept for {device}; choose from {lengths(device, corner)}")
    # keep the branch above the gm/ID peak, where the mapping is one to one
    peak = max(range(len(points)), key=lambda index: points[index]["gm_id"])
    branch = points[peak:]
    point = _interpolate(branch, "gm_id", gm_id, ["vgs", "id_per_um", "gm_gds", "ft_hz", "vdsat"])
    point["gm_id"] = gm_id
    return point


def at_vgs(device, length, vgs, corner="tt"):
    """Operating point of a device at a given |VGS| and L."""
    points = [row for row in load(device, corner) if abs(row["l_um"] - length) < 1e-9]
    if not points:
        raise ValueError(f"L = {length} um is not swept for {device}")
    return _interpolate(points, "vgs", vgs, ["gm_id", "id_per_um", "gm_gds", "ft_hz", "vdsat"])


def at_current(device, width, length, drain_current, corner="tt"):
    """Operating point of a W by L device at a drain current (A), with vgs.

    A length beyond the swept ones is taken at the longest swept L below it, at equal W/L.
    """
    swept = lengths(device, corner)
    shorter = [value for value in swept if value <= length]
    if not shorter:
        raise ValueError(f"L = {length} um is shorter than every swept L of {device}")
    table_length = shorter[-1]
    density = drain_current / (width * table_length / length)
    low, high = 0.05, 1.6
    for _ in range(60):
        middle = 0.5 * (low + high)
        if at_vgs(device, table_length, middle, corner)["id_per_um"] < density:
            low = middle
        else:
            high = middle
    point = at_vgs(device, table_length, 0.5 * (low + high), corner)
    point["vgs"] = 0.5 * (low + high)
    return point


def width_for(device, length, gm_id, drain_current, corner="tt"):
    """Width in um that carries drain_current (A) at the given gm/ID."""
    return drain_current / at_gm_id(device, length, gm_id, corner)["id_per_um"]


def at_length(device, length, gm_id, drain_current, corner="tt"):
    """Operating point and width at any L inside the swept range, W/L interpolated between lengths."""
    swept = lengths(device, corner)
    if length in swept:
        return at_gm_id(device, length, gm_id, corner), width_for(device, length, gm_id, drain_current, corner)
    if not swept[0] < length < swept[-1]:
        raise ValueError(f"L = {length} um lies outside the swept {swept[0]} to {swept[-1]} um of {device}")
    short = max(value for value in swept if value < length)
    long = min(value for value in swept if value > length)
    share = (length - short) / (long - short)
    low, high = at_gm_id(device, short, gm_id, corner), at_gm_id(device, long, gm_id, corner)
    point = {key: low[key] + share * (high[key] - low[key]) for key in low}
    aspect = ((1 - share) * width_for(device, short, gm_id, drain_current, corner) / short
              + share * width_for(device, long, gm_id, drain_current, corner) / long)
    return point, aspect * length


def junctions(width, fingers=1, extension=0.29):
    """AD, AS, PD and PS for a device of total width W in um split into fingers."""
    finger = width / fingers
    drains = (fingers + 1) // 2 if fingers > 1 else 1
    sources = fingers // 2 + 1 if fingers > 1 else 1
    area = lambda count: count * finger * extension
    perimeter = lambda count: count * 2 * (finger + extension)
    return {"ad": area(drains), "as": area(sources), "pd": perimeter(drains), "ps": perimeter(sources)}
