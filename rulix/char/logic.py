import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from rulix import netlist

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^()*+]))")


class CharError(Exception):
    pass


# EXPRESSIONS
# Liberty writes AND as * and OR as +, the cell tables as & and |.
class Expression:
    """A boolean expression. The cell tables bind & before ^, as Verilog does, and Liberty
    binds ^ before &, so a Liberty function is read with liberty=True."""

    def __init__(self, text: str, liberty: bool = False):
        self.text = text
        self.liberty = liberty
        self.tokens = []
        position = 0
        end = len(text.rstrip())
        while position < end:
            match = TOKEN.match(text, position)
            if not match:
                raise CharError(f"cannot read '{text[position:]}' in '{text}'")
            name, operator = match.groups()
            self.tokens.append(name if name else {"*": "&", "+": "|"}.get(operator, operator))
            position = match.end()
        if not self.tokens:
            raise CharError(f"empty expression '{text}'")
        self.names = tuple(dict.fromkeys(t for t in self.tokens if t not in "!&|^()"))
        self.position = 0
        self.tree = self.either()
        if self.position != len(self.tokens):
            raise CharError(f"unexpected '{self.tokens[self.position]}' in '{text}'")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise CharError(f"'{self.text}' ends early")
        self.position += 1
        return token

    def either(self):
        return self.binary("|")

    def binary(self, operator: str):
        order = ("|", "&", "^") if self.liberty else ("|", "^", "&")
        level = order.index(operator)
        below = (lambda: self.binary(order[level + 1])) if level + 1 < len(order) else self.unary
        node = below()
        while self.peek() == operator:
            self.take()
            node = (operator, node, below())
        return node

    def bracketed(self) -> str:
        """The expression with every operation in brackets, which reads the same under
        either binding order."""
        def text(node) -> str:
            if isinstance(node, str):
                return node
            if node[0] == "!":
                return f"!{text(node[1])}"
            return f"({text(node[1])} {node[0]} {text(node[2])})"
        return text(self.tree)

    def unary(self):
        token = self.take()
        if token == "!":
            return ("!", self.unary())
        if token == "(":
            node = self.either()
            if self.take() != ")":
                raise CharError(f"unbalanced brackets in '{self.text}'")
            return node
        if token in "&|^)":
            raise CharError(f"unexpected '{token}' in '{self.text}'")
        return token

    def __call__(self, values: dict) -> int:
        return self.value(self.tree, values)

    def value(self, node, values: dict) -> int:
        if isinstance(node, str):
            if node not in values:
                raise CharError(f"'{self.text}' needs a value for {node}")
            return 1 if values[node] else 0
        if node[0] == "!":
            return 1 - self.value(node[1], values)
        left, right = self.value(node[1], values), self.value(node[2], values)
        if node[0] == "&":
            return left & right
        if node[0] == "|":
            return left | right
        return left ^ right


def complementary_pairs(legal: str) -> dict[str, str]:
    """Pairs that the legal expression ties as (X ^ Y), in the order written."""
    pairs = {}
    for first, second in re.findall(r"\(\s*(\w+)\s*\^\s*(\w+)\s*\)", legal or ""):
        if first in pairs or second in pairs or first == second:
            raise CharError(f"pin {first if first in pairs else second} is in two pairs of '{legal}'")
        pairs[first] = second
        pairs[second] = first
    return pairs


