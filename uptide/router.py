from dataclasses import dataclass, field

from uptide.devices import METAL1, METAL1_PIN, METAL2, POLY, Rect, box


class RoutingError(Exception):
    pass


@dataclass
class Terminal:
    net: str
    x: int
    kind: str  # "diffusion" or "gate"
    side: str  # "n", "p" (the row it comes from) or "full" (a gate line that crosses the channel)
    strip: Rect = None  # Metal1 over the diffusion contacts
    gate_end: int = 0  # y where the gate poly ends on the channel side


@dataclass
class Route:
    net: str
    shapes: list
    tracks: set
    jumpers: int = 0
    jogs: int = 0
    pin: Rect = None


@dataclass
class Channel:
    """Horizontal Metal1 tracks between the rows, by centre y in nm."""
    tracks: list
    low: int  # lowest y a channel shape may reach
    high: int

    def index(self, y):
        return self.tracks.index(y)


def make_channel(rules, n_strip_top, p_strip_bottom, pad_reach=None):
    """Horizontal tracks between the narrowest devices' contact strips.

    The pitch lets any track carry a Via1 landing beside a plain wire on the next
    track (design review R9): half the landing, the Metal1 space and half a wire.
    Where the tracks leave room, they move up or down so that a poly pad fits on
    every one of them (`pad_reach` gives the lowest and highest pad centre).
    """
    width = rules.nm("M1_a")
    space = rules.nm("M1_b")
    landing = rules.nm("V1_a") + 2 * rules.nm("V1_c")
    pitch = rules.snap_nm(landing / 2 + space + width / 2)
    first = rules.snap_nm(n_strip_top + space + width // 2)
    last = p_strip_bottom - space - width // 2
    count = (last - first) // pitch + 1
    if count < 1:
        raise RoutingError("the rows leave no channel track")
    if pad_reach is not None:
        low, high = pad_reach
        spare = last - (first + (count - 1) * pitch)
        lift = min(max(low - first, 0), spare)
        first += lift - lift % rules.nm("grid")
    tracks = [first + k * pitch for k in range(count)]
    return Channel(tracks, n_strip_top, p_strip_bottom)


class Router:
    def __init__(self, plane, prims, channel, width, pin_length, pin_clearance):
        self.plane = plane
        self.prims = prims
        self.channel = channel
        self.width = width
        self.pin_length = pin_length
        self.pin_clearance = pin_clearance
        self.keepout = []  # x-spans that cell Metal2 keeps clear of
        self.routes = {}
        self.corridors = []  # (x, net) of every diffusion terminal, whose branches cross the channel
        self.gates = []  # (x, net) of every gate terminal
        self.ports = set()
        self.allowed = {}  # net: the track centres its trunks may take, from the recipe
        self._attached = {}

    # ATTACHMENTS
    def _branch(self, terminal, y):
        """Metal1 from a contact strip straight to the trunk."""
        half = self.prims.m1_width // 2
        strip = terminal.strip
        if terminal.side == "n":
            return [Rect(METAL1, terminal.x - half, strip.y0, terminal.x + half, y + half, terminal.net)]
        return [Rect(METAL1, terminal.x - half, y - half, terminal.x + half, strip.y1, terminal.net)]

    def _strip_landing(self, terminal):
        """Metal1 around a via on a contact strip, large enough for the Metal1 area rule."""
        prims = self.prims
        strip = terminal.strip
        short, long = prims.landing
        height = max(strip.y1 - strip.y0, long)
        width = max(short, prims.rules.snap_nm(-(-prims.m1_area // height)))
        width += width % 10  # keep the centre on the grid
        if terminal.side == "n":
            pad = Rect(METAL1, terminal.x - width // 2, strip.y1 - height, terminal.x + width // 2, strip.y1, terminal.net)
            via_y = strip.y1 - long // 2
        else:
            pad = Rect(METAL1, terminal.x - width // 2, strip.y0, terminal.x + width // 2, strip.y0 + height, terminal.net)
            via_y = strip.y0 + long // 2
        return pad, via_y

    def _jumper(self, terminal, y):
        """Via1 on the strip, Metal2 across the channel, Via1 on the trunk."""
        pad, via_y = self._strip_landing(terminal)
        net = terminal.net
        low = self.prims.via1(terminal.x, via_y, net, along_x=False)
        high = self.prims.via1(terminal.x, y, net, along_x=True)
        metal2 = self.prims.jumper(terminal.x, via_y, y, net)
        return [pad] + low + high + [metal2]

    def _gate_jumper(self, terminal, y_pad, y):
        """Poly contact on another track with a Via1 over it, and Metal2 to the trunk."""
        prims = self.prims
        half = prims.gate_length // 2
        net = terminal.net
        shapes = []
        if terminal.side in ("n", "p"):
            low, high = sorted((y_pad, terminal.gate_end))
            shapes.append(Rect(POLY, terminal.x - half, low, terminal.x + half, high, net))
        shapes += prims.poly_contact(terminal.x, y_pad, net, along_x=False)
        shapes += prims.via1(terminal.x, y_pad, net, along_x=False)
        shapes += prims.via1(terminal.x, y, net, along_x=True)
        shapes.append(prims.jumper(terminal.x, y_pad, y, net))
        return shapes

    def _pads(self, terminal, y):
        """Poly contact choices for a gate: centred on the gate line or shifted along x,
        with the Metal1 end caps along x or y. A pad shifted past the gate line is joined
        to it by a poly neck at the pad's height."""
        prims = self.prims
        half = prims.gate_length // 2
        extension = []
        if terminal.side in ("n", "p") and y != terminal.gate_end:
            low, high = sorted((y, terminal.gate_end))
            extension.append(Rect(POLY, terminal.x - half, low, terminal.x + half, high, terminal.net))
        shift = (prims.pad - prims.gate_length) // 2
        choices = [(0, True), (shift, False), (-shift, False), (shift, True), (-shift, True)]
        choices += [(sign * 2 * shift, along_x) for sign in (1, -1) for along_x in (False, True)]
        for offset, along_x in choices:
            x = terminal.x + offset
            neck = []
            if abs(offset) > shift:
                low, high = sorted((terminal.x, x))
                neck.append(Rect(POLY, low - half, y - half, high + half, y + half, terminal.net))
            # end caps along y reach toward the next tracks, so they come last
            yield abs(offset) // 10 + (0 if along_x else 40), \
                extension + neck + prims.poly_contact(x, y, terminal.net, along_x)

    def _blocking(self, net, shapes):
        """Penalty for Metal1 that stands in the way of a diffusion contact not yet routed."""
        reach = self.prims.m1_space + self.prims.m1_width // 2
        # a pad within this of another gate line leaves that gate no pad on the track
        pad_reach = self.prims.pad // 2 + self.prims.poly_space
        penalty = 0
        for shape in shapes:
            if shape.layer == METAL1:
                for x, other in self.corridors:
                    if other != net and other not in self.routes and shape.x0 - reach < x < shape.x1 + reach:
                        penalty += 5
            elif shape.layer == POLY:
                for x, other in self.gates:
                    if other != net and other not in self.routes and shape.x0 - pad_reach < x < shape.x1 + pad_reach:
                        penalty += 300
        return penalty

    def _metal2_clear(self, shapes):
        for shape in shapes:
            if shape.layer != METAL2:
                continue
            for x0, x1 in self.keepout:
                if shape.x0 < x1 + self.pin_clearance and x0 - self.pin_clearance < shape.x1:
                    return False
        return True

    def attach(self, terminal, y, metal1_only=False):
        """Cheapest legal way to join a terminal to a trunk at y: (cost, shapes, jumpers).
        With `metal1_only`, a diffusion terminal takes no Metal2 branch."""
        key = (terminal.net, terminal.x, terminal.kind, terminal.side, y, metal1_only, len(self.plane.shapes))
        if key not in self._attached:
            self._attached[key] = self._attach(terminal, y, metal1_only)
        return self._attached[key]

    def _attach(self, terminal, y, metal1_only=False):
        if terminal.kind == "gate":
            options = []
            for cost, shapes in self._pads(terminal, y):
                if self.plane.fits(*shapes):
                    options.append((cost + self._blocking(terminal.net, shapes), shapes, 0))
            for y_pad in self.channel.tracks:
                if y_pad == y or (terminal.side == "n" and y_pad > y) or (terminal.side == "p" and y_pad < y):
                    continue
                for cost, shapes in self._pads(terminal, y_pad):
                    pad = shapes[-1]
                    strap = self._jog(terminal.net, (pad.x0 + pad.x1) // 2, y_pad, y)
                    if self.plane.fits(*shapes, strap):
                        cost += 20 + abs(y_pad - y) // 100 + self._blocking(terminal.net, shapes + [strap])
                        options.append((cost, shapes + [strap], 0))
            if not options:
                for y_pad in self.channel.tracks:
                    if y_pad == y or (terminal.side == "n" and y_pad > y) or (terminal.side == "p" and y_pad < y):
                        continue
                    if abs(y_pad - y) < self.prims.via + self.prims.via_space:
                        continue
                    shapes = self._gate_jumper(terminal, y_pad, y)
                    if self._metal2_clear(shapes) and self.plane.fits(*shapes):
                        # Short poly first, which leaves the middle of the channel free
                        reach = abs(y_pad - (terminal.gate_end if terminal.side in ("n", "p") else y))
                        cost = 100 + reach // 100 + self._blocking(terminal.net, shapes)
                        options.append((cost, shapes, 1))
            return min(options, key=lambda option: option[0], default=None)
        toward_trunk = (y > terminal.strip.y1) if terminal.side == "n" else (y < terminal.strip.y0)
        if not toward_trunk:
            return None
        # Metal2 first: a branch on Metal2 lets the trunks of other nets pass under it,
        # as in a two-layer channel, where a Metal1 branch would close the channel.
        # A port keeps Metal1 branches, since its pin keeps Metal2 away. Next to the
        # strip the two vias would stand closer than V1.b, or their landings closer than M1.b.
        found = []
        _, via_y = self._strip_landing(terminal)
        short, long = self.prims.landing
        far = abs(via_y - y) >= max(self.prims.via + self.prims.via_space,
                                    long // 2 + self.prims.m1_space + short // 2)
        if far and not metal1_only and terminal.net not in self.ports:
            shapes = self._jumper(terminal, y)
            if self._metal2_clear(shapes) and self.plane.fits(*shapes):
                found.append((10, shapes, 1))
        shapes = self._branch(terminal, y)
        if self.plane.fits(*shapes):
            # a branch to the track next to its row closes no other track
            crossed = [track for track in self.channel.tracks
                       if terminal.strip.y1 < track < y or y < track < terminal.strip.y0]
            found.append((50 + abs(y - terminal.strip.y1) // 100 if crossed else 5, shapes, 0))
        return min(found, key=lambda option: option[0], default=None)

    # TRUNKS
    def _trunk(self, net, y, x0, x1):
        half = self.prims.m1_width // 2
        return Rect(METAL1, x0, y - half, x1, y + half, net)

    def _extent(self, shapes, terminals):
        """x-span of a trunk: the Metal1 that each attachment leaves on the track."""
        if not shapes:
            half = self.prims.m1_width // 2
            xs = [t.x for t in terminals]
            return min(xs) - half, max(xs) + half
        return min(s.x0 for s in shapes), max(s.x1 for s in shapes)

    def _single(self, net, terminals, y, straight=None):
        """Every terminal on one trunk at y; with `straight`, that row's diffusion terminals
        reach the trunk on Metal1, which leaves Metal2 free above them for another net."""
        shapes, cost, jumpers = [], 0, 0
        for terminal in terminals:
            found = self.attach(terminal, y, metal1_only=terminal.side == straight)
            if found is None:
                return None
            cost += found[0]
            jumpers += found[2]
            shapes += found[1]
        on_track = [s for s in shapes if s.layer == METAL1 and s.y0 <= y <= s.y1]
        x0, x1 = self._extent(on_track, terminals)
        trunk = self._trunk(net, y, x0, x1)
        if not self.plane.fits(trunk, *shapes):
            return None
        return cost + self._track_cost(trunk), [trunk] + shapes, jumpers, 0

    def _track_cost(self, trunk):
        """Trunk length on a middle track, which is the only kind that takes a pad."""
        y = (trunk.y0 + trunk.y1) // 2
        if y in (self.channel.tracks[0], self.channel.tracks[-1]):
            return 0
        return (trunk.x1 - trunk.x0) // 200

    def _jog(self, net, x, y_a, y_b):
        half = self.prims.m1_width // 2
        low, high = sorted((y_a, y_b))
        return Rect(METAL1, x - half, low - half, x + half, high + half, net)

    def _dogleg(self, net, terminals, y_left, y_right, split):
        """Terminals left of the split on one track, the rest on another, joined by a Metal1 jog."""
        left = [t for t in terminals if t.x < split]
        right = [t for t in terminals if t.x >= split]
        if not left or not right:
            return None
        shapes, cost, jumpers = [], 100, 0
        for group, y in ((left, y_left), (right, y_right)):
            for terminal in group:
                found = self.attach(terminal, y)
                if found is None:
                    return None
                cost += found[0]
                jumpers += found[2]
                shapes += found[1]
        jog = self._jog(net, split, y_left, y_right)
        half = self.prims.m1_width // 2
        trunks = []
        for group, y in ((left, y_left), (right, y_right)):
            on_track = [s for s in shapes if s.layer == METAL1 and s.y0 <= y <= s.y1]
            x0, x1 = self._extent(on_track, group)
            trunks.append(self._trunk(net, y, min(x0, split - half), max(x1, split + half)))
        cost += sum(self._track_cost(trunk) for trunk in trunks)
        if self.plane.fits(jog, *trunks, *shapes):
            return cost, trunks + [jog] + shapes, jumpers, 1
        # a jog that would cross other trunks goes up to Metal2 instead
        if abs(y_left - y_right) < self.prims.via + self.prims.via_space:
            return None
        hop = self.prims.via1(split, y_left, net, along_x=True) + self.prims.via1(split, y_right, net, along_x=True)
        hop.append(self.prims.jumper(split, y_left, y_right, net))
        if self._metal2_clear(hop) and self.plane.fits(*hop, *trunks, *shapes):
            return cost + 100, trunks + hop + shapes, jumpers + 1, 1
        return None

    def options(self, net, terminals, jog_sites=(), pin_height=None, limit=None):
        """Legal routes of a net, cheapest first: single tracks, then doglegs."""
        if not terminals:
            raise RoutingError(f"net {net}: no terminals to route")
        terminals = sorted(terminals, key=lambda t: t.x)
        self._attached = {}
        found = []
        sides = {t.side for t in terminals if t.kind == "diffusion"}
        straights = [None] + (["p", "n"] if sides == {"p", "n"} else [])
        tracks = [y for y in self.channel.tracks if y in self.allowed.get(net, self.channel.tracks)]
        for y in tracks:
            for straight in straights:
                option = self._single(net, terminals, y, straight)
                if option and pin_height:
                    option = self._with_pin(net, option, pin_height)
                if option:
                    found.append(option + ({y},))
        low, high = min(t.x for t in terminals), max(t.x for t in terminals)
        # A long net may also run on an edge track, where no pad fits, and jog to a
        # middle track only near its pads.
        edges = (self.channel.tracks[0], self.channel.tracks[-1])
        long_net = high - low > 2 * self.prims.pitch_break
        if not found or long_net:
            doglegs = []
            for split in [x for x in jog_sites if low < x < high]:
                for y_left in tracks:
                    for y_right in tracks:
                        if y_left == y_right or found and y_left not in edges and y_right not in edges:
                            continue
                        option = self._dogleg(net, terminals, y_left, y_right, split)
                        if option and pin_height:
                            option = self._with_pin(net, option, pin_height)
                        if option:
                            doglegs.append(option + ({y_left, y_right},))
            found += sorted(doglegs, key=lambda option: option[0])
        found.sort(key=lambda option: option[0])
        return found if limit is None else found[:limit]

    def commit(self, net, option):
        cost, shapes, jumpers, jogs, tracks = option[:4] + option[-1:]
        self.plane.add(*shapes)
        route = Route(net, shapes, tracks, jumpers, jogs)
        if len(option) == 6:
            route.pin = option[4].moved(layer=METAL1_PIN)
            self.keepout.append((route.pin.x0, route.pin.x1))
        self.routes[net] = route
        return route

    def mark(self):
        return len(self.plane.shapes), len(self.keepout), list(self.routes)

    def restore(self, mark):
        shapes, keepout, nets = mark
        self.plane.truncate(shapes)
        del self.keepout[keepout:]
        for net in list(self.routes):
            if net not in nets:
                del self.routes[net]

    def route_net(self, net, terminals, jog_sites=(), pin_height=None):
        found = self.options(net, terminals, jog_sites, pin_height, limit=1)
        if not found:
            raise RoutingError(self._capacity_message(net, terminals))
        return self.commit(net, found[0])

    def route_all(self, nets, jog_sites=(), pin_heights=None, fixed=0, breadth=4, attempts=600):
        """Route every net, going back over earlier choices when a later net finds no route.

        The first `fixed` nets go in the order given. After them the net with the fewest
        legal routes goes next, since it is the one most easily shut out. Each net tries
        at most `breadth` of its cheapest routes, and the search stops after `attempts`
        routes have been tried in all.
        """
        pin_heights = pin_heights or {}
        tried = 0
        deepest = [-1, None]

        def choose(remaining):
            if len(nets) - len(remaining) < fixed:
                net, terminals = remaining[0]
                return net, terminals, self.options(net, terminals, jog_sites, pin_heights.get(net), limit=breadth)
            best = None
            for net, terminals in remaining:
                found = self.options(net, terminals, jog_sites, pin_heights.get(net), limit=breadth + 1)
                if best is None or len(found) < len(best[2]):
                    best = (net, terminals, found)
                if not found:
                    break
            return best[0], best[1], best[2][:breadth]

        def step(remaining):
            """True when every remaining net routes, else the set of routed nets that the
            failure depends on, so the search can jump back past unrelated choices."""
            nonlocal tried
            if not remaining:
                return True
            net, terminals, found = choose(remaining)
            depth = len(nets) - len(remaining)
            if not found:
                if depth > deepest[0]:
                    deepest[:] = [depth, self._capacity_message(net, terminals)]
                    self.stuck = list(self.plane.shapes)
                return self._blockers(net, terminals)
            rest = [item for item in remaining if item[0] != net]
            conflict = set()
            for option in found:
                if tried >= attempts:
                    return conflict | {net}
                tried += 1
                mark = self.mark()
                self.commit(net, option)
                result = step(rest)
                if result is True:
                    return True
                self.restore(mark)
                if net not in result:
                    return result
                conflict |= result - {net}
            return conflict | self._blockers(net, terminals)

        if step(list(nets)) is not True:
            reason = deepest[1] or f"no route found in {attempts} attempts"
            raise RoutingError(f"{reason} (search stopped after {tried} attempts)")
        return self.routes

    def _blockers(self, net, terminals):
        """Routed nets with channel metal over the x-span of a net's terminals."""
        low, high = min(t.x for t in terminals), max(t.x for t in terminals)
        reach = self.prims.pad + self.prims.m1_space
        found = set()
        for other, route in self.routes.items():
            if other == net:
                continue
            for shape in route.shapes:
                if shape.x0 < high + reach and low - reach < shape.x1 and shape.layer in (METAL1, METAL2, POLY):
                    found.add(other)
                    break
        return found

    def _capacity_message(self, net, terminals):
        low, high = min(t.x for t in terminals), max(t.x for t in terminals)
        crowded = sorted(self._blockers(net, terminals))
        return (f"net {net}: no track is free from x = {low / 1000:.3f} to {high / 1000:.3f} um "
                f"({len(self.channel.tracks)} tracks, already taken there by {', '.join(crowded) or 'nothing'})")

    # PINS
    def _with_pin(self, net, option, height):
        """The option with a Metal1 pin on one of its trunks, or None where none fits."""
        cost, shapes, jumpers, jogs = option
        metal = self._pin(net, shapes, height)
        if metal is None:
            return None
        return cost, shapes + metal, jumpers, jogs, metal[0]

    def _pin(self, net, shapes, height):
        """A pin at least pin_length wide and height tall on a channel track, clear of Metal2.

        The pin lies on one of the net's trunks or pads, or on the top track with a Metal1
        strap down to one of them. The top track is tried first, because a pin there leaves
        the middle of the channel to the trunks that pass it.
        """
        anchors = [s for s in shapes if s.layer == METAL1 and (s.y0 + s.y1) // 2 in self.channel.tracks]
        metal2 = [s for s in self.plane.shapes + shapes if s.layer == METAL2]
        # First try a place that leaves the diffusion contacts of other nets room for a
        # Metal2 branch outside the pin's keep-out.
        for room in (self.pin_clearance + self.prims.m2_width // 2, 0):
            for avoid_gates in (True, False):
                for top in (True, False):
                    pin = self._pin_at(net, shapes, height, anchors, metal2, avoid_gates, top, room)
                    if pin is not None:
                        return pin
        return None

    def _pin_at(self, net, shapes, height, anchors, metal2, avoid_gates, top, room=0):
        length = self.pin_length
        half = self.prims.m1_width // 2
        # a pin kept off other nets' gate columns leaves their pads room on the next track
        gate_reach = self.prims.pad // 2 + self.prims.m1_space
        reach_x = self.prims.m1_space + self.prims.m1_width // 2
        for anchor in sorted(anchors, key=lambda s: s.x0 - s.x1):
            anchor_y = (anchor.y0 + anchor.y1) // 2
            y = self.channel.tracks[-1] if top else anchor_y
            if top and y == anchor_y:
                continue
            middle = (anchor.x0 + anchor.x1) // 2
            # with room asked for, the trunk may run on past its anchor to reach the pin
            reach = length + anchor.x1 - anchor.x0 + (length if room else 0)
            for shift in sorted(range(-reach, reach + 1, 5), key=abs):
                x0 = middle - length // 2 + shift
                x0 -= x0 % 5
                x1 = x0 + length
                if x0 < self.prims.m1_space // 2 or x1 > self.width - self.prims.m1_space // 2:
                    continue
                if not room and min(x1, anchor.x1) - max(x0, anchor.x0) < 2 * half:
                    continue
                if any(m.x0 < x1 + self.pin_clearance and x0 - self.pin_clearance < m.x1 for m in metal2):
                    continue
                # A pin never covers another net's diffusion terminal, whose branch must cross
                # the channel there on Metal1 (Metal2 keeps clear of pins).
                if any(other != net and x0 - max(reach_x, room) < x < x1 + max(reach_x, room)
                       for x, other in self.corridors):
                    continue
                if avoid_gates and any(other != net and x0 - gate_reach < x < x1 + gate_reach
                                       for x, other in self.gates):
                    continue
                metal = [box(METAL1, (x0 + x1) // 2, y, length, height, net)]
                strap_x = min(max(middle, x0 + half), x1 - half)
                if not anchor.x0 + half <= strap_x <= anchor.x1 - half:
                    low, high = sorted((strap_x, middle))
                    metal.append(Rect(METAL1, low - half, anchor_y - half, high + half, anchor_y + half, net))
                if y != anchor_y:
                    low, high = sorted((anchor_y, y))
                    metal.append(Rect(METAL1, strap_x - half, low, strap_x + half, high, net))
                if self.plane.fits(*metal, *shapes):
                    return metal
        return None
