import argparse
import sys
from decimal import Decimal, InvalidOperation
from pathlib import Path

SUPPLIES = ("VDD", "VSS")
PIN_SPAN = Decimal("0.63")  # um of Metal1 along x on every signal pin
METAL2_CLEARANCE = Decimal("0.41")  # um from a pin's x-span to any cell Metal2


class GeometryError(Exception):
    pass


def read(path):
    """Signal pins' Metal1 rectangles and every Metal2 rectangle of a one-macro LEF, in um."""
    path = Path(path)
    if not path.is_file():
        raise GeometryError(f"{path}: not found")
    pins = {}
    metal2 = []
    pin = None
    layer = None
    in_obs = False
    macros = 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.replace(";", " ").split()
        if not words:
            continue
        head = words[0]
        if head == "MACRO":
            macros += 1
        elif head == "PIN":
            if len(words) != 2:
                raise GeometryError(f"{path}:{number}: cannot read {line.strip()!r}")
            pin = words[1]
            pins.setdefault(pin, [])
        elif head == "OBS":
            in_obs = True
            pin = None
        elif head == "LAYER":
            layer = words[1] if len(words) > 1 else None
        elif head == "END" and len(words) == 1 and in_obs:
            in_obs = False
        elif head == "END" and len(words) == 2 and words[1] == pin:
            pin = None
        elif head == "RECT":
            try:
                values = [Decimal(word) for word in words[1:]]
            except InvalidOperation:
                raise GeometryError(f"{path}:{number}: cannot read {line.strip()!r}") from None
            if len(values) != 4 or values[2] <= values[0] or values[3] <= values[1]:
                raise GeometryError(f"{path}:{number}: cannot read {line.strip()!r}")
            if layer == "Metal2":
                metal2.append(values)
            elif layer == "Metal1" and pin is not None:
                pins[pin].append(values)
    if macros != 1:
        raise GeometryError(f"{path}: holds {macros} macros, not one")
    signals = {name: rects for name, rects in pins.items() if name not in SUPPLIES}
    if not signals:
        raise GeometryError(f"{path}: no signal pin")
    return signals, metal2


def problems(pins, metal2):
    """Each pin whose Metal1 spans less than PIN_SPAN, and each Metal2 rectangle
    within METAL2_CLEARANCE of a pin's x-span."""
    found = []
    for name, rects in sorted(pins.items()):
        if not rects:
            found.append(f"pin {name}: no Metal1 shape")
            continue
        widest = max(rects, key=lambda rect: rect[2] - rect[0])
        span = widest[2] - widest[0]
        if span < PIN_SPAN:
            found.append(f"pin {name}: Metal1 spans {span} um in x, under {PIN_SPAN}")
        low, high = min(rect[0] for rect in rects), max(rect[2] for rect in rects)
        for rect in metal2:
            gap = max(rect[0] - high, low - rect[2])
            if gap < METAL2_CLEARANCE:
                found.append(f"pin {name}: Metal2 at x = {rect[0]} to {rect[2]} um stands {max(gap, 0)} um "
                             f"from its x-span, under {METAL2_CLEARANCE}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uptide.pingeometry",
                                     description="Pin span and Metal2 clearance of LEF abstracts")
    parser.add_argument("lefs", nargs="+")
    args = parser.parse_args(argv)
    failed = False
    for lef in args.lefs:
        try:
            pins, metal2 = read(lef)
        except GeometryError as error:
            print(f"pin geometry: fail: {error}")
            failed = True
            continue
        found = problems(pins, metal2)
        for line in found:
            print(f"pin geometry: fail: {lef}: {line}")
        if not found:
            print(f"pin geometry: pass: {lef}, {len(pins)} signal pins span {PIN_SPAN} um or more, "
                  f"{len(metal2)} Metal2 shapes stand {METAL2_CLEARANCE} um or more from them")
        failed |= bool(found)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