# CELLS
@dataclass
class Cell:
    name: str
    ports: tuple[str, ...]
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    function: dict[str, str]
    area: float
    legal: str = ""
    latch: dict | None = None
    start: dict = field(default_factory=dict)
    liberty: bool = False  # functions written in Liberty's binding order

    def __post_init__(self):
        self.pairs = complementary_pairs(self.legal)
        for pin in self.pairs:
            if pin not in self.inputs:
                raise CharError(f"{self.name}: legal names {pin}, which is not an input")
        self.expressions = {out: Expression(self.function[out], self.liberty) for out in self.outputs}
        self.legal_expression = Expression(self.legal) if self.legal else None
        known = set(self.inputs) | ({self.latch["state"]} if self.latch else set())
        for out, expression in self.expressions.items():
            unknown = [n for n in expression.names if n not in known]
            if unknown:
                raise CharError(f"{self.name}: the function of {out} names {', '.join(unknown)}")

    @property
    def related(self) -> tuple[str, ...]:
        """Inputs that carry arcs: each pair is led by the pin that the function or latch names."""
        named = set()
        for expression in self.expressions.values():
            named.update(expression.names)
        if self.latch:
            named.update((self.latch["enable"], self.latch["data"]))
        leaders = []
        for pin in self.inputs:
            partner = self.pairs.get(pin)
            if pin in named:
                if partner in named:
                    raise CharError(f"{self.name}: the function names both {pin} and {partner}")
                leaders.append(pin)
            elif partner is None:
                leaders.append(pin)
        return tuple(leaders)

    def partner(self, pin: str) -> str | None:
        return self.pairs.get(pin)

    def full_state(self, state: dict) -> dict:
        """The leaders' values with every partner set to the complement."""
        values = dict(state)
        for pin, level in state.items():
            partner = self.pairs.get(pin)
            if partner is not None:
                values[partner] = 1 - level
        return values

    def states(self, pins) -> list[dict]:
        pins = list(pins)
        found = []
        for levels in itertools.product((0, 1), repeat=len(pins)):
            state = dict(zip(pins, levels))
            if self.legal_expression is None or self.legal_expression(self.full_state(self.padded(state))):
                found.append(state)
        return found

    def padded(self, state: dict) -> dict:
        # Pins outside the state are set so that the legal expression can be evaluated
        values = dict(state)
        for pin in self.related:
            values.setdefault(pin, 0)
        return values

    def output(self, out: str, state: dict) -> int:
        return self.expressions[out](state)

    def settled(self, out: str, values: dict, stored: int = 0) -> int:
        """An output once the inputs have settled; an open latch stores its data."""
        values = dict(values)
        if self.latch:
            for pin in (self.latch["enable"], self.latch["data"]):
                if pin not in values:
                    raise CharError(f"{self.name}: no level for {pin}")
            if values[self.latch["enable"]] == 1:
                stored = values[self.latch["data"]]
            values[self.latch["state"]] = stored
        return self.output(out, values)


def from_toml(path: Path, area: float) -> Cell:
    try:
        cell = netlist.load(path)
    except netlist.NetlistError as error:
        raise CharError(str(error)) from error
    return Cell(
        name=cell.name,
        ports=tuple(cell.ports),
        inputs=tuple(cell.inputs),
        outputs=tuple(cell.outputs),
        function=dict(cell.function),
        area=area,
        legal=cell.legal,
        latch=dict(cell.latch) if cell.latch else None,
    )


def subckt_ports(path: Path, name: str) -> tuple[str, ...]:
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CharError(f"{path}: {error}") from error
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return tuple(words[2:])
    raise CharError(f"{path}: no .subckt {name}")


# ARCS
@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    sense: str
    states: tuple  # side states, each a tuple of (pin, level)


def combinational_arcs(cell: Cell) -> list[Arc]:
    arcs = []
    for pin in cell.related:
        others = [p for p in cell.related if p != pin]
        for out in cell.outputs:
            senses, states = set(), []
            for side in cell.states(others):
                low = cell.output(out, {**side, pin: 0})
                high = cell.output(out, {**side, pin: 1})
                if low != high:
                    senses.add("positive_unate" if high else "negative_unate")
                    states.append(tuple(sorted(side.items())))
            if states:
                sense = senses.pop() if len(senses) == 1 else "non_unate"
                arcs.append(Arc(pin, out, sense, tuple(states)))
    return arcs
