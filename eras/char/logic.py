"""Liberty function strings (``!A``, ``A&B``, ``(A*B)+C``, ``A^B``): evaluation, arcs, Verilog.

Grammar (Liberty): ``!`` or postfix ``'`` = not, ``&``/``*``/juxtaposition = and, ``|``/``+`` = or,
``^`` = xor, parentheses, constants 0/1; XOR binds tighter than AND (``A&B^C`` is ``A&(B^C)``).
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass

_TOK = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[!&*|+^()'])")


def _tokens(expr: str) -> list[str]:
    toks, pos = [], 0
    expr = expr.strip()
    while pos < len(expr):
        m = _TOK.match(expr, pos)
        if not m:
            raise ValueError(f"bad character in function '{expr}' at {pos}")
        toks.append(m.group(1))
        pos = m.end()
    return toks


class _Parser:
    """Recursive descent into a nested tuple tree: ('or'|'and'|'xor', a, b), ('not', a), ('var', n), ('const', v)."""

    def __init__(self, expr: str):
        self.t = _tokens(expr)
        self.i = 0
        self.expr = expr

    def peek(self):
        return self.t[self.i] if self.i < len(self.t) else None

    def take(self):
        tok = self.peek()
        self.i += 1
        return tok

    def parse(self):
        node = self.or_()
        if self.peek() is not None:
            raise ValueError(f"trailing '{self.peek()}' in function '{self.expr}'")
        return node

    # Precedence (Liberty reference manual, and OpenSTA): inversion, then XOR, then AND, then OR.
    def or_(self):
        node = self.and_()
        while self.peek() in ("|", "+"):
            self.take()
            node = ("or", node, self.and_())
        return node

    def and_(self):
        node = self.xor()
        while self.peek() in ("&", "*") or (self.peek() is not None and self.peek() not in ("|", "+", "^", ")")):
            if self.peek() in ("&", "*"):
                self.take()
            node = ("and", node, self.xor())
        return node

    def xor(self):
        node = self.unary()
        while self.peek() == "^":
            self.take()
            node = ("xor", node, self.unary())
        return node

    def unary(self):
        if self.peek() == "!":
            self.take()
            node = ("not", self.unary())
        else:
            node = self.atom()
        while self.peek() == "'":
            self.take()
            node = ("not", node)
        return node

    def atom(self):
        tok = self.take()
        if tok is None:
            raise ValueError(f"function '{self.expr}' ends early")
        if tok == "(":
            node = self.or_()
            if self.take() != ")":
                raise ValueError(f"missing ')' in function '{self.expr}'")
            return node
        if tok in ("0", "1"):
            return ("const", int(tok))
        if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_\[\]]*", tok):
            return ("var", tok)
        raise ValueError(f"unexpected '{tok}' in function '{self.expr}'")


def parse(expr: str):
    return _Parser(expr).parse()


def evaluate(tree, values: dict[str, int]) -> int:
    op = tree[0]
    if op == "var":
        return int(values[tree[1]])
    if op == "const":
        return tree[1]
    if op == "not":
        return 1 - evaluate(tree[1], values)
    a, b = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": a & b, "or": a | b, "xor": a ^ b}[op]


def variables(tree) -> set[str]:
    if tree[0] == "var":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(variables(t) for t in tree[1:]))


def to_verilog(tree) -> str:
    op = tree[0]
    if op == "var":
        return tree[1]
    if op == "const":
        return f"1'b{tree[1]}"
    if op == "not":
        return f"~{to_verilog(tree[1])}" if tree[1][0] in ("var", "const") else f"~({to_verilog(tree[1])})"
    sym = {"and": "&", "or": "|", "xor": "^"}[op]
    return f"({to_verilog(tree[1])} {sym} {to_verilog(tree[2])})"


@dataclass(frozen=True)
class Arc:
    """One timing arc: ``related`` input toggles while the other inputs sit at ``side`` (name -> 0/1)."""
    output: str
    related: str
    sense: str                    # positive_unate | negative_unate
    side: tuple[tuple[str, int], ...]
    when: str | None              # Liberty 'when' if the arc needs side conditions, else None

    @property
    def side_dict(self) -> dict[str, int]:
        return dict(self.side)


def states(inputs: list[str]):
    """Every input assignment, in binary order (first input most significant)."""
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        yield dict(zip(inputs, bits))


def when_string(assign: dict[str, int]) -> str:
    return "&".join(n if v else f"!{n}" for n, v in assign.items())


def arcs(inputs: list[str], functions: dict[str, str]) -> list[Arc]:
    """Timing arcs of a combinational cell: for each output and input, every side-input state under
    which toggling the input toggles the output.  One state -> a plain arc; several -> one arc per
    state with a ``when``.  A non-unate arc gets both senses as separate conditional arcs."""
    out = []
    for o, fn in functions.items():
        tree = parse(fn)
        unknown = variables(tree) - set(inputs)
        if unknown:
            raise ValueError(f"function of {o} uses {sorted(unknown)}, which are not inputs")
        for rel in inputs:
            # side conditions ('when') only on inputs the function depends on (a macro output of
            # one row needs none on another row's input); the others are still held, at 0, so no
            # input of the simulated circuit floats
            others = [i for i in inputs if i != rel and i in variables(tree)]
            idle = {i: 0 for i in inputs if i != rel and i not in others}
            found = []
            for side in states(others):
                lo = evaluate(tree, {**side, rel: 0})
                hi = evaluate(tree, {**side, rel: 1})
                if lo != hi:
                    found.append((side, "positive_unate" if hi else "negative_unate"))
            for side, sense in found:
                when = when_string(side) if len(found) > 1 and side else None
                out.append(Arc(o, rel, sense, tuple({**side, **idle}.items()), when))
    return out


def transition_vectors(inputs: list[str]) -> list[dict[str, int]]:
    """A vector sequence that contains every single-input transition (each input rising and
    falling under every state of the other inputs)."""
    seq: list[dict[str, int]] = []
    for st in states(inputs):
        for i in inputs:
            if st[i]:
                continue
            lo = dict(st)
            hi = {**st, i: 1}
            seq += [lo, hi, lo]
    if not seq:
        seq = [{}]
    # drop consecutive duplicates
    out = [seq[0]]
    for v in seq[1:]:
        if v != out[-1]:
            out.append(v)
    return out
