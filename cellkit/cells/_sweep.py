"""The declared parameter space of a cell type, as the library sweep draws it.

A cell module describes its space once, in ``pick(pk: Picker) -> PARAMS``: it asks the
picker for every parameter in the order the ranges depend on each other (flavour and domain
first, then the ring width, then what the ring leaves for the devices), with the declared
range of each. The picker answers with a uniform random value on the parameter's grid, or
with one end of the range where the caller pins it. From that one description come

* ``random_set``: every parameter drawn over its whole declared range, jointly (a set the
  generator refuses, e.g. too wide for a VDDL cell, is drawn again);
* ``corners``: per combination of the module's ``CHOICES`` (flavour, domain ...), every
  numeric parameter at its low end, and every one at its high end; where the all-high
  corner is refused (a VDDL cell's width limit), the nearest sets that are not: each
  parameter in turn backed off from its high end, one step at a time, until the set fits
  (where none alone can, all together by one share of their ranges);
* ``ends``: per combination of ``CHOICES``, every numeric parameter at each of its ends in
  turn, the others random.

Counts bound every loop (``TRIES`` draws), never time; the module name starts with an
underscore, so the registry does not take it for a cell type.
"""
from __future__ import annotations

import itertools
import math
import random
from typing import Any, Callable, Sequence

from .. import tech
from ..primitives import ParameterError

TRIES = 1000  # draws for one valid set before a pinned end counts as unreachable
LOW, HIGH = 0, 1


class Unreachable(ParameterError):
    """A pinned value outside its range (a back-off that ran past the other end)."""


class Picker:
    """Answers a cell module's ``pick`` with random values or pinned range ends.

    ``fixed``: enumerated parameters given their value; ``pins``: numeric name -> (end,
    steps inward from that end); ``default_end``: the end of every numeric parameter not
    pinned (None: random), ``inward`` of its range away from that end (0: at the end)."""

    def __init__(self, rng: random.Random, fixed: dict[str, Any] | None = None,
                 pins: dict[str, tuple[int, int]] | None = None,
                 default_end: int | None = None, inward: float = 0.0) -> None:
        self.rng = rng
        self.fixed = fixed or {}
        self.pins = pins or {}
        self.default_end = default_end
        self.inward = inward
        self.numeric: list[str] = []  # numeric parameters asked for, in order

    def choice(self, name: str, options: Sequence[Any]) -> Any:
        if name in self.fixed:
            return self.fixed[name]
        return self.rng.choice(list(options))

    def num(self, name: str, low: float, high: float, multiple: int = 1) -> float:
        """A value on ``multiple`` manufacturing grids in [low, high]."""
        grid = tech.rule("grid") * multiple
        k = self._index(name, math.ceil(low / grid - 1e-6), math.floor(high / grid + 1e-6))
        return round(k * grid, 6)

    def int(self, name: str, low: int, high: int, step: int = 1) -> int:
        """An integer multiple of ``step`` in [low, high]."""
        return self._index(name, -(-low // step), high // step) * step

    def _index(self, name: str, lo: int, hi: int) -> int:
        self.numeric.append(name)
        if hi < lo:
            raise ParameterError(f"{name}: empty range")
        pin = self.pins.get(name)
        if pin is None and self.default_end is not None:
            pin = (self.default_end, round(self.inward * (hi - lo)))
        if pin is None:
            return self.rng.randint(lo, hi)
        end, inward = pin
        k = lo + inward if end == LOW else hi - inward
        if not lo <= k <= hi:
            raise Unreachable(f"{name}: {inward} steps from its end leave the range")
        return k


Pick = Callable[[Picker], Any]
Check = Callable[[Any], Any]


def valid(check: Check, p: Any) -> bool:
    """Whether the generator takes ``p`` (``check`` raises ParameterError when it does not)."""
    try:
        check(p)
        return True
    except ParameterError:
        return False


def random_set(pick: Pick, check: Check, rng: random.Random) -> Any:
    """Every parameter uniform over its declared range, jointly; drawn again while refused."""
    for _ in range(TRIES):
        p = pick(Picker(rng))
        if valid(check, p):
            return p
    raise ParameterError(f"no valid set in {TRIES} draws")


def combos(choices: dict[str, Sequence[Any]]) -> list[dict[str, Any]]:
    """Every combination of the enumerated parameters (one empty one if there are none)."""
    return [dict(zip(choices, values)) for values in itertools.product(*choices.values())]


def numeric_names(pick: Pick) -> list[str]:
    """The numeric parameters ``pick`` asks for."""
    pk = Picker(random.Random(0), default_end=LOW)
    pick(pk)
    return list(dict.fromkeys(pk.numeric))


# a refused corner with no single parameter to back off: all of them together, in this many
# equal steps of their ranges towards the other corner
JOINT_STEPS = 100


def corners(pick: Pick, check: Check, choices: dict[str, Sequence[Any]]) -> list[Any]:
    """All-low and all-high sets per combination of ``choices``; a refused corner is replaced
    by the sets that back off one parameter at a time from it until the generator takes them,
    or, where no single parameter can, by the set that backs off all of them together by the
    same share of their ranges, the least that the generator takes."""
    rng = random.Random(0)  # only for what a pick draws besides the ranges (header bias codes)
    names = numeric_names(pick)
    out: list[Any] = []
    for fixed in combos(choices):
        for end in (LOW, HIGH):
            p = pick(Picker(rng, fixed, default_end=end))
            if valid(check, p):
                out.append(p)
                continue
            found = 0
            for name in names:
                for steps in itertools.count(1):
                    try:
                        q = pick(Picker(rng, fixed, {name: (end, steps)}, default_end=end))
                    except Unreachable:
                        break  # this parameter alone cannot make the corner fit
                    if valid(check, q):
                        out.append(q)
                        found += 1
                        break
            for k in range(1, JOINT_STEPS + 1) if not found else ():
                q = pick(Picker(rng, fixed, default_end=end, inward=k / JOINT_STEPS))
                if valid(check, q):
                    out.append(q)
                    break
            else:
                if not found:
                    raise ParameterError(f"no corner of {fixed} at the {('low', 'high')[end]} "
                                         "end that the generator takes")
    return out


def ends(pick: Pick, check: Check, choices: dict[str, Sequence[Any]],
         rng: random.Random) -> list[Any]:
    """Per combination of ``choices``: each numeric parameter at each end, the rest random."""
    out: list[Any] = []
    for fixed in combos(choices):
        for name in numeric_names(pick):
            for end in (LOW, HIGH):
                for _ in range(TRIES):
                    p = pick(Picker(rng, fixed, {name: (end, 0)}))
                    if valid(check, p):
                        out.append(p)
                        break
                else:
                    raise ParameterError(f"{name} at its {('low', 'high')[end]} end with "
                                         f"{fixed}: no valid set in {TRIES} draws")
    return out
