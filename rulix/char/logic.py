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
    register: dict | None = None
    # Each latch of a register by role: its part and the part's nets that are high when it stores 1 and 0
    latches: dict = field(default_factory=dict)
    # The same nets as the netlist under test names them, set by storage_paths
    storage: dict = field(default_factory=dict)
    start: dict = field(default_factory=dict)
    liberty: bool = False  # functions written in Liberty's binding order

    def __post_init__(self):
        self.pairs = complementary_pairs(self.legal)
        for pin in self.pairs:
            if pin not in self.inputs:
                raise CharError(f"{self.name}: legal names {pin}, which is not an input")
        self.expressions = {out: Expression(self.function[out], self.liberty) for out in self.outputs}
        self.legal_expression = Expression(self.legal) if self.legal else None
        known = set(self.inputs) | ({self.state} if self.state else set())
        for out, expression in self.expressions.items():
            unknown = [n for n in expression.names if n not in known]
            if unknown:
                raise CharError(f"{self.name}: the function of {out} names {', '.join(unknown)}")
        self.next_expression = None
        if self.register:
            self.next_expression = Expression(self.register["next"], self.liberty)
            unknown = [n for n in self.next_expression.names if n not in known]
            if unknown:
                raise CharError(f"{self.name}: the next state names {', '.join(unknown)}")
            master, slave = self.register["master"], self.register["slave"]
            # Every register run assumes that one latch is open while the other holds
            if self.pairs.get(master) != slave:
                raise CharError(f"{self.name}: legal must tie {master} and {slave} as a pair")

    @property
    def state(self) -> str | None:
        storage = self.latch or self.register
        return storage["state"] if storage else None

    @property
    def state_outputs(self) -> tuple[str, ...]:
        """Outputs whose function names the stored state alone."""
        return tuple(out for out in self.outputs if self.state and self.expressions[out].names == (self.state,))

    @property
    def related(self) -> tuple[str, ...]:
        """Inputs that carry arcs: each pair is led by the pin that the function or latch names."""
        named = set()
        for expression in self.expressions.values():
            named.update(expression.names)
        if self.latch:
            named.update((self.latch["enable"], self.latch["data"]))
        # A register's phases are led by the slave's clock, on whose rise the outputs move
        if self.register:
            named.update(self.next_expression.names)
            named.add(self.register["slave"])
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
        """An output once the inputs have settled; an open latch stores its data, and a
        register keeps its state until its clock moves."""
        values = dict(values)
        if self.latch:
            for pin in (self.latch["enable"], self.latch["data"]):
                if pin not in values:
                    raise CharError(f"{self.name}: no level for {pin}")
            if values[self.latch["enable"]] == 1:
                stored = values[self.latch["data"]]
        if self.state:
            values[self.state] = stored
        return self.output(out, values)

    def next_state(self, values: dict, stored: int) -> int:
        if not self.register:
            raise CharError(f"{self.name} is no register")
        return self.next_expression({**values, self.state: stored})

    def stored_after(self, before: dict, after: dict, stored: int) -> int:
        """The stored level once the inputs have gone from before to after. A register
        takes its next state as its slave clock rises and its master clock falls."""
        if self.latch:
            return after[self.latch["data"]] if after[self.latch["enable"]] == 1 else stored
        if self.register:
            slave = self.register["slave"]
            for values in (before, after):
                if slave not in values:
                    raise CharError(f"{self.name}: no level for {slave}")
            if before[slave] == 0 and after[slave] == 1:
                return self.next_state(before, stored)
        return stored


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
        register=dict(cell.register) if cell.register else None,
        latches=register_latches(cell) if cell.register else {},
    )


# REGISTERS
def register_latches(cell: netlist.Cell) -> dict:
    """The master and slave parts of a composite register, each with the nets of the part
    that are high when it stores 1 and when it stores 0."""
    found = {}
    for part in cell.parts:
        latch = part.cell.latch
        if not latch:
            continue
        clock = part.nets[latch["enable"]]
        roles = [role for role in ("master", "slave") if cell.register[role] == clock]
        if not roles:
            raise CharError(f"{cell.name}: latch {part.name} opens on {clock}, which is neither register clock")
        if roles[0] in found:
            raise CharError(f"{cell.name}: two {roles[0]} latches, {found[roles[0]][0]} and {part.name}")
        found[roles[0]] = (part.name, *storage_nets(part.cell))
    for role in ("master", "slave"):
        if role not in found:
            raise CharError(f"{cell.name}: no {role} latch among the parts")
    return found


def storage_nets(cell: netlist.Cell) -> tuple[str, str]:
    """The nets of a latch that are high when it stores 1 and when it stores 0, read as the
    inputs of the inverters that drive its state and its complement."""
    state = cell.latch["state"]
    found = {}
    for out in cell.outputs:
        text = cell.function.get(out, "").replace(" ", "")
        if text not in (state, f"!{state}"):
            continue
        gates = {device.gate for device in cell.devices if out in (device.drain, device.source)}
        types = sorted(device.type for device in cell.devices if out in (device.drain, device.source))
        if len(gates) != 1 or types != ["nmos", "pmos"]:
            raise CharError(f"{cell.name}: {out} is not driven by one inverter")
        # An inverter's input is high when its output is low
        found[text == state] = gates.pop()
    if set(found) != {True, False}:
        raise CharError(f"{cell.name}: no outputs of both {state} and its complement")
    return found[False], found[True]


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
    """Arcs from each leading pin through the output functions. A register's stored state is a
    side state of its own, and its clock and next-state inputs, which no function names, carry
    no combinational arc and are no side states."""
    arcs = []
    named = {name for expression in cell.expressions.values() for name in expression.names}
    for pin in cell.related:
        if cell.register and pin not in named:
            continue
        others = [p for p in cell.related if p != pin]
        sides = cell.states(others)
        if cell.register:
            # Inputs that no output function names stay low, which leaves the master open
            held = {p: 0 for p in others if p not in named}
            free = [p for p in others if p in named]
            sides = [{**held, **side, cell.state: stored} for side in cell.states(free) for stored in (0, 1)]
        for out in cell.outputs:
            senses, states = set(), []
            for side in sides:
                low = cell.output(out, {**side, pin: 0})
                high = cell.output(out, {**side, pin: 1})
                if low != high:
                    senses.add("positive_unate" if high else "negative_unate")
                    states.append(tuple(sorted(side.items())))
            if states:
                sense = senses.pop() if len(senses) == 1 else "non_unate"
                arcs.append(Arc(pin, out, sense, tuple(states)))
    return arcs


def clock_cases(cell: Cell) -> list[tuple[tuple, int]]:
    """Side states of a register, each with a stored level from which its clock moves an output."""
    slave = cell.register["slave"]
    others = [p for p in cell.related if p != slave]
    return [(tuple(sorted(side.items())), stored) for side in cell.states(others) for stored in (0, 1)
            if cell.next_state(side, stored) != stored]
