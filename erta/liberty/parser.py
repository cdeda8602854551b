"""Tokenizer and recursive-descent parser for Liberty text."""

from __future__ import annotations

import re
from pathlib import Path

from .model import Complex, Define, Group, LibertyError, Simple, table_values

# Whitespace, comments and backslash line ends between tokens
_SKIP = r'(?:[ \t\r\n\f\v]+|/\*.*?\*/|//[^\n]*|\\\r?\n)*'

# Strings may span lines only through a backslash before the line end
_STRING = r'"(?:[^"\\\n]|\\\r?\n|\\.)*"'

# Bare words: names, numbers, units and bus bits such as A[0] or D[3:0]
BARE_WORD = r'(?:[^\s"(){},;:\\/\[\]]|/(?![/*])|\[[^\]\s"(){},;]*\])+'

_TOKEN = re.compile(
    _SKIP
    + r'(?:(?P<string>' + _STRING + r')'
    + r'|(?P<word>' + BARE_WORD + r')'
    + r'|(?P<punct>[(){},;:])'
    + r'|(?P<end>\Z)'
    + r'|(?P<open_comment>/\*)'
    + r'|(?P<open_string>")'
    + r'|(?P<bad>.))',
    re.S,
)

_EOF = "eof"

# Real files nest about eight deep; the limit keeps us clear of Python's recursion limit
MAX_DEPTH = 100


def _location(text, position):
    line = text.count("\n", 0, position) + 1
    column = position - text.rfind("\n", 0, position)
    return line, column


