"""The full adder's single-input transitions and the matched-delay bench's walk through them.

A transition is (pin, edge, s1, s0): the pin that moves, its edge, and the levels of the other two
inputs in the order of others(pin). The walk is an Euler circuit of the successor graph, in which
transition p leads into t where p ends in the input state that t starts from: 24 transitions, each
with three predecessors, give 72 (predecessor, transition) pairs, and the circuit holds each once.
"""
PINS = ("a", "b", "ci")
EDGES = ("rise", "fall")


def others(pin):
    return [p for p in PINS if p != pin]


def transitions():
    """The 24 transitions in a fixed order: pin, then side levels, then edge."""
    return [(pin, edge, s1, s0) for pin in PINS for s1 in (0, 1) for s0 in (0, 1)
            for edge in EDGES]


def levels(t, after):
    """The input levels {a, b, ci} before (after=False) or after the transition."""
    pin, edge, s1, s0 = t
    n1, n0 = others(pin)
    up = (edge == "rise") == after
    return {pin: int(up), n1: s1, n0: s0}


def outputs(t):
    """The outputs the transition toggles: S always, CO where the side inputs differ."""
    return ["s", "co"] if t[2] != t[3] else ["s"]


def direction(t, out):
    """The output's edge: S follows the parity of the inputs after the edge; CO follows the
    input."""
    pin, edge, s1, s0 = t
    if out == "co":
        return edge
    after = 1 if edge == "rise" else 0
    return "rise" if after ^ s1 ^ s0 else "fall"


def name(t):
    pin, edge, s1, s0 = t
    n1, n0 = others(pin)
    return f"{pin}_{edge}_{n1}{s1}{n0}{s0}"


def tag(p, t):
    """A timed edge's name: the transition and the one before it."""
    return f"{name(t)}_after_{name(p)}"


def follows(p, t):
    """True where transition t can come right after p."""
    return levels(p, True) == levels(t, False)


def pairs():
    """Every (predecessor, transition) pair: 72."""
    ts = transitions()
    return [(p, t) for t in ts for p in ts if follows(p, t)]


def walk(first=("a", "rise", 0, 0)):
    """The Euler circuit from `first`, by Hierholzer's algorithm over successors in the fixed order
    of transitions(): 73 transitions, the last equal to the first."""
    succ = {t: [u for u in transitions() if follows(t, u)] for t in transitions()}
    used = {t: 0 for t in succ}
    stack, circuit = [first], []
    while stack:
        t = stack[-1]
        if used[t] < len(succ[t]):
            used[t] += 1
            stack.append(succ[t][used[t] - 1])
        else:
            circuit.append(stack.pop())
    return circuit[::-1]
