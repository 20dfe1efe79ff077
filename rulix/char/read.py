import re
from dataclasses import dataclass, field
from pathlib import Path

from rulix.char.logic import CharError

TOKEN = re.compile(r'\s*(?:("(?:[^"\\]|\\.)*")|([{}():;,])|([^\s{}():;,"]+))')


@dataclass
class Group:
    kind: str
    arguments: list
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def each(self, kind: str) -> list["Group"]:
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind: str, name: str | None = None) -> "Group":
        found = [g for g in self.each(kind) if name is None or (g.arguments and g.arguments[0] == name)]
        if len(found) != 1:
            what = f"{kind} ({name})" if name else kind
            raise CharError(f"{self.kind} ({', '.join(self.arguments)}): {len(found)} groups {what}")
        return found[0]

    def number(self, name: str) -> float:
        if name not in self.attributes:
            raise CharError(f"{self.kind} ({', '.join(self.arguments)}): no {name}")
        try:
            return float(self.attributes[name])
        except ValueError as error:
            raise CharError(f"{self.kind} ({', '.join(self.arguments)}): {name} is "
                            f"'{self.attributes[name]}', not a number") from error


def tokens(text: str) -> list[str]:
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = text.replace("\\\n", " ").replace("\\\r\n", " ")
    found = []
    position = 0
    end = len(text.rstrip())
    while position < end:
        match = TOKEN.match(text, position)
        if not match:
            raise CharError(f"cannot read Liberty near '{text[position:position + 40].strip()}'")
        found.append(next(group for group in match.groups() if group is not None))
        position = match.end()
    return found


def unquote(token: str) -> str:
    return token[1:-1] if token.startswith('"') else token


def parse(text: str) -> Group:
    words = tokens(text)
    position, group = statement(words, 0)
    if not isinstance(group, Group):
        raise CharError("a Liberty file must start with a group")
    if position != len(words):
        raise CharError(f"text after the last group: '{' '.join(words[position:position + 5])}'")
    return group


def statement(words: list, position: int):
    def at(index):
        if index >= len(words):
            raise CharError("the Liberty file ends inside a statement")
        return words[index]

    name = at(position)
    if name in "{}():;,":
        raise CharError(f"unexpected '{name}'")
    position += 1
    if at(position) == ":":
        value = at(position + 1)
        if value in "{}():;,":
            raise CharError(f"{name} has no value")
        position += 2
        if position < len(words) and words[position] == ";":
            position += 1
        return position, (name, unquote(value))
    if at(position) != "(":
        raise CharError(f"'{name}' is followed by '{at(position)}', not ':' or '('")
    position += 1
    arguments = []
    while at(position) != ")":
        if at(position) != ",":
            arguments.append(unquote(at(position)))
        position += 1
    position += 1
    if position < len(words) and words[position] == "{":
        group = Group(kind=name, arguments=arguments)
        position += 1
        while at(position) != "}":
            position, item = statement(words, position)
            if isinstance(item, Group):
                group.groups.append(item)
            elif item[0] == "complex":
                group.complex.setdefault(item[1], []).append(item[2])
            else:
                group.attributes[item[0]] = item[1]
        return position + 1, group
    if position < len(words) and words[position] == ";":
        position += 1
    return position, ("complex", name, arguments)


def numbers(text: str, where: str) -> list[float]:
    try:
        return [float(value) for value in text.replace(",", " ").split()]
    except ValueError as error:
        raise CharError(f"{where}: '{text}' is not a list of numbers") from error


@dataclass
class Table:
    index_1: list
    index_2: list
    values: list  # rows along index_1

    def at(self, first: float, second: float | None = None) -> float:
        row = closest(self.index_1, first)
        if second is None:
            if len(self.values[row]) != 1 and self.index_2:
                raise CharError("a two-dimensional table read at one index")
            return self.values[row][0]
        return self.values[row][closest(self.index_2, second)]


def closest(index: list, value: float) -> int:
    for position, entry in enumerate(index):
        if abs(entry - value) <= 1e-6 * max(1.0, abs(value)):
            return position
    raise CharError(f"{value:g} is not an index point of the table ({', '.join(f'{v:g}' for v in index)})")


def table(group: Group, templates: dict) -> Table:
    where = f"{group.kind} ({', '.join(group.arguments)})"
    template = templates.get(group.arguments[0] if group.arguments else "", {})
    index_1 = numbers(group.complex["index_1"][0][0], where) if "index_1" in group.complex else template.get("index_1")
    index_2 = numbers(group.complex["index_2"][0][0], where) if "index_2" in group.complex else template.get("index_2")
    if "values" not in group.complex:
        raise CharError(f"{where}: no values")
    if not index_1:
        raise CharError(f"{where}: no index_1")
    rows = [numbers(row, where) for row in group.complex["values"][0]]
    width = len(index_2) if index_2 else 1
    if len(rows) == 1 and len(rows[0]) == len(index_1) * width and width == 1:
        rows = [[value] for value in rows[0]]
    if len(rows) != len(index_1) or any(len(row) != width for row in rows):
        raise CharError(f"{where}: {len(rows)} rows of {[len(r) for r in rows]} values do not fit "
                        f"{len(index_1)} by {width} index points")
    return Table(index_1=index_1, index_2=index_2 or [], values=rows)


def library(path: Path) -> Group:
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CharError(f"{path}: {error}") from error
    try:
        group = parse(text)
    except CharError as error:
        raise CharError(f"{path}: {error}") from error
    if group.kind != "library":
        raise CharError(f"{path}: the first group is {group.kind}, not library")
    return group


def templates(group: Group) -> dict:
    found = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for template in group.each(kind):
            entry = {}
            for name in ("index_1", "index_2"):
                if name in template.complex:
                    entry[name] = numbers(template.complex[name][0][0], f"{kind} {template.arguments}")
            found[template.arguments[0]] = entry
    return found