class _Parser:
    def __init__(self, text, source, check_tables):
        self.text = text
        self.source = source
        self.check_tables = check_tables
        self.kinds = []
        self.values = []
        self.positions = []
        self.index = 0
        self.depth = 0

    def error(self, position, message):
        line, column = _location(self.text, position)
        return LibertyError(f"{self.source}:{line}:{column}: {message}")

    # Tokens

    def tokenize(self):
        kinds, values, positions = self.kinds, self.values, self.positions
        for match in _TOKEN.finditer(self.text):
            kind = match.lastgroup
            start = match.start(kind)
            if kind == "string":
                kinds.append("string")
                values.append(match.group(kind)[1:-1])
            elif kind == "word":
                kinds.append("word")
                values.append(match.group(kind))
            elif kind == "punct":
                token = match.group(kind)
                kinds.append(token)
                values.append(token)
            elif kind == "end":
                kinds.append(_EOF)
                values.append("")
                positions.append(start)
                return
            elif kind == "open_comment":
                raise self.error(start, "unterminated comment")
            elif kind == "open_string":
                raise self.error(start, "unterminated string")
            else:
                raise self.error(start, f"unexpected character {match.group(kind)!r}")
            positions.append(start)

    def end_of(self, index):
        """Position just after token index, where a missing token belongs."""
        position = self.positions[index]
        if self.kinds[index] == "string":
            return position + len(self.values[index]) + 2
        return position + len(self.values[index])

    def describe(self, index):
        kind = self.kinds[index]
        if kind == _EOF:
            return "end of file"
        if kind == "string":
            return f'string "{self.values[index][:40]}"'
        return repr(self.values[index])

    def expect_semicolon(self, name):
        index = self.index
        if self.kinds[index] == ";":
            self.index += 1
            return
        if self.kinds[index] == _EOF:
            raise self.error(self.positions[index], f"unexpected end of file, ';' missing after {name}")
        raise self.error(self.end_of(index - 1),
                         f"missing ';' after {name} (found {self.describe(index)})")

    # Grammar

    def parse(self):
        self.tokenize()
        if self.kinds[0] == _EOF:
            raise self.error(0, "empty file, no library group")

        top = self.statement()
        if not isinstance(top, Group):
            raise self.error(self.positions[0], "the file must start with a group such as library (name)")
        if self.kinds[self.index] != _EOF:
            raise self.error(self.positions[self.index],
                             f"unexpected {self.describe(self.index)} after the end of {top.kind} ({top.name})")
        return top

    def statement(self):
        kinds, values = self.kinds, self.values
        start = self.index
        if kinds[start] != "word":
            raise self.error(self.positions[start],
                             f"expected an attribute or group name, found {self.describe(start)}")
        name = values[start]
        self.index += 1
        kind = kinds[self.index]

        # Simple attribute
        if kind == ":":
            self.index += 1
            index = self.index
            if kinds[index] not in ("word", "string"):
                if kinds[index] == _EOF:
                    raise self.error(self.positions[index], "unexpected end of file, value expected")
                raise self.error(self.positions[index],
                                 f"value of {name} expected, found {self.describe(index)}")
            self.index += 1
            self.expect_semicolon(name)
            return Simple(name, values[index], kinds[index] == "string")

        if kind != "(":
            if kind == _EOF:
                raise self.error(self.positions[self.index], "unexpected end of file")
            raise self.error(self.positions[self.index],
                             f"expected ':' or '(' after {name}, found {self.describe(self.index)}")

        # Argument list
        self.index += 1
        items, quoted = [], []
        if kinds[self.index] != ")":
            while True:
                index = self.index
                if kinds[index] not in ("word", "string"):
                    if kinds[index] == _EOF:
                        raise self.error(self.positions[index], "unexpected end of file in an argument list")
                    raise self.error(self.positions[index],
                                     f"argument of {name} expected, found {self.describe(index)}")
                items.append(values[index])
                quoted.append(kinds[index] == "string")
                self.index += 1
                if kinds[self.index] == ",":
                    self.index += 1
                    continue
                if kinds[self.index] == ")":
                    break
                if kinds[self.index] == _EOF:
                    raise self.error(self.positions[self.index], "unexpected end of file in an argument list")
                raise self.error(self.positions[self.index],
                                 f"expected ',' or ')' in the arguments of {name}, "
                                 f"found {self.describe(self.index)}")
        self.index += 1

        if kinds[self.index] == "{":
            return self.group_body(name, items, quoted, start)

        self.expect_semicolon(name)
        if name == "define":
            return Define(items)
        return Complex(name, items, quoted)

    def group_body(self, kind, args, quoted, start):
        self.depth += 1
        if self.depth > MAX_DEPTH:
            raise self.error(self.positions[start], f"groups nested deeper than {MAX_DEPTH}")
        group = Group(kind, args)
        group.args_quoted = quoted
        group.source = self.source
        self.index += 1

        kinds = self.kinds
        entries = group.entries
        while True:
            token = kinds[self.index]
            if token == "}":
                self.index += 1
                break
            if token == _EOF:
                label = f"{kind} ({', '.join(args)})"
                line, column = _location(self.text, self.positions[start])
                raise self.error(self.positions[self.index],
                                 f"unclosed group {label} opened at line {line}, column {column}")
            entries.append(self.statement())

        if self.check_tables:
            self.check_table(group, start)
        self.depth -= 1
        return group

    def check_table(self, group, start):
        has_values = has_index = False
        for entry in group.entries:
            if isinstance(entry, Complex):
                if entry.name == "values":
                    has_values = True
                elif entry.name == "index_1":
                    has_index = True
        if has_values and has_index:
            try:
                table_values(group)
            except LibertyError as problem:
                raise self.error(self.positions[start], str(problem)) from None


def parse_text(text: str, source: str = "<text>", check_tables: bool = True) -> Group:
    if not isinstance(text, str):
        raise LibertyError(f"{source}: Liberty text must be str, not {type(text).__name__}")
    zero = text.find("\0")
    if zero >= 0:
        line, column = _location(text, zero)
        raise LibertyError(f"{source}:{line}:{column}: binary content (NUL byte)")
    if text.startswith("\ufeff"):
        text = text[1:]
    return _Parser(text, source, check_tables).parse()


def parse_file(path, check_tables: bool = True) -> Group:
    path = Path(path)
    source = str(path)
    try:
        data = path.read_bytes()
    except OSError as problem:
        raise LibertyError(f"{source}: cannot read: {problem.strerror or problem}") from None

    # Binary checks on the raw bytes so that the location counts bytes
    zero = data.find(b"\0")
    if zero >= 0:
        line = data.count(b"\n", 0, zero) + 1
        column = zero - data.rfind(b"\n", 0, zero)
        raise LibertyError(f"{source}:{line}:{column}: binary content (NUL byte)")
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as problem:
        line = data.count(b"\n", 0, problem.start) + 1
        column = problem.start - data.rfind(b"\n", 0, problem.start)
        raise LibertyError(f"{source}:{line}:{column}: binary content (not UTF-8)") from None

    return parse_text(text, source, check_tables)
