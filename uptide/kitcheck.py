import argparse
import bisect
import itertools
import re
import sys
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from uptide.cells import table as celltable
from uptide.kit import KIT, KitError, stdcell_libs

DOC = Path(__file__).resolve().parent.parent / "doc" / "kit_coverage.md"
MAX_FREE_PINS = 6
BOTH_VALUES = ("L", "H", "N", "T", "X")


class LibertyError(Exception):
    pass


# LIBERTY READER

@dataclass
class Attribute:
    name: str
    value: object  # a string for simple attributes, a list for complex ones
    line: int


@dataclass
class Group:
    kind: str
    args: list
    line: int
    path: Path
    attributes: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    def where(self, line=None):
        return f"{self.path}:{self.line if line is None else line}"

    def attr(self, name):
        found = [a for a in self.attributes if a.name == name and isinstance(a.value, str)]
        if len(found) > 1:
            raise LibertyError(f"{self.where(found[1].line)}: {name} given twice in {self.kind}")
        return found[0] if found else None

    def value(self, name):
        found = self.attr(name)
        return found.value if found else None

    def sub(self, kind):
        return [g for g in self.groups if g.kind == kind]


TOKEN = re.compile(r"""
    (?P<space>[ \t\r\f\n]+)
  | (?P<continuation>\\[ \t\r]*\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"(?:[^"\\\n]|\\[ \t\r]*\n|\\.)*")
  | (?P<punct>[{}();:,])
  | (?P<word>(?:[^\s{}();:,"\\/]|/(?!\*))+)
  | (?P<bad>/\*|"|\\|.)
""", re.VERBOSE | re.DOTALL)

CONTINUATION = re.compile(r"\\[ \t\r]*\n\s*")


class Reader:
    def __init__(self, path, text):
        self.path = path
        self.newlines = [m.start() for m in re.finditer("\n", text)]
        self.size = len(text)
        self.tokens = []
        for match in TOKEN.finditer(text):
            kind = match.lastgroup
            if kind in ("space", "continuation", "comment"):
                continue
            if kind == "bad":
                what = {"/*": "unterminated comment", '"': "unterminated string",
                        "\\": "stray backslash"}.get(match.group(), f"unexpected '{match.group()}'")
                self.fail(match.start(), what)
            self.tokens.append((kind, match.group(), match.start()))
        self.position = 0

    def line(self, offset):
        return bisect.bisect_right(self.newlines, offset - 1) + 1 if offset >= 0 else 1

    def fail(self, offset, message):
        raise LibertyError(f"{self.path}:{self.line(offset)}: {message}")

    def peek(self):
        if self.position < len(self.tokens):
            return self.tokens[self.position]
        return ("end", "", self.size)

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    @staticmethod
    def text(token):
        kind, text, _ = token
        if kind == "string":
            return CONTINUATION.sub("", text[1:-1])
        return text

    def statements(self, group):
        while True:
            kind, text, offset = self.peek()
            if kind == "end":
                if group.kind != "":
                    raise LibertyError(f"{group.where()}: group {group.kind} is never closed")
                return
            if text == "}":
                if group.kind == "":
                    self.fail(offset, "'}' closes no group")
                self.take()
                return
            self.statement(group)

    def statement(self, group):
        kind, name, offset = self.take()
        if kind != "word":
            self.fail(offset, f"expected an attribute or group name, found '{name}'")
        line = self.line(offset)
        kind, text, _ = self.take()

        # simple attribute
        if text == ":":
            value = self.take()
            end = self.take()
            if value[0] not in ("word", "string") or end[1] != ";":
                self.fail(offset, f"cannot parse attribute {name}")
            group.attributes.append(Attribute(name, self.text(value), line))
            return

        if text != "(":
            self.fail(offset, f"cannot parse attribute {name}")

        # group or complex attribute
        args = []
        while True:
            token = self.take()
            if token[1] == ")" and not args:
                break
            if token[0] not in ("word", "string"):
                self.fail(offset, f"cannot parse the arguments of {name}")
            args.append(self.text(token))
            token = self.take()
            if token[1] == ")":
                break
            if token[1] != ",":
                self.fail(offset, f"cannot parse the arguments of {name}")
        token = self.take()
        if token[1] == ";":
            group.attributes.append(Attribute(name, args, line))
        elif token[1] == "{":
            # Liberty never nests a group in its own kind, so this finds a missing brace
            # near where it is missing and not at the end of the file.
            if (name == group.kind or (name == "cell" and group.kind != "library")
                    or (name == "library" and group.kind != "")):
                self.fail(offset, f"{name} group inside {group.kind or 'no library'} "
                                  f"(line {group.line}), a '}}' is missing above")
            child = Group(name, args, line, self.path)
            group.groups.append(child)
            self.statements(child)
        else:
            self.fail(offset, f"cannot parse {name} ({', '.join(args)})")


