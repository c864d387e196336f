"""Cell functions, legal input states and the timing arcs that follow from them."""

import itertools
import re
from dataclasses import dataclass, field


class LogicError(ValueError):
    pass


TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!~&|^()]))")


def tokens(text):
    position, found = 0, []
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LogicError(f"function {text!r}: cannot read {text[position:]!r}")
        found.append(match.group(1) or match.group(2))
        position = match.end()
    return found


def parse(text):
    """A function as a nested tuple; ! binds tightest, then &, ^ and |."""
    items = tokens(text)
    if not items:
        raise LogicError("empty function")
    position = 0

    def peek():
        return items[position] if position < len(items) else None

    def take():
        nonlocal position
        position += 1
        return items[position - 1]

    def binary(operator, lower):
        def rule():
            node = lower()
            while peek() == operator:
                take()
                node = (operator, node, lower())
            return node
        return rule

    def unary():
        item = peek()
        if item in ("!", "~"):
            take()
            return ("!", unary())
        if item == "(":
            take()
            node = either()
            if peek() != ")":
                raise LogicError(f"function {text!r}: unbalanced parentheses")
            take()
            return node
        if item is None or not re.match(r"[A-Za-z_]", item):
            raise LogicError(f"function {text!r}: expected a pin at {item!r}")
        return take()

    both = binary("&", unary)
    exclusive = binary("^", both)
    either = binary("|", exclusive)
    tree = either()
    if position != len(items):
        raise LogicError(f"function {text!r}: unexpected {items[position]!r}")
    return tree


def evaluate(tree, levels):
    if isinstance(tree, str):
        if tree not in levels:
            raise LogicError(f"no level for pin {tree}")
        return levels[tree]
    if tree[0] == "!":
        return 1 - evaluate(tree[1], levels)
    left, right = evaluate(tree[1], levels), evaluate(tree[2], levels)
    return {"&": left & right, "|": left | right, "^": left ^ right}[tree[0]]


def pins(tree):
    if isinstance(tree, str):
        return {tree}
    return set().union(*(pins(part) for part in tree[1:]))


def liberty(tree):
    """The function as Liberty writes it."""
    if isinstance(tree, str):
        return tree
    if tree[0] == "!":
        return f"!{liberty(tree[1])}"
    return f"({liberty(tree[1])}{tree[0]}{liberty(tree[2])})"


@dataclass
class Arc:
    related: str
    output: str
    sense: str
    sides: list = field(default_factory=list)
    when: str = ""


@dataclass
class Cell:
    name: str
    inputs: list
    outputs: dict
    pairs: dict = field(default_factory=dict)

    def __post_init__(self):
        self.trees = {name: parse(text) for name, text in self.outputs.items()}
        for name, tree in self.trees.items():
            unknown = pins(tree) - set(self.inputs)
            if unknown:
                raise LogicError(f"{self.name}: function of {name} names {', '.join(sorted(unknown))}, not an input")
        for true, false in self.pairs.items():
            if true not in self.inputs or false not in self.inputs:
                raise LogicError(f"{self.name}: pair {true}/{false} is not two inputs")

    def partner(self, pin):
        for true, false in self.pairs.items():
            if pin == true:
                return false
            if pin == false:
                return true
        return None

    def free(self):
        """The inputs that can be set at will; each pair's second rail follows its first."""
        return [pin for pin in self.inputs if pin not in self.pairs.values()]

    def states(self):
        """Every legal input state, as {pin: 0 or 1}."""
        free = self.free()
        found = []
        for values in itertools.product((0, 1), repeat=len(free)):
            levels = dict(zip(free, values))
            for true, false in self.pairs.items():
                levels[false] = 1 - levels[true]
            found.append(levels)
        return found

    def spacer(self):
        """Every input low, the state between the waves of a dual-rail cell; it is no legal code."""
        return {pin: 0 for pin in self.inputs}

    def arcs(self):
        """Each output's arcs from each pin of its function, with the side states that let it through."""
        found = []
        for output, tree in self.trees.items():
            for related in sorted(pins(tree), key=self.inputs.index):
                partner = self.partner(related)
                sides, senses = [], set()
                for levels in self.states():
                    if levels[related] != 0:
                        continue
                    high = dict(levels, **{related: 1})
                    if partner:
                        high[partner] = 0
                    low_out, high_out = evaluate(tree, levels), evaluate(tree, high)
                    if low_out == high_out:
                        continue
                    senses.add("positive_unate" if high_out else "negative_unate")
                    sides.append({pin: value for pin, value in levels.items() if pin not in (related, partner)})
                if not sides:
                    continue
                if len(senses) == 1:
                    found.append(Arc(related, output, senses.pop(), sides))
                    continue
                # a pin whose sense depends on the other inputs, as A in an XOR (with its pair partner in a
                # dual-rail one): one arc for each side state, with its own sense and condition
                for side in sides:
                    levels = dict(side, **{related: 0})
                    high = dict(side, **{related: 1})
                    if partner:
                        levels[partner], high[partner] = 1, 0
                    sense = "positive_unate" if evaluate(tree, high) else "negative_unate"
                    found.append(Arc(related, output, sense, [side], when(side)))
        return found


def pairs(legal):
    """{true rail: false rail} of each pair that a legal expression such as (A ^ A_N) & (B ^ B_N) names."""
    return dict(re.findall(r"\(\s*(\w+)\s*\^\s*(\w+)\s*\)", legal))


def when(levels):
    """A side state as a Liberty condition."""
    return "&".join(pin if value else f"!{pin}" for pin, value in levels.items())
