"""Liberty functions and the timing arcs they imply.

A function is parsed once into a small tree and evaluated over input vectors.
For every output and input the side states (vectors of the other inputs) in
which the input moves the output are found, each with its sense. Side states of
one sense form one timing group; an input with states of both senses gets one
group per sense, each with a `when` condition naming its states.
"""

import itertools
import re


class FunctionError(Exception):
    pass


TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


def tokens(text):
    found = []
    for match in TOKEN.finditer(text):
        name, constant, symbol = match.groups()
        if name:
            found.append(("name", name))
        elif constant:
            found.append(("const", int(constant)))
        elif symbol and not symbol.isspace():
            found.append(("op", symbol))
    return found


class Parser:
    # Precedence, highest first: ! and ', then ^, then & and *, then | and +
    def __init__(self, text):
        self.text = text
        self.items = tokens(text)
        self.position = 0

    def peek(self):
        return self.items[self.position] if self.position < len(self.items) else (None, None)

    def take(self):
        item = self.peek()
        self.position += 1
        return item

    def parse(self):
        tree = self.parse_or()
        if self.position != len(self.items):
            raise FunctionError(f"unexpected {self.peek()[1]!r} in {self.text!r}")
        return tree

    def parse_or(self):
        tree = self.parse_and()
        while self.peek() in (("op", "|"), ("op", "+")):
            self.take()
            tree = ("or", tree, self.parse_and())
        return tree

    def parse_and(self):
        tree = self.parse_xor()
        while self.peek() in (("op", "&"), ("op", "*")):
            self.take()
            tree = ("and", tree, self.parse_xor())
        return tree

    def parse_xor(self):
        tree = self.parse_unary()
        while self.peek() == ("op", "^"):
            self.take()
            tree = ("xor", tree, self.parse_unary())
        return tree

    def parse_unary(self):
        if self.peek() == ("op", "!"):
            self.take()
            return ("not", self.parse_unary())
        tree = self.parse_primary()
        while self.peek() == ("op", "'"):
            self.take()
            tree = ("not", tree)
        return tree

    def parse_primary(self):
        kind, value = self.take()
        if kind == "name":
            return ("pin", value)
        if kind == "const":
            return ("const", value)
        if (kind, value) == ("op", "("):
            tree = self.parse_or()
            if self.take() != ("op", ")"):
                raise FunctionError(f"missing ) in {self.text!r}")
            return tree
        raise FunctionError(f"unexpected {value!r} in {self.text!r}")


def parse(text):
    return Parser(text).parse()


def pins(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(pins(branch) for branch in tree[1:]))


def evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in values:
            raise FunctionError(f"pin {tree[1]} has no value")
        return values[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    if kind == "and":
        return left & right
    if kind == "or":
        return left | right
    return left ^ right


def vectors(names):
    for bits in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, bits))


def condition(state):
    """Liberty condition that holds in exactly this side state."""
    return "&".join(name if value else "!" + name for name, value in state.items())


def when(states):
    terms = [condition(state) for state in states]
    if len(terms) == 1:
        return terms[0]
    return "|".join(f"({term})" for term in terms)


class Group:
    def __init__(self, output, pin, sense, states, conditional):
        self.output = output
        self.pin = pin
        self.sense = sense
        self.states = states
        self.when = when(states) if conditional else None

    def out_edge(self, in_edge):
        if self.sense == "positive_unate":
            return in_edge
        return "fall" if in_edge == "rise" else "rise"


def groups(functions, inputs):
    """Timing groups of a cell: functions maps each output to its Liberty function."""
    trees = {}
    for output, text in functions.items():
        trees[output] = parse(text)
        stray = pins(trees[output]) - set(inputs)
        if stray:
            raise FunctionError(f"{output} = {text} names {', '.join(sorted(stray))}, which are not inputs")

    found = []
    for output in functions:
        for pin in inputs:
            others = [name for name in inputs if name != pin]
            by_sense = {"positive_unate": [], "negative_unate": []}
            for state in vectors(others):
                low = evaluate(trees[output], {**state, pin: 0})
                high = evaluate(trees[output], {**state, pin: 1})
                if low != high:
                    by_sense["positive_unate" if high else "negative_unate"].append(state)
            senses = [sense for sense in by_sense if by_sense[sense]]
            for sense in senses:
                found.append(Group(output, pin, sense, by_sense[sense], len(senses) > 1))
    return found


def outputs_at(functions, values):
    return {output: evaluate(parse(text), values) for output, text in functions.items()}
