"""Cell logic from a simulated truth table: Liberty function strings and the timing arcs they imply.

As in lctime, arcs are derived from the function: an input is related to an output under every
side-input state in which flipping that input flips the output.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass


State = tuple[tuple[str, int], ...]  # ((pin, value), ...) in input order


def states(inputs: tuple[str, ...]) -> list[dict[str, int]]:
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def when_string(state: dict[str, int]) -> str:
    """Liberty `when` for a side-input state, e.g. '!A1&A2'."""
    return "&".join(p if v else f"!{p}" for p, v in state.items())


def when_state(when: str) -> dict[str, int]:
    """{pin: 0/1} of a `when` written as a conjunction ('CLK&!D&Q'), as when_string writes them."""
    return {t.strip().lstrip("!"): int(not t.strip().startswith("!")) for t in when.split("&") if t.strip()}


def sdf_cond_string(state: dict[str, int]) -> str:
    return " && ".join(f"{p} == 1'b{v}" for p, v in state.items())


def function_string(inputs: tuple[str, ...], truth: dict[tuple[int, ...], int]) -> str:
    """Minimal sum of products (Quine-McCluskey, exact cover by brute force: cells have few inputs)."""
    n = len(inputs)
    ones = [m for m, v in truth.items() if v]
    if not ones:
        return "0"
    if len(ones) == 2 ** n:
        return "1"
    implicants = _prime_implicants(ones, n)
    cover = _minimum_cover(implicants, ones)
    terms = []
    for imp in sorted(cover, key=lambda t: [(x is None, x) for x in t]):
        lits = [inputs[i] if b else f"!{inputs[i]}" for i, b in enumerate(imp) if b is not None]
        terms.append("&".join(lits))
    if len(terms) == 1:
        return terms[0]
    return " | ".join(f"({t})" if "&" in t else t for t in terms)


def _prime_implicants(ones, n):
    current = {tuple(m) for m in ones}
    primes = set()
    while current:
        merged, used = set(), set()
        for a, b in itertools.combinations(current, 2):
            diff = [i for i in range(n) if a[i] != b[i]]
            if len(diff) == 1 and a[diff[0]] is not None and b[diff[0]] is not None:
                m = list(a)
                m[diff[0]] = None
                merged.add(tuple(m))
                used.update((a, b))
        primes |= current - used
        current = merged
    return list(primes)


def _covers(imp, m):
    return all(b is None or b == x for b, x in zip(imp, m))


def _minimum_cover(implicants, ones):
    for k in range(1, len(implicants) + 1):
        best = None
        for combo in itertools.combinations(implicants, k):
            if all(any(_covers(i, m) for i in combo) for m in ones):
                lits = sum(sum(b is not None for b in i) for i in combo)
                if best is None or lits < best[0]:
                    best = (lits, combo)
        if best:
            return best[1]
    return implicants


@dataclass(frozen=True)
class Sensitisation:
    """One way an input flips outputs: the related pin, the side-input state, and each output's sense."""
    related_pin: str
    side: State
    senses: tuple[tuple[str, str], ...]   # (output, 'positive_unate' | 'negative_unate')

    @property
    def side_dict(self) -> dict[str, int]:
        return dict(self.side)

    @property
    def tag(self) -> str:
        side = "_".join(f"{p}{v}" for p, v in self.side) or "none"
        return f"{self.related_pin}__{side}"


def sensitisations(inputs, outputs, truth: dict[str, dict[tuple[int, ...], int]]):
    """Arc sensitisations and the non-switching (hidden-power) states of every input.

    truth[output][input bits] -> 0/1. Returns (arcs, hidden) where hidden is a list of
    (pin, side State) in which toggling the pin switches no output.
    """
    arcs, hidden = [], []
    for k, pin in enumerate(inputs):
        others = [p for p in inputs if p != pin]
        for side_bits in itertools.product((0, 1), repeat=len(others)):
            side = tuple(zip(others, side_bits))
            low = _bits(inputs, dict(side, **{pin: 0}))
            high = _bits(inputs, dict(side, **{pin: 1}))
            senses = tuple((o, "positive_unate" if truth[o][high] else "negative_unate")
                           for o in outputs if truth[o][low] != truth[o][high])
            if senses:
                arcs.append(Sensitisation(pin, side, senses))
            else:
                hidden.append((pin, side))
    return arcs, hidden


def overall_sense(arcs: list[Sensitisation], output: str, pin: str) -> str:
    senses = {s for a in arcs if a.related_pin == pin for o, s in a.senses if o == output}
    return senses.pop() if len(senses) == 1 else "non_unate"


def _bits(inputs, values: dict[str, int]) -> tuple[int, ...]:
    return tuple(values[p] for p in inputs)


def evaluate(function: str, values: dict[str, int]) -> int:
    """Value of a Liberty function string ('!', "'", '&', '*', space, '|', '+', '^', parentheses, 0/1).
    A tie cell's constant function ("0", "1") reaches here as the number the parser made of it."""
    if isinstance(function, (int, float)):
        return int(function)
    tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[!'&*|+^()]", function)
    pos = 0

    def peek():
        return tokens[pos] if pos < len(tokens) else None

    def take():
        nonlocal pos
        pos += 1
        return tokens[pos - 1]

    def primary():
        tok = take()
        if tok == "!":
            v = 1 - primary()
        elif tok == "(":
            v = disjunction()
            if take() != ")":
                raise ValueError(f"unbalanced parentheses in '{function}'")
        elif tok in ("0", "1"):
            v = int(tok)
        elif tok in values:
            v = values[tok]
        else:
            raise ValueError(f"unknown pin '{tok}' in '{function}'")
        while peek() == "'":
            take()
            v = 1 - v
        return v

    def conjunction():
        v = primary()
        while peek() is not None and peek() not in ("|", "+", "^", ")"):
            if peek() in ("&", "*"):
                take()
            v &= primary()   # juxtaposition is AND too
        return v

    def exclusive():
        v = conjunction()
        while peek() == "^":
            take()
            v ^= conjunction()
        return v

    def disjunction():
        v = exclusive()
        while peek() in ("|", "+"):
            take()
            v |= exclusive()
        return v

    result = disjunction()
    if pos != len(tokens):
        raise ValueError(f"trailing tokens in '{function}'")
    return result
