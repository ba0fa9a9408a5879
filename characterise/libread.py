"""Strict reader of Liberty group and attribute syntax.

The text is cut into tokens (words, quoted strings, punctuation) after comments
and backslash continuations are dropped, and a recursive parser builds groups
that keep their attributes and subgroups in file order with line numbers.
Anything outside the grammar stops the read with the file and line.
"""

import math
import re
from dataclasses import dataclass, field


class LibertyError(Exception):
    def __init__(self, path, line, message):
        location = f"{path}:{line}" if line else str(path)
        super().__init__(f"{location}: {message}")
        self.path = path
        self.line = line


@dataclass
class Attribute:
    name: str
    values: list        # one string for a simple attribute, the arguments of a complex one
    simple: bool
    line: int
    value_lines: list   # line of each entry of values


@dataclass
class Group:
    name: str
    args: list
    line: int
    path: str
    attributes: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    def label(self):
        return f"{self.name} ({', '.join(self.args)})"

    def error(self, message, line=None):
        return LibertyError(self.path, self.line if line is None else line, message)

    def _attributes(self, name):
        return [attribute for attribute in self.attributes if attribute.name == name]

    def _single(self, name, simple):
        found = self._attributes(name)
        if not found:
            return None
        if len(found) > 1:
            raise self.error(f"{self.label()}: attribute '{name}' is given "
                             f"{len(found)} times", found[1].line)
        if found[0].simple != simple:
            kind = "simple" if simple else "complex"
            raise self.error(f"{self.label()}: '{name}' is not a {kind} attribute",
                             found[0].line)
        return found[0]

    def value(self, name):
        """The value of simple attribute name, or None when the group lacks it."""
        found = self._single(name, True)
        return None if found is None else found.values[0]

    def require(self, name):
        value = self.value(name)
        if value is None:
            raise self.error(f"{self.label()}: attribute '{name}' is missing")
        return value

    def complex(self, name):
        """The Attribute of complex attribute name, or None when the group lacks it."""
        return self._single(name, False)

    def find(self, name, arg=None):
        """Subgroups called name, only those whose arguments include arg if given."""
        return [group for group in self.groups
                if group.name == name and (arg is None or arg in group.args)]

    def one(self, name, arg=None):
        """The single subgroup that find() returns, or None. Two are an error."""
        found = self.find(name, arg)
        if len(found) > 1:
            wanted = name if arg is None else f"{name} ({arg})"
            raise self.error(f"{self.label()}: group '{wanted}' is given "
                             f"{len(found)} times", found[1].line)
        return found[0] if found else None


@dataclass
class Table:
    index_1: list
    index_2: list
    values: list        # rows along index_1, each with one entry per index_2 point
    line: int


# Tokens
WORD = r"(?:[A-Za-z0-9_.+\-!&|^']|\[\d+(?::\d+)?\])+"
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_.]*(\[\d+(:\d+)?\])?")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
LEXEME = re.compile(rf"""
    (?P<newline>\n)
  | (?P<blank>[ \t\r\f]+)
  | (?P<continuation>\\[ \t\r]*\n)
  | (?P<comment>/\*[\s\S]*?\*/)
  | (?P<string>"(?:[^"\\\n]|\\[ \t\r]*\n|\\[^\n])*")
  | (?P<punctuation>[(){{}}:;,])
  | (?P<word>{WORD})
""", re.VERBOSE)
INDENT = re.compile(r"[ \t]*")
STRING_CONTINUATION = re.compile(r"\\[ \t\r]*\n")


@dataclass
class Token:
    kind: str           # "word", "string", "end" or the punctuation character
    text: str
    line: int
    indent: int         # leading blanks of the line the token is on


