import argparse
import ast
import operator
import re
import sys
from pathlib import Path

from uptide.kit import KitError, kit_root

EPSILON_0 = 8.8541878128e-12  # F/m
UNIT_LENGTH = 1e-6  # PSP's LEN and WEN, m
TOLERANCE = 0.30  # hand figure against the bench, larger over smaller, less one
WRAPPERS = {"sg13_lv_nmos": "sg13g2_lv_nmos_psp", "sg13_lv_pmos": "sg13g2_lv_pmos_psp"}
SUPPLIES = ("VDD", "VSS")
SUFFIXES = {"meg": 1e6, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9, "t": 1e12}
REQUIRED = ("swgeo", "swjunasym", "toxo", "epsroxo", "toxovo", "lov", "lap", "wot", "dlq", "dwq", "cfrw", "cgbovl")
OPTIONAL = ("lvaro", "lvarl", "lvarw", "wvaro", "wvarl", "wvarw")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


class InputCapError(Exception):
    pass


# NUMBERS AND EXPRESSIONS
def spice_number(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?", text.strip().lower())
    if not match:
        raise InputCapError(f"{where}: cannot read number {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def evaluate(expression, names, where):
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise InputCapError(f"{where}: {node.id} is not defined")
            return names[node.id]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        raise InputCapError(f"{where}: cannot evaluate {expression!r}")

    try:
        tree = ast.parse(expression.strip().strip("'"), mode="eval")
    except SyntaxError:
        raise InputCapError(f"{where}: cannot evaluate {expression!r}") from None
    return walk(tree)


# KIT FILES
def logical_lines(path):
    """Lines of a SPICE file with continuations joined, each with its first line number."""
    path = Path(path)
    if not path.is_file():
        raise InputCapError(f"{path}: not found")
    lines = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1][1] += " " + line[1:]
        else:
            lines.append([number, line])
    return [(number, text) for number, text in lines]


def assignments(text):
    return {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*('[^']*'|[^\s=']+)", text)}


def read_corner(path, section):
    params = {}
    inside = False
    for number, line in logical_lines(path):
        words = line.split()
        if words[:2] == [".LIB", section]:
            inside = True
        elif words[:2] == [".ENDL", section]:
            return params
        elif inside and words and words[0].lower() == ".param":
            for key, value in assignments(line[len(words[0]):]).items():
                params[key] = evaluate(value, params, f"{path}:{number}")
    raise InputCapError(f"{path}: no complete section {section}")


def read_wrappers(path):
    wrappers = {}
    for _, line in logical_lines(path):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] in WRAPPERS:
            wrappers[words[1]] = assignments(line)
    return wrappers


def read_model(path, name):
    for number, line in logical_lines(path):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".model" and words[1] == name:
            return number, assignments(line)
    raise InputCapError(f"{path}: no model {name}")


# EXTRACTED NETLIST
def read_netlist(path):
    devices = []
    capacitors = []
    for number, line in logical_lines(path):
        words = line.split()
        where = f"{path}:{number}"
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends", ".end"):
            continue
        head = words[0][0].upper()
        if head == "X" and len(words) >= 6 and words[5] in WRAPPERS and all("=" not in w for w in words[1:6]):
            params = {key: spice_number(value, where) for key, value in assignments(" ".join(words[6:])).items()}
            if "w" not in params or "l" not in params:
                raise InputCapError(f"{where}: {words[0]} has no w or l")
            devices.append({"name": words[0], "nets": dict(zip("dgsb", words[1:5])), "model": words[5], "params": params})
        elif head == "C" and len(words) == 4:
            capacitors.append((words[1], words[2], spice_number(words[3], where)))
        else:
            raise InputCapError(f"{where}: cannot read {line.strip()!r}")
    return devices, capacitors


# PSP CHARGE PARAMETERS
def psp_capacitances(model, names, width, length, fingers, where):
    """COX, CGOV, CFR and CGBOV of one device as PSP 103 scales them (SWGEO 1, symmetric junctions)."""
    values = {}
    for key in REQUIRED:
        if key not in model:
            raise InputCapError(f"{where}: model has no {key}")
        values[key] = evaluate(model[key], names, where)
    for key in OPTIONAL:
        values[key] = evaluate(model[key], names, where) if key in model else 0.0
    if values["swgeo"] != 1 or values["swjunasym"] != 0:
        raise InputCapError(f"{where}: only swgeo 1 with swjunasym 0 is covered")

    finger_width = width / fingers
    inverse_length = UNIT_LENGTH / length
    inverse_width = UNIT_LENGTH / finger_width
    length_shift = values["lvaro"] * (1 + values["lvarl"] * inverse_length) * (1 + values["lvarw"] * inverse_width)
    width_shift = values["wvaro"] * (1 + values["wvarl"] * inverse_length) * (1 + values["wvarw"] * inverse_width)
    length_cv = max(length + length_shift - 2 * values["lap"] + values["dlq"], 1e-9)
    width_cv = max(finger_width + width_shift - 2 * values["wot"] + values["dwq"], 1e-9)
    drawn_length_cv = max(length + length_shift + values["dlq"], 1e-9)
    drawn_width_cv = max(finger_width + width_shift + values["dwq"], 1e-9)

    permittivity = EPSILON_0 * values["epsroxo"]
    per_finger = {
        "COX": permittivity * width_cv * length_cv / values["toxo"],
        "CGOV": permittivity * width_cv * max(values["lov"], 0.0) / values["toxovo"],
        "CFR": max(values["cfrw"] * drawn_width_cv / UNIT_LENGTH, 0.0),
        "CGBOV": max(values["cgbovl"] * drawn_length_cv / UNIT_LENGTH, 0.0),
    }
    return {term: value * fingers for term, value in per_finger.items()}


