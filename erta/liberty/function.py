"""Liberty function expressions: parse and evaluate."""

import itertools
import re

TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][\w\[\]\.]*)|(?P<const>[01])|(?P<op>[!'&*|+^()]))")


class FunctionError(ValueError):
    pass


def _tokens(text):
    position, found = 0, []
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise FunctionError(f"function {text!r}: cannot read at column {position + 1}")
        kind = match.lastgroup
        found.append((kind, match.group(kind)))
        position = match.end()
    return found


class Function:
    """A parsed function, evaluated on {pin: 0 or 1}."""

    def __init__(self, text):
        self.text = text
        self._tokens = _tokens(text)
        self._at = 0
        if not self._tokens:
            raise FunctionError("empty function")
        self.tree = self._or()
        if self._at != len(self._tokens):
            raise FunctionError(f"function {text!r}: unexpected {self._tokens[self._at][1]!r}")
        self.pins = sorted(_names(self.tree))

    # recursive descent
    def _peek(self):
        return self._tokens[self._at] if self._at < len(self._tokens) else (None, None)

    def _take(self):
        token = self._peek()
        self._at += 1
        return token

    def _or(self):
        node = self._and()
        while self._peek()[1] in ("|", "+"):
            self._take()
            node = ("or", node, self._and())
        return node

    def _and(self):
        node = self._xor()
        while True:
            kind, value = self._peek()
            if value in ("&", "*"):
                self._take()
            elif not (kind in ("name", "const") or value in ("!", "(")):
                return node
            node = ("and", node, self._xor())

    def _xor(self):
        node = self._unary()
        while self._peek()[1] == "^":
            self._take()
            node = ("xor", node, self._unary())
        return node

    def _unary(self):
        kind, value = self._take()
        if value == "!":
            node = ("not", self._unary())
        elif value == "(":
            node = self._or()
            if self._take()[1] != ")":
                raise FunctionError(f"function {self.text!r}: unclosed parenthesis")
        elif kind == "name":
            node = ("pin", value)
        elif kind == "const":
            node = ("const", int(value))
        else:
            raise FunctionError(f"function {self.text!r}: unexpected {value!r}")
        while self._peek()[1] == "'":
            self._take()
            node = ("not", node)
        return node

    def __call__(self, levels):
        return _evaluate(self.tree, levels)


def _names(node):
    if node[0] == "pin":
        return {node[1]}
    if node[0] == "const":
        return set()
    return set().union(*(_names(child) for child in node[1:]))


def _evaluate(node, levels):
    kind = node[0]
    if kind == "pin":
        if node[1] not in levels:
            raise FunctionError(f"no level given for pin {node[1]}")
        return int(levels[node[1]])
    if kind == "const":
        return node[1]
    if kind == "not":
        return 1 - _evaluate(node[1], levels)
    left, right = _evaluate(node[1], levels), _evaluate(node[2], levels)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def vectors(pins):
    """Every assignment of the pins, in binary order with the first pin most significant."""
    for bits in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, bits))