def tokenise(text, path):
    tokens = []
    position = 0
    line = 1
    indent = len(INDENT.match(text).group(0).expandtabs(8))

    while position < len(text):
        match = LEXEME.match(text, position)
        if not match:
            character = text[position]
            if character == "\\":
                message = "'\\' is not at the end of the line"
            elif text.startswith("/*", position):
                message = "comment '/*' is not closed"
            elif character == '"':
                message = "string is not closed on its line"
            else:
                message = f"unexpected character {character!r}"
            raise LibertyError(path, line, message)

        kind = match.lastgroup
        lexeme = match.group(0)
        if kind == "string":
            tokens.append(Token("string", STRING_CONTINUATION.sub("", lexeme[1:-1]),
                                line, indent))
        elif kind == "punctuation":
            tokens.append(Token(lexeme, lexeme, line, indent))
        elif kind == "word":
            tokens.append(Token("word", lexeme, line, indent))

        newlines = lexeme.count("\n")
        if newlines:
            line += newlines
            line_start = match.start() + lexeme.rfind("\n") + 1
            indent = len(INDENT.match(text, line_start).group(0).expandtabs(8))
        position = match.end()

    tokens.append(Token("end", "end of file", line, 0))
    return tokens


def describe(token):
    if token.kind == "end":
        return "the end of the file"
    if token.kind == "string":
        return f'"{token.text}" on line {token.line}'
    return f"'{token.text}' on line {token.line}"


class Parser:
    def __init__(self, text, path):
        self.path = path
        self.tokens = tokenise(text, path)
        self.position = 0
        # First '}' whose indentation differs from its group's opening line
        self.misplaced = None

    def peek(self):
        return self.tokens[self.position]

    def take(self):
        token = self.tokens[self.position]
        if token.kind != "end":
            self.position += 1
        return token

    def fail(self, line, message):
        raise LibertyError(self.path, line, message)

    def value(self, context):
        token = self.take()
        if token.kind not in ("word", "string"):
            self.fail(token.line, f"{context}: expected a value, found {describe(token)}")
        return token

    def statement(self, parent):
        name = self.take()
        if name.kind != "word" or not NAME.fullmatch(name.text):
            self.fail(name.line, f"expected an attribute or group name, "
                                 f"found {describe(name)}")
        after = self.take()

        # Simple attribute
        if after.kind == ":":
            value = self.value(f"attribute '{name.text}'")
            end = self.take()
            if end.kind != ";":
                self.fail(name.line, f"attribute '{name.text}' is not closed by ';' "
                                     f"(found {describe(end)})")
            parent.attributes.append(Attribute(name.text, [value.text], True,
                                               name.line, [value.line]))
            return

        if after.kind != "(":
            self.fail(name.line, f"expected ':' or '(' after '{name.text}', "
                                 f"found {describe(after)}")

        # Arguments
        args = []
        if self.peek().kind == ")":
            self.take()
        else:
            while True:
                args.append(self.value(f"arguments of '{name.text}'"))
                separator = self.take()
                if separator.kind == ")":
                    break
                if separator.kind != ",":
                    self.fail(name.line, f"arguments of '{name.text}' are not closed "
                                         f"by ')' (found {describe(separator)})")
        end = self.take()

        # Complex attribute
        if end.kind == ";":
            parent.attributes.append(Attribute(name.text, [arg.text for arg in args],
                                               False, name.line,
                                               [arg.line for arg in args]))
            return

        if end.kind != "{":
            self.fail(name.line, f"'{name.text} (...)' is followed by neither ';' "
                                 f"nor '{{' (found {describe(end)})")

        # Group body
        group = Group(name.text, [arg.text for arg in args], name.line, self.path)
        parent.groups.append(group)
        while True:
            token = self.peek()
            if token.kind == "}":
                self.take()
                if token.indent != name.indent and self.misplaced is None:
                    self.misplaced = (group, token)
                return
            if token.kind == "end":
                self.unclosed(group)
            self.statement(group)

    def unclosed(self, innermost):
        if self.misplaced:
            group, token = self.misplaced
            self.fail(group.line, f"group '{group.label()}' is not closed by '}}' "
                                  f"(the '}}' on line {token.line} is indented "
                                  f"for another group)")
        self.fail(innermost.line, f"group '{innermost.label()}' is not closed by '}}'")

    def stray(self, token):
        if self.misplaced:
            group, early = self.misplaced
            self.fail(early.line, f"'}}' closes group '{group.label()}' of line "
                                  f"{group.line} although it is indented for another "
                                  f"group, and the '}}' on line {token.line} closes "
                                  f"no group")
        self.fail(token.line, "'}' closes no group")

    def parse(self):
        top = Group("", [], 0, self.path)
        while self.peek().kind != "end":
            token = self.peek()
            if token.kind == "}":
                self.stray(token)
            self.statement(top)
        if top.attributes:
            self.fail(top.attributes[0].line, f"attribute '{top.attributes[0].name}' "
                                              f"is outside every group")
        if len(top.groups) != 1:
            line = top.groups[1].line if top.groups else 1
            self.fail(line, f"expected exactly one top-level group, "
                            f"found {len(top.groups)}")
        return top.groups[0]


