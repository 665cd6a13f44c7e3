"""Boolean functions as truth tables over named variables, written and read in Liberty syntax.

A function is the set of its true minterms over an ordered tuple of variables. Liberty strings
(`!A * B + C`, `(A & B) | !C`, `A'`) are parsed to functions so that two `when` or `function` strings
compare by meaning, not spelling. Sums of products are written minimised (Quine–McCluskey).
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass


@dataclass(frozen=True)
class Function:
    variables: tuple[str, ...]
    minterms: frozenset[int]          # bit i of a minterm is variables[i]

    @classmethod
    def from_callable(cls, variables, f) -> "Function":
        variables = tuple(variables)
        return cls(variables, frozenset(m for m in range(1 << len(variables))
                                        if f({v: (m >> i) & 1 for i, v in enumerate(variables)})))

    @classmethod
    def constant(cls, value: bool, variables=()) -> "Function":
        return cls.from_callable(variables, lambda _: value)

    def value(self, assignment: dict[str, int]) -> int:
        m = sum(assignment[v] << i for i, v in enumerate(self.variables))
        return int(m in self.minterms)

    def over(self, variables) -> "Function":
        """The same function over a larger (or reordered) variable set."""
        missing = set(self.variables) - set(variables)
        if missing:
            raise ValueError(f"cannot drop variables {sorted(missing)} the function depends on")
        return Function.from_callable(variables, lambda a: self.value(a))

    def equivalent(self, other: "Function") -> bool:
        names = tuple(sorted(set(self.variables) | set(other.variables)))
        return self.over(names).minterms == other.over(names).minterms

    def support(self) -> tuple[str, ...]:
        """Variables the function really depends on."""
        out = []
        for i, v in enumerate(self.variables):
            if any((m ^ (1 << i)) not in self.minterms for m in self.minterms):
                out.append(v)
        return tuple(out)

    def is_constant(self) -> bool:
        return not self.minterms or len(self.minterms) == 1 << len(self.variables)

    def sop(self) -> str:
        """Minimised sum of products in Liberty syntax, products in parentheses: `(A * !B) + (C)`."""
        if not self.minterms:
            return "0"
        if len(self.minterms) == 1 << len(self.variables):
            return "1"
        cubes = _minimum_cover(len(self.variables), self.minterms)
        terms = []
        for cube in sorted(cubes, key=lambda c: _cube_key(c, len(self.variables))):
            lits = [(v if bit == "1" else "!" + v) for v, bit in zip(self.variables, cube) if bit != "-"]
            terms.append(" * ".join(lits))
        if len(terms) == 1:
            return terms[0]
        return " + ".join(f"({t})" for t in terms)


def _cube_key(cube: str, n: int):
    return (cube.count("-"), [("1", "0", "-").index(b) for b in cube])


def _minimum_cover(n: int, minterms: frozenset[int]) -> list[str]:
    """Prime implicants (as '01-' strings, variable i at position i) and a small cover of them."""
    def to_cube(m):
        return "".join("1" if (m >> i) & 1 else "0" for i in range(n))

    current = {to_cube(m) for m in minterms}
    primes: set[str] = set()
    while current:
        merged, used = set(), set()
        for a, b in itertools.combinations(sorted(current), 2):
            diff = [i for i in range(n) if a[i] != b[i]]
            if len(diff) == 1 and "-" not in (a[diff[0]], b[diff[0]]):
                merged.add(a[:diff[0]] + "-" + a[diff[0] + 1:])
                used.update((a, b))
        primes |= current - used
        current = merged

    def covers(cube, m):
        return all(b == "-" or int(b) == (m >> i) & 1 for i, b in enumerate(cube))

    remaining = set(minterms)
    chosen: list[str] = []
    # essential primes first, then greedy by coverage (exact enough for the few inputs of a cell)
    for m in sorted(minterms):
        covering = [p for p in primes if covers(p, m)]
        if len(covering) == 1 and covering[0] not in chosen:
            chosen.append(covering[0])
    for p in chosen:
        remaining -= {m for m in remaining if covers(p, m)}
    while remaining:
        best = max(sorted(primes), key=lambda p: (sum(covers(p, m) for m in remaining), p.count("-")))
        chosen.append(best)
        remaining -= {m for m in remaining if covers(best, m)}
    return chosen


# --- Liberty expression parser -------------------------------------------------------------------
_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][\w\[\]\.]*)|(?P<const>[01])|(?P<op>[!()*&|+^']))")


class ExpressionError(ValueError):
    pass


def parse(text: str, variables: tuple[str, ...] | None = None) -> Function:
    """A Liberty Boolean expression as a Function (over `variables`, else over the names it uses)."""
    tokens = _tokens(text)
    names = variables or tuple(sorted({t for k, t in tokens if k == "name"}))
    pos = 0

    def peek():
        return tokens[pos] if pos < len(tokens) else (None, None)

    def take():
        nonlocal pos
        pos += 1
        return tokens[pos - 1]

    def expr_or():
        left = expr_xor()
        while peek()[1] in ("+", "|"):
            take()
            right = expr_xor()
            left = (lambda l, r: lambda a: l(a) or r(a))(left, right)
        return left

    def expr_xor():
        left = expr_and()
        while peek()[1] == "^":
            take()
            right = expr_and()
            left = (lambda l, r: lambda a: bool(l(a)) != bool(r(a)))(left, right)
        return left

    def expr_and():
        left = expr_not()
        while peek()[1] in ("*", "&") or peek()[0] in ("name", "const") or peek()[1] in ("(", "!"):
            if peek()[1] in ("*", "&"):
                take()
            right = expr_not()
            left = (lambda l, r: lambda a: l(a) and r(a))(left, right)
        return left

    def expr_not():
        if peek()[1] == "!":
            take()
            inner = expr_not()
            return lambda a: not inner(a)
        atom = expr_atom()
        while peek()[1] == "'":
            take()
            atom = (lambda x: lambda a: not x(a))(atom)
        return atom

    def expr_atom():
        kind, tok = take() if pos < len(tokens) else (None, None)
        if kind == "name":
            if tok not in names:
                raise ExpressionError(f"{text!r}: unknown variable {tok}")
            return lambda a: bool(a[tok])
        if kind == "const":
            return lambda a, v=tok == "1": v
        if tok == "(":
            inner = expr_or()
            if peek()[1] != ")":
                raise ExpressionError(f"{text!r}: missing )")
            take()
            return inner
        raise ExpressionError(f"{text!r}: unexpected {tok!r}" if tok is not None else f"{text!r}: ends too soon")

    f = expr_or()
    if pos != len(tokens):
        raise ExpressionError(f"{text!r}: unexpected {tokens[pos][1]!r}")
    return Function.from_callable(names, lambda a: bool(f(a)))


def _tokens(text: str) -> list[tuple[str, str]]:
    text = text.strip().strip('"')
    out, pos = [], 0
    while pos < len(text):
        if text[pos].isspace():
            pos += 1
            continue
        m = _TOKEN.match(text, pos)
        if not m or m.end() == pos:
            raise ExpressionError(f"{text!r}: cannot read at {text[pos:]!r}")
        kind = m.lastgroup
        out.append((kind, m.group(kind)))
        pos = m.end()
    return out