def parse_liberty(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: cannot read Liberty file ({error})") from None
    reader = Reader(path, text)
    top = Group("", [], 1, path)
    reader.statements(top)
    libraries = top.sub("library")
    if len(libraries) != 1 or top.attributes or len(top.groups) != 1:
        raise LibertyError(f"{path}:1: expected exactly one library group")
    return libraries[0]


# BOOLEAN FUNCTIONS

EXPRESSION_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_.\[\]]*)|([01])|([!'&*|+^()?:]))")


class Function:
    """A Liberty boolean function, evaluated on bit-parallel truth tables."""

    def __init__(self, text, where="function"):
        self.text = text
        self.where = where
        self.tokens = []
        position = 0
        stripped = text.rstrip()
        while position < len(stripped):
            match = EXPRESSION_TOKEN.match(stripped, position)
            if not match:
                self.fail(f"cannot parse at '{stripped[position:]}'")
            self.tokens.append(match.group(1) or match.group(2) or match.group(3))
            position = match.end()
        self.names = set()
        self.position = 0
        source = self.ternary()
        if self.position != len(self.tokens):
            self.fail(f"unexpected '{self.tokens[self.position]}'")
        self.evaluate = eval(f"lambda m, F: {source}")

    def fail(self, message):
        raise LibertyError(f"{self.where}: function \"{self.text}\": {message}")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self, expected=None):
        token = self.peek()
        if token is None or (expected and token != expected):
            self.fail(f"expected '{expected}'" if expected else "ends too early")
        self.position += 1
        return token

    def ternary(self):
        condition = self.either()
        if self.peek() != "?":
            return condition
        self.take("?")
        high = self.ternary()
        self.take(":")
        low = self.ternary()
        return f"(({condition} & {high}) | ((F ^ {condition}) & {low}))"

    def either(self):
        terms = [self.both()]
        while self.peek() in ("|", "+"):
            self.take()
            terms.append(self.both())
        return terms[0] if len(terms) == 1 else "(" + " | ".join(terms) + ")"

    def both(self):
        factors = [self.exclusive()]
        while True:
            token = self.peek()
            if token in ("&", "*"):
                self.take()
            elif token is None or token in ("|", "+", ")", "?", ":", "^", "'"):
                break
            factors.append(self.exclusive())
        return factors[0] if len(factors) == 1 else "(" + " & ".join(factors) + ")"

    def exclusive(self):
        factors = [self.unary()]
        while self.peek() == "^":
            self.take()
            factors.append(self.unary())
        return factors[0] if len(factors) == 1 else "(" + " ^ ".join(factors) + ")"

    def unary(self):
        if self.peek() == "!":
            self.take()
            return f"(F ^ {self.unary()})"
        value = self.primary()
        while self.peek() == "'":
            self.take()
            value = f"(F ^ {value})"
        return value

    def primary(self):
        token = self.take()
        if token == "(":
            value = self.ternary()
            self.take(")")
            return value
        if token == "0":
            return "0"
        if token == "1":
            return "F"
        if re.match(r"[A-Za-z_]", token):
            self.names.add(token)
            return f"m[{token!r}]"
        self.fail(f"unexpected '{token}'")

    def table(self, masks, full):
        return self.evaluate(masks, full) & full


@lru_cache(maxsize=None)
def variable_masks(count):
    size = 1 << count
    masks = []
    for index in range(count):
        mask = 0
        for row in range(size):
            if row >> index & 1:
                mask |= 1 << row
        masks.append(mask)
    return masks, (1 << size) - 1


def same_table(first, second, names=None):
    """Compare two functions by truth table over the union of their inputs."""
    first = first if isinstance(first, Function) else Function(first)
    second = second if isinstance(second, Function) else Function(second)
    names = sorted(names or (first.names | second.names))
    masks, full = variable_masks(len(names))
    env = dict(zip(names, masks))
    return first.table(env, full) == second.table(env, full)


# FLOP SIGNATURES

def drive_of(name):
    found = re.search(r"_(\d+)$", name)
    return int(found.group(1)) if found else None


@dataclass(eq=False)
class Flop:
    name: str
    where: str
    clocked_on: Function
    next_state: Function
    clear: Function = None
    preset: Function = None
    both: str = None
    both_inverted: str = None
    state: tuple = ("IQ", "IQN")
    scan_in: str = None
    scan_enable: str = None
    true_output: bool = True
    outputs: tuple = ("Q",)
    dont_use: bool = False

    @property
    def drive(self):
        return drive_of(self.name)

    @property
    def functions(self):
        return [f for f in (self.clocked_on, self.next_state, self.clear, self.preset) if f]

    @property
    def pins(self):
        names = set()
        for function in self.functions:
            names |= function.names
        return names - set(self.state)

    @property
    def clock(self):
        names = self.clocked_on.names - set(self.state)
        return next(iter(names)) if len(names) == 1 else None

    def behaviour(self, masks, full, state):
        env = dict(masks)
        env[self.state[0]] = state
        env[self.state[1]] = full ^ state
        clock = self.clocked_on.table(env, full)
        clear = self.clear.table(env, full) if self.clear else 0
        preset = self.preset.table(env, full) if self.preset else 0
        after = self.next_state.table(env, full) & (full ^ (clear | preset))
        both = (self.both or "X") if clear & preset else ""
        return (clock, after, clear, preset, both)

    # description
    def edge(self):
        return polarity(self.clocked_on, self.state, "rising", "falling")

    def asynchronous(self):
        parts = []
        if self.clear:
            parts.append(polarity(self.clear, self.state, "high clears", "low clears"))
        if self.preset:
            parts.append(polarity(self.preset, self.state, "high sets", "low sets"))
        if self.clear and self.preset:
            parts.append({"L": "reset wins", "H": "set wins", "N": "both hold",
                          "T": "both toggle", "X": "both unknown"}.get(self.both, "both unspecified"))
        return ", ".join(parts) if parts else "none"


def polarity(function, state, high, low):
    names = sorted(function.names - set(state))
    if len(names) == 1 and not function.names & set(state):
        masks, full = variable_masks(1)
        table = function.table({names[0]: masks[0]}, full)
        if table == masks[0]:
            return f"{names[0]} {high}"
        if table == full ^ masks[0]:
            return f"{names[0]} {low}"
    return f"when {function.text}"


def planned_flop(cell):
    where = f"cell table, {cell.name}"

    def level(pin):
        if pin is None:
            return None
        return Function(pin.pin if pin.sense == "high" else f"!{pin.pin}", where)

    enable, scan_in = cell.scan or (None, None)
    return Flop(
        name=cell.name,
        where=where,
        clocked_on=Function(cell.clock, where),
        next_state=Function(cell.next_state, where),
        clear=level(cell.clear),
        preset=level(cell.preset),
        both=cell.both,
        both_inverted={"L": "H", "H": "L"}.get(cell.both, cell.both),
        state=(celltable.STATE, f"{celltable.STATE}N"),
        scan_in=scan_in,
        scan_enable=enable,
        outputs=(cell.output,),
    )


def flop_from_cell(cell):
    name = cell.args[0] if cell.args else ""
    ffs = cell.sub("ff")
    if cell.sub("ff_bank") or len(ffs) > 1:
        raise LibertyError(f"{cell.where()}: cell {name} has more than one flop, "
                           "which this check does not compare")
    ff = ffs[0]
    if len(ff.args) != 2:
        raise LibertyError(f"{ff.where()}: ff group needs two state variables")
    state = tuple(ff.args)

    def function(attribute, required=False):
        found = ff.attr(attribute)
        if found is None:
            if required:
                raise LibertyError(f"{ff.where()}: ff of {name} has no {attribute}")
            return None
        return Function(found.value, ff.where(found.line))

    def both_value(attribute):
        found = ff.attr(attribute)
        if found is None:
            return None
        if found.value not in BOTH_VALUES:
            raise LibertyError(f"{ff.where(found.line)}: {attribute} '{found.value}' "
                               f"is not one of {', '.join(BOTH_VALUES)}")
        return found.value

    flop = Flop(
        name=name,
        where=cell.where(),
        clocked_on=function("clocked_on", required=True),
        next_state=function("next_state", required=True),
        clear=function("clear"),
        preset=function("preset"),
        both=both_value("clear_preset_var1"),
        both_inverted=both_value("clear_preset_var2"),
        state=state,
        dont_use=cell.value("dont_use") == "true",
    )

    # pins
    inputs, outputs = set(), []
    for pin in cell.sub("pin"):
        direction = pin.value("direction")
        if direction == "input":
            inputs.update(pin.args)
        elif direction == "output" and pin.value("function"):
            found = pin.attr("function")
            outputs.append((pin.args[0], Function(found.value, pin.where(found.line))))
    stray = flop.pins - inputs
    if stray:
        raise LibertyError(f"{ff.where()}: ff of {name} reads {', '.join(sorted(stray))}, "
                           "which is not an input pin")
    masks, full = variable_masks(2)
    env = {state[0]: masks[0], state[1]: full ^ masks[0]}
    flop.outputs = tuple(pin for pin, _ in outputs)
    flop.true_output = any(f.names <= set(state) and f.table(env, full) == masks[0]
                           for _, f in outputs)

    # scan roles
    for test_cell in cell.sub("test_cell"):
        for pin in test_cell.sub("pin"):
            role = pin.value("signal_type")
            for slot, wanted in (("scan_in", "test_scan_in"), ("scan_enable", "test_scan_enable")):
                if role != wanted:
                    continue
                if getattr(flop, slot) is not None or len(pin.args) != 1:
                    raise LibertyError(f"{pin.where()}: {name} has more than one {wanted} pin")
                if pin.args[0] not in inputs:
                    raise LibertyError(f"{pin.where()}: {wanted} pin {pin.args[0]} "
                                       f"is not an input pin of {name}")
                setattr(flop, slot, pin.args[0])
    return flop


# COMPARISON

@dataclass
class Variant:
    ties: tuple  # (pin, 0 or 1) pairs
    key: tuple
    data: bool  # next state still follows some data pin


def canonical(flop, ties):
    """Key that two flops share exactly when they have the same function.

    Scan pins are paired by role and the clock by clocked_on, every other pin in
    whichever order gives the smallest tables, so pin names drop out.
    """
    tied = dict(ties)
    remaining = sorted(flop.pins - set(tied))
    masks, full = variable_masks(len(remaining) + 1)
    constants = {pin: (full if value else 0) for pin, value in tied.items()}

    def behave(env):
        return flop.behaviour({**constants, **env}, full, masks[0])

    # support
    env = dict(zip(remaining, masks[1:]))
    support, data = [], False
    for pin in remaining:
        low = behave({**env, pin: 0})
        high = behave({**env, pin: full})
        if low != high:
            support.append(pin)
            if low[1] != high[1] and pin != flop.clock:
                data = True

    roles = [flop.clock, flop.scan_in, flop.scan_enable]
    present = tuple(role is not None and role in support for role in roles)
    free = [pin for pin in support if pin not in roles]
    if len(free) > MAX_FREE_PINS:
        raise LibertyError(f"{flop.where}: {flop.name} has {len(free)} data pins, "
                           f"more than the {MAX_FREE_PINS} this check compares")

    masks, full = variable_masks(4 + len(free))
    constants = {pin: (full if value else 0) for pin, value in tied.items()}
    constants.update({pin: 0 for pin in remaining if pin not in support})
    fixed = {role: masks[1 + index] for index, role in enumerate(roles)
             if role is not None and role in support}
    best = None
    for order in itertools.permutations(free):
        env = {**constants, **fixed, **dict(zip(order, masks[4:]))}
        candidate = flop.behaviour(env, full, masks[0])
        if best is None or candidate < best:
            best = candidate
    return Variant(tuple(sorted(tied.items())), (present, len(free), flop.true_output, best), data)


@lru_cache(maxsize=None)
def variants(flop):
    pins = sorted(flop.pins - {flop.clock})
    found = {}
    for pattern in itertools.product((None, 0, 1), repeat=len(pins)):
        ties = [(pin, value) for pin, value in zip(pins, pattern) if value is not None]
        variant = canonical(flop, ties)
        held = found.get(variant.key)
        if held is None or (len(variant.ties), variant.ties) < (len(held.ties), held.ties):
            found[variant.key] = variant
    return found


def same_function(flop, kit_flops, drive=None):
    """Kit flops with exactly the function of flop, at drive if one is given."""
    key = canonical(flop, ()).key
    return [k for k in kit_flops
            if canonical(k, ()).key == key and (drive is None or k.drive == drive)]


@dataclass
class Relation:
    kit: Flop
    kit_ties: tuple
    our_ties: tuple

    @property
    def count(self):
        return len(self.kit_ties) + len(self.our_ties)

    def describe(self, names=None, prose=False):
        text = names or self.kit.name
        if self.kit_ties:
            text += " with " + tie_text(self.kit_ties, prose)
        if self.our_ties:
            text += f" (ours with {tie_text(self.our_ties, prose)})"
        return text


def describe_related(relations):
    groups = {}
    for relation in relations:
        groups.setdefault((relation.kit_ties, relation.our_ties), []).append(relation)
    return [members[0].describe(", ".join(r.kit.name for r in members))
            for members in groups.values()]


def tie_text(ties, prose=False):
    words = [f"{pin} {'high' if value else 'low'}" for pin, value in ties]
    if prose and len(words) > 1:
        return ", ".join(words[:-1]) + " and " + words[-1]
    return ", ".join(words)


def nearest_relation(ours, kit):
    kit_variants = variants(kit)
    best = None
    for key, variant in variants(ours).items():
        other = kit_variants.get(key)
        if other is None or not variant.data:
            continue
        relation = Relation(kit, other.ties, variant.ties)
        if best is None or (relation.count, len(relation.our_ties)) < (best.count, len(best.our_ties)):
            best = relation
    return best


def kit_ties_covering(ours, kit):
    key = canonical(ours, ()).key
    for variant in variants(kit).values():
        if variant.key == key and variant.ties:
            return Relation(kit, variant.ties, ())
    return None


@dataclass
class Row:
    flop: Flop
    cell: celltable.Cell
    same_drive: list
    other_drive: list
    related: list
    covering: list

    @property
    def verdict(self):
        if self.same_drive:
            return "in kit as " + ", ".join(k.name for k in self.same_drive)
        return "not in kit"


def compare(kit_flops):
    rows = []
    for cell in celltable.rows():
        ours = planned_flop(cell)
        exact = same_function(ours, kit_flops)
        same_drive = [k for k in exact if k.drive in (ours.drive, None)]
        other_drive = [k for k in exact if k not in same_drive]
        relations = [r for k in kit_flops if k not in exact
                     for r in [nearest_relation(ours, k)] if r]
        related = []
        if relations:
            fewest = min(r.count for r in relations)
            related = sorted((r for r in relations if r.count == fewest),
                             key=lambda r: (len(r.our_ties), r.kit.name))
        covering = [r for k in kit_flops if k.drive == ours.drive and k not in exact
                    for r in [kit_ties_covering(ours, k)] if r]
        rows.append(Row(ours, cell, same_drive, other_drive, related, covering))
    return rows


# KIT

@dataclass
class KitFlops:
    flops: list
    libraries: list
    revisions: list
    other_sequential: list


@lru_cache(maxsize=None)
def _read_file(path, stamp):
    library = parse_liberty(path)
    flops, other = [], []
    for cell in library.sub("cell"):
        if cell.sub("ff") or cell.sub("ff_bank"):
            flops.append(flop_from_cell(cell))
        elif cell.sub("latch") or cell.sub("latch_bank") or cell.sub("statetable"):
            other.append(cell.args[0])
    revision = library.value("revision") or ""
    found = re.search(r"Revision:\s*(\S+)", revision)
    name = library.args[0] if library.args else path.name
    return flops, other, name, found.group(1) if found else revision


def read_file(path):
    path = Path(path)
    try:
        status = path.stat()
    except OSError as error:
        raise LibertyError(f"{path}: cannot read Liberty file ({error.strerror})") from None
    return _read_file(path, (status.st_mtime_ns, status.st_size))


def read_kit(paths):
    if not paths:
        raise LibertyError("no Liberty files to read")
    first_flops = None
    libraries, revisions = [], []
    for path in paths:
        flops, other, name, revision = read_file(path)
        libraries.append(name)
        if revision and revision not in revisions:
            revisions.append(revision)
        if first_flops is None:
            first_flops, first_other, first_path = flops, other, path
            continue
        held = {f.name: f for f in first_flops}
        names = {f.name for f in flops}
        if names != set(held):
            missing = sorted(names ^ set(held))
            raise LibertyError(f"{path}: flop cells differ from {first_path} "
                               f"({', '.join(missing)})")
        for flop in flops:
            if canonical(flop, ()).key != canonical(held[flop.name], ()).key:
                raise LibertyError(f"{flop.where}: {flop.name} has another function "
                                   f"than in {first_path}")
    if not first_flops:
        raise LibertyError(f"{paths[0]}: no cell with an ff group")
    return KitFlops(sorted(first_flops, key=lambda f: f.name), libraries, revisions,
                    sorted(first_other))


# DOCUMENT

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell.replace("|", "\\|") for cell in row) + " |" for row in rows]
    return lines