def parse(text, path="<text>"):
    """The single top-level group of Liberty text."""
    return Parser(text, str(path)).parse()


def read(path):
    """The single top-level group of the Liberty file at path."""
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(str(path), None, f"cannot read the file ({error})") from None
    return parse(text, path)


# Tables
def numbers(text, group, line, what):
    entries = [entry.strip() for entry in text.split(",")]
    result = []
    for entry in entries:
        if not NUMBER.fullmatch(entry):
            raise group.error(f"{group.label()}: {what} holds {entry!r}, "
                              f"which is not a number", line)
        number = float(entry)
        if not math.isfinite(number):
            raise group.error(f"{group.label()}: {what} holds {entry!r}, "
                              f"which is out of range", line)
        result.append(number)
    return result


def index(group, name, template):
    """Index name from the table group, else from its template, else None."""
    for source in (group, template):
        if source is None:
            continue
        attribute = source.complex(name)
        if attribute is None:
            continue
        if len(attribute.values) != 1:
            raise source.error(f"{source.label()}: {name} has "
                               f"{len(attribute.values)} strings, expected one",
                               attribute.line)
        points = numbers(attribute.values[0], source, attribute.line, name)
        if any(later <= earlier for earlier, later in zip(points, points[1:])):
            raise source.error(f"{source.label()}: {name} is not strictly increasing",
                               attribute.line)
        return points
    return None


def table(group, library=None):
    """The Table of a lookup-table group such as cell_rise.

    Indices missing from the group are taken from the library's template of the
    same name when library is given. A one-dimensional table has an empty
    index_2 and one row of values, and a scalar table has both indices empty
    and one row of one value.
    """
    template = None
    if library is not None and group.args:
        templates = [candidate for candidate in library.groups
                     if candidate.name.endswith("_template")
                     and candidate.args[:1] == group.args[:1]]
        if len(templates) > 1:
            raise group.error(f"{group.label()}: template '{group.args[0]}' is "
                              f"defined {len(templates)} times", templates[1].line)
        template = templates[0] if templates else None

    index_1 = index(group, "index_1", template)
    index_2 = index(group, "index_2", template)
    values = group.complex("values")
    if values is None:
        raise group.error(f"{group.label()}: values are missing")

    if index_1 is None:
        if index_2 is not None:
            raise group.error(f"{group.label()}: index_2 is given without index_1")
        if group.args[:1] != ["scalar"]:
            raise group.error(f"{group.label()}: index_1 is missing")
        index_1, index_2, columns, rows = [], [], 1, 1
    elif index_2 is None:
        index_2, columns, rows = [], len(index_1), 1
    else:
        columns, rows = len(index_2), len(index_1)

    if len(values.values) != rows:
        raise group.error(f"{group.label()}: values have {len(values.values)} rows, "
                          f"expected {rows}", values.line)
    table_rows = []
    for text, line in zip(values.values, values.value_lines):
        row = numbers(text, group, line, "values")
        if len(row) != columns:
            raise group.error(f"{group.label()}: a row of values has {len(row)} "
                              f"entries, expected {columns}", line)
        table_rows.append(row)
    return Table(index_1, index_2, table_rows, group.line)
