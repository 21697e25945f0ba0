"""Static values of the cells' Verilog functions."""

import itertools
import re


class LogicError(Exception):
    pass


TOKEN = re.compile(r"\s*(1'b[01]|[01]|[A-Za-z_]\w*|~\^|\^~|&&|\|\||[!~&|^?:()])")
# Verilog's binary operators on single bits, tightest first
PRECEDENCE = (("&",), ("^", "~^", "^~"), ("|",), ("&&",), ("||",))
OPERATORS = {
    "&": lambda a, b: a & b, "&&": lambda a, b: a & b,
    "|": lambda a, b: a | b, "||": lambda a, b: a | b,
    "^": lambda a, b: a ^ b, "~^": lambda a, b: 1 - (a ^ b), "^~": lambda a, b: 1 - (a ^ b),
}


def evaluate(expression, values):
    """Value (0 or 1) of a Verilog expression of single-bit inputs."""
    tokens, position = [], 0
    expression = expression.strip()
    while position < len(expression):
        match = TOKEN.match(expression, position)
        if not match:
            raise LogicError(f"cannot read {expression!r} at {expression[position:]!r}")
        tokens.append(match.group(1))
        position = match.end()
    tokens.append("")

    index = 0

    def peek():
        return tokens[index]

    def take(expected=None):
        nonlocal index
        token = tokens[index]
        if expected is not None and token != expected:
            raise LogicError(f"{expression!r}: expected {expected!r}, found {token or 'the end'!r}")
        index += 1
        return token

    def primary():
        token = take()
        if token in ("!", "~"):
            return 1 - primary()
        if token == "(":
            value = ternary()
            take(")")
            return value
        if token in ("0", "1'b0"):
            return 0
        if token in ("1", "1'b1"):
            return 1
        if token in values:
            return values[token]
        raise LogicError(f"{expression!r}: {token or 'the end'!r} is not an input of the cell")

    def binary(depth):
        if depth < 0:
            return primary()
        value = binary(depth - 1)
        while peek() in PRECEDENCE[depth]:
            operator = take()
            value = OPERATORS[operator](value, binary(depth - 1))
        return value

    def ternary():
        condition = binary(len(PRECEDENCE) - 1)
        if peek() != "?":
            return condition
        take("?")
        high = ternary()
        take(":")
        low = ternary()
        return high if condition else low

    result = ternary()
    if peek():
        raise LogicError(f"{expression!r}: unexpected {peek()!r}")
    return result


def states(cell):
    """Every legal input state, as a tuple of true-rail values in the order of cell.inputs."""
    return list(itertools.product((0, 1), repeat=len(cell.inputs)))


def outputs(cell, state):
    """{true output: value} of the cell in an input state."""
    values = dict(zip(cell.inputs, state))
    return {output: evaluate(expression, values) for output, expression in cell.outputs.items()}
