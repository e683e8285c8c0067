"""Liberty boolean functions (``!A``, ``!((A1&A2)|B1)``, ``A B``, ``A'``, ``1``): parse once,
then evaluate, print as Verilog, and find unateness and sensitising conditions per arc.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass
from functools import lru_cache
from typing import Union

Node = Union["Var", "Const", "Not", "Op"]


@dataclass(frozen=True)
class Var:
    name: str


@dataclass(frozen=True)
class Const:
    value: int


@dataclass(frozen=True)
class Not:
    arg: Node


@dataclass(frozen=True)
class Op:
    op: str  # "&", "|", "^"
    args: tuple[Node, ...]


_TOKEN = re.compile(r"\s*([A-Za-z_][\w\[\]]*|[01]|[!'&*|+^()])")


def _tokens(text: str) -> list[str]:
    out, pos = [], 0
    text = text.strip()
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m:
            raise ValueError(f"bad function {text!r} at {pos}")
        # whitespace between two operands is an AND in Liberty
        tok = m.group(1)
        if out and text[pos:m.start(1)].strip() == "" and m.start(1) > pos:
            if _is_end(out[-1]) and _is_start(tok):
                out.append("&")
        out.append(tok)
        pos = m.end()
    return out


def _is_end(t: str) -> bool:
    return t not in "!&*|+^(" or t == "'"


def _is_start(t: str) -> bool:
    return t not in "&*|+^)'"


@lru_cache(maxsize=None)
def parse(text: str) -> Node:
    toks = _tokens(text)
    pos = 0

    def peek() -> str | None:
        return toks[pos] if pos < len(toks) else None

    def take() -> str:
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def expr(level: int) -> Node:
        ops = [("|", "+"), ("^",), ("&", "*")]
        if level == len(ops):
            return unary()
        args = [expr(level + 1)]
        while peek() in ops[level]:
            take()
            args.append(expr(level + 1))
        return args[0] if len(args) == 1 else Op(ops[level][0], tuple(args))

    def unary() -> Node:
        t = take()
        if t == "!":
            node: Node = Not(unary())
        elif t == "(":
            node = expr(0)
            if take() != ")":
                raise ValueError(f"unbalanced parentheses in {text!r}")
        elif t in ("0", "1"):
            node = Const(int(t))
        else:
            node = Var(t)
        while peek() == "'":
            take()
            node = Not(node)
        return node

    node = expr(0)
    if pos != len(toks):
        raise ValueError(f"trailing tokens in {text!r}")
    return node


def evaluate(node: Node, env: dict[str, int]) -> int:
    if isinstance(node, Var):
        return env[node.name]
    if isinstance(node, Const):
        return node.value
    if isinstance(node, Not):
        return 1 - evaluate(node.arg, env)
    vals = [evaluate(a, env) for a in node.args]
    if node.op == "&":
        return int(all(vals))
    if node.op == "|":
        return int(any(vals))
    return sum(vals) % 2


def support(node: Node) -> list[str]:
    if isinstance(node, Var):
        return [node.name]
    if isinstance(node, Const):
        return []
    if isinstance(node, Not):
        return support(node.arg)
    out: list[str] = []
    for a in node.args:
        out += [v for v in support(a) if v not in out]
    return out


def to_verilog(node: Node) -> str:
    if isinstance(node, Var):
        return node.name
    if isinstance(node, Const):
        return f"1'b{node.value}"
    if isinstance(node, Not):
        return f"~{to_verilog(node.arg)}" if isinstance(node.arg, Var) else f"~({to_verilog(node.arg)})"
    return "(" + f" {node.op} ".join(to_verilog(a) for a in node.args) + ")"


def unateness(text: str, pin: str, inputs: list[str]) -> str:
    """Liberty timing_sense of ``pin`` for the function ``text`` over ``inputs``."""
    node = parse(text)
    others = [i for i in inputs if i != pin]
    pos = neg = False
    for vals in itertools.product((0, 1), repeat=len(others)):
        env = dict(zip(others, vals))
        lo = evaluate(node, {**env, pin: 0})
        hi = evaluate(node, {**env, pin: 1})
        pos |= hi > lo
        neg |= hi < lo
    if pos and neg:
        return "non_unate"
    return "positive_unate" if pos else "negative_unate"


def sensitising(text: str, pin: str, inputs: list[str]) -> list[dict[str, int]]:
    """Side-input settings under which ``pin`` toggles the output (first one is used)."""
    node = parse(text)
    others = [i for i in inputs if i != pin]
    out = []
    for vals in itertools.product((0, 1), repeat=len(others)):
        env = dict(zip(others, vals))
        if evaluate(node, {**env, pin: 0}) != evaluate(node, {**env, pin: 1}):
            out.append(env)
    return out