# HAND CALCULATION
def factor(net, pin, opposite, where):
    """Charge over swing in units of the capacitance: 2 against a net that swings the other way, else 1."""
    if net == pin:
        raise InputCapError(f"{where}: {pin} reaches a diffusion, which a gate-only calculation does not cover")
    return 2 if net in opposite else 1


def hand_capacitance(netlist, pin, opposite, models, corner):
    models = Path(models)
    names = read_corner(models / "cornerMOSlv.lib", corner)
    wrappers = read_wrappers(models / "sg13g2_moslv_mod.lib")
    card = models / "sg13g2_moslv_parm.lib"
    devices, capacitors = read_netlist(netlist)

    rows = []
    gates = [device for device in devices if device["nets"]["g"] == pin]
    if not gates:
        raise InputCapError(f"{netlist}: no gate on {pin}")
    for device in devices:
        if device not in gates and pin in device["nets"].values():
            raise InputCapError(f"{netlist}: {pin} reaches a diffusion of {device['name']}, not only gates")
    for device in gates:
        if device["model"] not in wrappers:
            raise InputCapError(f"{models}/sg13g2_moslv_mod.lib: no subcircuit {device['model']}")
        instance = {key: spice_number(value, device["name"]) for key, value in wrappers[device["model"]].items()
                    if key in ("ng", "pre_layout")}
        instance.update({key: value for key, value in device["params"].items() if key in ("ng", "pre_layout")})
        number, model = read_model(card, WRAPPERS[device["model"]])
        where = f"{card}:{number} for {device['name']}"
        terms = psp_capacitances(model, {**names, **instance}, device["params"]["w"], device["params"]["l"],
                                 instance.get("ng", 1.0), where)
        label = f"{device['name']} {device['model']}"
        nets = device["nets"]
        rows.append((label, "COX, channel", terms["COX"], 1))
        for side in "ds":
            rows.append((label, f"CGOV, overlap to {nets[side]}", terms["CGOV"], factor(nets[side], pin, opposite, label)))
            rows.append((label, f"CFR, fringe to {nets[side]}", terms["CFR"], factor(nets[side], pin, opposite, label)))
        rows.append((label, f"CGBOV, overlap to {nets['b']}", terms["CGBOV"], factor(nets["b"], pin, opposite, label)))

    for first, second, farad in capacitors:
        if pin in (first, second):
            other = second if first == pin else first
            rows.append(("wiring", f"{pin} to {other}", farad, factor(other, pin, opposite, "wiring")))
    return rows


def total(rows):
    return sum(farad * weight for _, _, farad, weight in rows)


def agreement(hand, bench):
    """Larger over smaller of the two figures, and whether it lies within the tolerance."""
    if hand <= 0 or bench <= 0:
        raise InputCapError(f"figures must be positive, got {hand} and {bench}")
    ratio = max(hand, bench) / min(hand, bench)
    return ratio, ratio <= 1 + TOLERANCE


def table(rows):
    lines = ["| part | term | C (fF) | factor | C x factor (fF) |", "|---|---|---|---|---|"]
    for part, term, farad, weight in rows:
        lines.append(f"| {part} | {term} | {farad * 1e15:.4f} | {weight} | {farad * weight * 1e15:.4f} |")
    lines.append(f"| total | | | | {total(rows) * 1e15:.3f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uptide.inputcap")
    parser.add_argument("netlist")
    parser.add_argument("--pin", default="D")
    parser.add_argument("--opposite", default="", help="nets that swing against the pin, comma separated")
    parser.add_argument("--corner", default="mos_tt", help="section of cornerMOSlv.lib")
    parser.add_argument("--models", help="kit's ngspice model folder")
    parser.add_argument("--bench", type=float, help="bench figure in fF to compare with")
    args = parser.parse_args(argv)

    try:
        models = args.models or kit_root() / "libs.tech" / "ngspice" / "models"
        opposite = {net for net in args.opposite.split(",") if net}
        rows = hand_capacitance(args.netlist, args.pin, opposite, models, args.corner)
        print(table(rows))
        if args.bench is not None:
            ratio, within = agreement(total(rows) * 1e15, args.bench)
            print(f"bench {args.bench:.3f} fF, hand over bench {total(rows) * 1e15 / args.bench:.3f}")
            if not within:
                print(f"fail: the figures differ by a factor of {ratio:.3f}, over {1 + TOLERANCE}")
                return 1
    except (InputCapError, KitError) as error:
        print(f"fail: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
