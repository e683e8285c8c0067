"""Raw ngspice numbers -> table values (SI units: s, F, J, W).

* delay and transition are taken as measured (50-50 %, 20-80 %);
* internal energy of an edge = energy drawn from the supplies over the edge's slot, minus
  the leakage baseline over the same time, minus C_load * V_out^2 when the output rises
  (that part is the load's switching energy, which the timer adds itself);
* input capacitance = |charge from the input's source over the slot| / input swing;
* leakage power = sum over supplies of -V * I at the DC operating point.
"""
from __future__ import annotations

import math

from .arcs import CellInfo
from .bench import Stimulus
from .corners import Corner


def sig(x: float, digits: int = 4) -> float:
    """Round to significant digits, so the JSON (and Liberty from it) is stable and small."""
    if x is None or not math.isfinite(x) or x == 0:
        return x if x is not None and math.isfinite(x) else float("nan")
    return float(f"{x:.{digits - 1}e}")


def edge_values(raw: dict[str, float], info: CellInfo, st: Stimulus, corner: Corner, hp: float,
                loads: list[float]) -> dict[str, list[float]]:
    """Per edge tag: delay/transition/energy/cin lists over the loads."""
    out: dict[str, list[float]] = {}
    for e in st.edges:
        for k, c in enumerate(loads):
            energy = 0.0
            for net in info.supplies:
                if net == "VSS":
                    continue
                v = corner.supply(net)
                q = raw.get(f"q{net.lower()}_{e.tag}_{k}", math.nan)
                i_leak = raw.get(f"l{net.lower()}_{e.tag}_{k}", math.nan)
                energy += -v * (q - i_leak * hp)
            if e.pin is not None and e.out_dir == "rise":
                energy -= c * corner.supply(info.pin_supply[e.pin]) ** 2
            vin = corner.supply(info.pin_supply[e.related])
            cin = abs(raw.get(f"qin_{e.tag}_{k}", math.nan)) / vin
            if e.pin is not None:
                out.setdefault(f"delay_{e.tag}", []).append(sig(raw.get(f"d_{e.tag}_{k}", math.nan)))
                out.setdefault(f"trans_{e.tag}", []).append(sig(raw.get(f"t_{e.tag}_{k}", math.nan)))
            out.setdefault(f"energy_{e.tag}", []).append(sig(energy))
            out.setdefault(f"cin_{e.tag}", []).append(sig(cin))
    return out


def leakage_values(raw: dict[str, float], info: CellInfo, corner: Corner) -> list[float]:
    vals = []
    for s in range(len(info.states)):
        p = 0.0
        for net in info.supplies:
            if net != "VSS":
                p += -corner.supply(net) * raw.get(f"i{net.lower()}_{s}", math.nan)
        vals.append(sig(p))
    return vals


def complete(values: dict[str, list[float]]) -> bool:
    return all(math.isfinite(v) for k, vs in values.items() if k.startswith(("delay", "trans"))
               for v in vs)
