"""Liberty function evaluator."""

import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([01])|(.))")


class FunctionError(ValueError):
    """A Liberty function that cannot be read."""


def tokens(text):
    position = 0
    result = []
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            break
        name, constant, symbol = match.groups()
        if symbol is not None and symbol not in "!&|^()*+'":
            raise FunctionError(f"unexpected '{symbol}' in function {text!r}")
        result.append(name or constant or symbol)
        position = match.end()
    return result


def evaluate(text, values):
    """Evaluate a Liberty function with !, ', &, *, |, +, ^ and brackets on 0 and 1."""
    items = tokens(text)
    position = 0

    def peek():
        return items[position] if position < len(items) else None

    def take():
        nonlocal position
        position += 1
        return items[position - 1]

    def primary():
        item = take() if peek() is not None else None
        if item is None:
            raise FunctionError(f"function {text!r} ends early")
        if item == "!":
            value = 1 - primary()
        elif item == "(":
            value = either()
            if peek() != ")":
                raise FunctionError(f"unbalanced bracket in {text!r}")
            if take() != ")":
                raise FunctionError(f"unbalanced bracket in {text!r}")
        elif item in ("0", "1"):
            value = int(item)
        elif item in values:
            value = int(values[item])
        else:
            raise FunctionError(f"function {text!r} names {item!r}, which has no value")
        while peek() == "'":
            take()
            value = 1 - value
        return value

    def both():
        value = primary()
        while peek() in ("&", "*"):
            take()
            value &= primary()
        return value

    def exclusive():
        value = both()
        while peek() == "^":
            take()
            value ^= both()
        return value

    def either():
        value = exclusive()
        while peek() in ("|", "+"):
            take()
            value |= exclusive()
        return value

    result = either()
    if position != len(items):
        raise FunctionError(f"unexpected {items[position]!r} in function {text!r}")
    return result