def render(kit, rows):
    corners = ", ".join(re.sub(r"^sg13g2_stdcell_", "", name) for name in kit.libraries)
    revision = f", revision {', '.join(kit.revisions)}" if kit.revisions else ""
    count = len(kit.flops)
    lines = [
        "<!-- Generated by `python -m uptide.kitcheck`. Do not edit by hand. -->",
        "",
        "# Kit coverage",
        "",
        f"We read the {count} flip-flops (cells with an ff group) of the kit's sg13g2_stdcell "
        f"Liberty files{revision}, at {len(kit.libraries)} "
        f"{'corner' if len(kit.libraries) == 1 else 'corners'} ({corners}), and compared "
        "each with the Uptide cells. Two cells have the same function when the clock edge, "
        "the next state, the asynchronous clear and preset with the result when both are "
        "asserted, the scan pins and a true Q output are all equal. Functions are compared by "
        "truth table. Scan-in and scan-enable pins are paired by their signal_type in the "
        "test_cell group and the other pins in whichever order makes the tables equal, so "
        "pin names play no part. The drive is the _1, _2 or _4 suffix of the cell name.",
        "",
    ]
    if len(kit.libraries) > 1:
        lines += ["Every flip-flop has the same function at every corner.", ""]
    if kit.other_sequential:
        lines += [f"The latches and clock gates ({len(kit.other_sequential)} cells) "
                  "have no ff group and were not compared.", ""]
    duplicates = [row for row in rows if row.same_drive]
    if duplicates:
        lines += ["Kit cells with the function of an Uptide cell at the same drive were found "
                  "(see the verdicts below).", ""]
    else:
        lines += ["No kit cell has the function of an Uptide cell at the same drive.", ""]

    lines += ["## Uptide cells", ""]
    lines += table(
        ["cell", "next state", "asynchronous", "drive", "release",
         "same function, other drive", "related kit cells", "verdict"],
        [[row.flop.name, f"`{row.cell.next_state}`", row.flop.asynchronous(),
          str(row.flop.drive), row.cell.release,
          ", ".join(k.name for k in row.other_drive) or "none",
          "<br>".join(describe_related(row.related)) or "none", row.verdict]
         for row in rows])
    lines += [
        "",
        "A related kit cell has the Uptide function once some pins are tied high or low, "
        "its own or ours. Only the kit cells that need the fewest ties are listed, "
        "and the tied result must still follow a data pin. Every cell is clocked on the "
        "rising edge of CLK and has a single output Q. The next state is written in terms of "
        "the stored state IQ.",
        "",
    ]

    covered = [(row, relation) for row in rows for relation in row.covering]
    if covered:
        lines += ["## Tied kit cells", "",
                  "These kit cells give an Uptide function at the same drive once some of "
                  "their own pins are tied. They count as related, not as the same cell.", ""]
        for row, relation in covered:
            note = " The kit marks it dont_use." if relation.kit.dont_use else ""
            lines.append(f"- {row.flop.name} is {relation.describe(prose=True)}.{note}")
        lines.append("")

    lines += ["## Kit flip-flops", ""]
    lines += table(
        ["kit cell", "drive", "clock", "next state", "asynchronous", "scan in, enable",
         "outputs", "dont_use"],
        [[k.name, str(k.drive) if k.drive is not None else "unknown", k.edge(),
          f"`{k.next_state.text}`", k.asynchronous(),
          f"{k.scan_in}, {k.scan_enable}" if k.scan_in or k.scan_enable else "none",
          ", ".join(k.outputs) or "none", "yes" if k.dont_use else "no"]
         for k in kit.flops])
    return "\n".join(lines) + "\n"


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m uptide.kitcheck",
        description="Check that no kit flip-flop has the function of an Uptide cell.")
    parser.add_argument("--kit", default=KIT)
    parser.add_argument("--lib", action="append", type=Path,
                        help="Liberty file to read in place of the kit's (repeatable)")
    parser.add_argument("--doc", type=Path, default=DOC)
    parser.add_argument("--check", action="store_true",
                        help="fail if the document differs from the rebuilt one")
    args = parser.parse_args(argv)

    try:
        paths = args.lib or stdcell_libs(args.kit)
        if not paths:
            raise KitError(f"no sg13g2_stdcell Liberty files in kit '{args.kit}'")
        kit = read_kit(paths)
        rows = compare(kit.flops)
    except (KitError, LibertyError, celltable.CellTableError) as error:
        print(f"kitcheck: {error}", file=sys.stderr)
        return 2

    for row in rows:
        print(f"{row.flop.name:16} drive {row.flop.drive}  {row.verdict}")
    duplicates = [row for row in rows if row.same_drive]
    for row in duplicates:
        names = ", ".join(f"{k.name} ({k.where})" for k in row.same_drive)
        print(f"kitcheck: {row.flop.name} duplicates kit cell {names}", file=sys.stderr)

    text = render(kit, rows)
    if args.check:
        try:
            held = args.doc.read_text()
        except OSError as error:
            print(f"kitcheck: {args.doc}: {error.strerror}", file=sys.stderr)
            return 1
        if held != text:
            print(f"kitcheck: {args.doc} differs from the rebuilt table; "
                  "run python -m uptide.kitcheck", file=sys.stderr)
            return 1
    if duplicates:
        return 1
    if not args.check:
        args.doc.parent.mkdir(parents=True, exist_ok=True)
        args.doc.write_text(text)
        print(f"wrote {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
