"""Arcs of a dual-rail cell in static mode: which input pair moves which output rails."""

from dataclasses import dataclass

from pulse_rails import logic


class ArcError(Exception):
    pass


@dataclass(frozen=True)
class Edge:
    """The true rail of one input pair switching, with the other inputs held."""

    pair: str
    rising: bool
    side: tuple  # (input, value) of every other input pair

    def state(self, cell, after):
        values = dict(self.side)
        values[self.pair] = int(self.rising == after)
        return tuple(values[name] for name in cell.inputs)


def rails(outputs):
    return [f"{output}{suffix}" for output in outputs for suffix in ("", "_N")]


def switching(cell, edge):
    """{output rail: True if it rises} for every rail that the edge moves."""
    before = logic.outputs(cell, edge.state(cell, after=False))
    after = logic.outputs(cell, edge.state(cell, after=True))
    moved = {}
    for output in cell.outputs:
        if before[output] != after[output]:
            moved[output] = bool(after[output])
            moved[f"{output}_N"] = not after[output]
    return moved


def side_states(cell, pair, output):
    """Every holding of the other inputs in which the pair moves the output."""
    if pair not in cell.inputs:
        raise ArcError(f"{cell.name} has no input pair {pair}")
    if output not in cell.outputs:
        raise ArcError(f"{cell.name} has no output {output}")
    others = [name for name in cell.inputs if name != pair]
    found = []
    for state in logic.states(cell):
        values = dict(zip(cell.inputs, state))
        if values[pair]:
            continue
        side = tuple((name, values[name]) for name in others)
        if output in switching(cell, Edge(pair, True, side)):
            found.append(side)
    return found


def sense(cell, pair, output):
    """Liberty timing sense of the true output against the true rail of the pair."""
    senses = set()
    for side in side_states(cell, pair, output):
        senses.add("positive_unate" if switching(cell, Edge(pair, True, side))[output] else "negative_unate")
    if not senses:
        raise ArcError(f"{cell.name}: {pair} never moves {output}")
    return senses.pop() if len(senses) == 1 else "non_unate"


def complement_sense(value):
    return {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}.get(value, value)


def slowest(delays):
    """The side state with the longest delay; delays maps a side state to seconds.

    Ties go to the side state listed first, so that a rerun picks the same one.
    """
    if not delays:
        raise ArcError("no side state was measured")
    best = None
    for side, delay in delays.items():
        if delay is None or delay != delay or delay <= 0:
            raise ArcError(f"side state {side} has no positive delay ({delay!r})")
        if best is None or delay > delays[best]:
            best = side
    return best


def slowest_each(delays):
    """For each table point, the side state with the longest delay there.

    delays maps a side state to its delays in seconds, one for each point in the same
    order. Ties go to the side state listed first, as in slowest().
    """
    if not delays:
        raise ArcError("no side state was measured")
    counts = {len(values) for values in delays.values()}
    if len(counts) != 1:
        raise ArcError(f"side states were measured at different numbers of points ({sorted(counts)})")
    count = counts.pop()
    if not count:
        raise ArcError("no table point was measured")
    return [slowest({side: values[index] for side, values in delays.items()}) for index in range(count)]
