from primitives import GRID, R, Bar, snap_down, via_array


class Router:
    """Joins metal2 bars of one net by metal3 stubs that drop onto metal4 trunks of that net.

    Bars are added in groups, one trunk a group, placed near its bars so that stubs stay
    short. A net with trunks in several groups gets a metal3 spine left of the bars that
    joins them, unless it is left to the caller (the ring joins VSS). Stubs and spines keep
    tracks of their own over the rows they span, and trunks keep apart where they overlap in
    x, so two nets meet only where a via joins a stub to its own bar or its own trunk.
    """

    def __init__(self, canvas, x1, x2, y1, y2, stub_width=240, trunk_width=300):
        self.canvas = canvas
        self.stub_width = stub_width
        self.trunk_width = trunk_width
        self.stub_pitch = stub_width + 320
        self.trunk_space = 300
        self.tracks = list(range(snap_down(x1), x2, self.stub_pitch))
        self.rows = list(range(snap_down(y1), y2, 100))
        # metal3 minimum area over the stub width
        self.min_length = snap_down(R["Mx.area"] // stub_width) + 2 * GRID
        self.pins = {}
        self.widths = {}
        self.unjoined = set()
        self.extended = {}
        self.fixed = {}
        self.stubs = []
        self.obstacles = []
        self.trunks = {}
        self.drawn = {}

    def widen(self, net, width):
        """Give the trunks and spine of a net carrying bias current more than the default width."""
        self.widths[net] = width

    def leave_unjoined(self, net):
        """Draw the trunks of a net but no spine; the caller joins them."""
        self.unjoined.add(net)

    def extend(self, net, x, groups=None):
        """Carry the trunks of a net, or of its given groups, out to x at least."""
        self.extended[net] = (x, groups)

    def fix(self, net, group, y, x1, x2):
        """Land a group's stubs on a trunk row that something else has chosen."""
        self.fixed[(net, group)] = (y, x1, x2)

    def reserve(self, x, y1, y2, half):
        """Keep every net's stubs off a metal3 line that the caller draws itself."""
        self.stubs.append((x, y1, y2, ("reserved",), half))

    def keep_off(self, x1, y1, x2, y2):
        """Keep trunks off a box that the caller fills with metal4 itself."""
        self.obstacles.append((y1, y2, x1, x2))

    def _reach(self, net, group):
        x, groups = self.extended.get(net, (None, None))
        if x is None or groups is not None and group not in groups:
            return None
        return x

    def obstruct(self, x1, y1, x2, y2, net=None):
        """Keep trunks off a box, and the stubs of every net but the given one."""
        self.stubs.append(((x1 + x2) // 2, y1, y2, net, (x2 - x1) // 2))
        self.obstacles.append((y1, y2, x1, x2))

    def add(self, net, bar, stubs=1, group=0):
        if bar.layer != "Metal2":
            raise ValueError("router pins are metal2 bars")
        self.pins.setdefault((net, group), []).append((bar, stubs))

    def _width(self, net):
        return self.widths.get(net, self.trunk_width)

    def _free(self, x, y1, y2, net, half=None):
        """Whether a metal3 line of a net at x over y1 to y2 keeps its space to every other net's."""
        margin = 320
        half = self.stub_width // 2 if half is None else half
        for other_x, other_y1, other_y2, other_net, other_half in self.stubs:
            if other_net == net:
                continue
            if abs(other_x - x) < half + other_half + margin and y1 < other_y2 + margin and other_y1 < y2 + margin:
                return False
        return True

    def _spined(self):
        """Nets whose bars lie in several groups and that the router joins itself."""
        groups = {}
        for net, group in self.pins:
            groups.setdefault(net, []).append(group)
        return sorted(net for net, found in groups.items() if len(found) > 1 and net not in self.unjoined)

    def _choose_trunks(self, spined):
        """A row for every trunk near its bars; a spined trunk is kept clear out to its side of the rows."""
        taken = list(self.obstacles)
        left = min(bar.x1 for pins in self.pins.values() for bar, _ in pins)
        right = max(bar.x2 for pins in self.pins.values() for bar, _ in pins)
        order = sorted(self.pins, key=lambda key: (-self._width(key[0]), -len(self.pins[key]), key[0], str(key[1])))
        for key in order:
            if key in self.fixed:
                y, x1, x2 = self.fixed[key]
                half = self._width(key[0]) // 2
                taken.append((y - half, y + half, x1, x2))
                self.trunks[key] = self.fixed[key]

        # room for every spine, each at its width and space
        reach = 1000
        for net in spined:
            reach += 2 * max(self.stub_width, self._width(net)) + 2 * self.stub_pitch
        for key in order:
            if key in self.fixed:
                continue
            net = key[0]
            half = self._width(net) // 2
            bars = [bar for bar, _ in self.pins[key]]
            centre = sum((bar.y1 + bar.y2) // 2 for bar in bars) // len(bars)
            x1 = min(bar.x1 for bar in bars)
            x2 = max(bar.x2 for bar in bars)
            if net in spined or net in self.unjoined:
                x1 = min(x1, left - reach)
            if net in self.unjoined:
                x2 = max(x2, right + 1000)
            extension = self._reach(net, key[1])
            if extension is not None:
                x1, x2 = min(x1, extension), max(x2, extension)
            for y in sorted(self.rows, key=lambda y: (abs(y - centre), y)):
                low, high = y - half - self.trunk_space, y + half + self.trunk_space
                clear = all(high <= other_low or other_high <= low or x2 + self.trunk_space <= other_x1
                            or other_x2 + self.trunk_space <= x1
                            for other_low, other_high, other_x1, other_x2 in taken)
                if clear:
                    taken.append((y - half, y + half, x1, x2))
                    self.trunks[key] = (y, x1, x2)
                    break
            else:
                raise ValueError(f"no metal4 row left for {net}")

    def _spines(self, spined):
        """A spine track for every spined net over its trunks, outside every bar it passes."""
        spines = {}
        for net in spined:
            ys = [self.trunks[key][0] for key in self.pins if key[0] == net]
            trunk_half = self._width(net) // 2
            y1, y2 = min(ys) - trunk_half - R["Vx.c1"], max(ys) + trunk_half + R["Vx.c1"]
            every = [bar for pins in self.pins.values() for bar, _ in pins]
            passed = [bar for bar in every if bar.y2 > y1 - 400 and bar.y1 < y2 + 400] or every
            half = max(self.stub_width, self._width(net)) // 2
            edge = min(bar.x1 for bar in passed) - 1000 - half
            for x in sorted((x for x in self.tracks if x <= edge), reverse=True):
                if self._free(x, y1, y2, net, half):
                    # a spine keeps off even its own net's stubs, whose vias would overlap its own
                    self.stubs.append((x, y1, y2, ("spine", net), half))
                    spines[net] = (x, half, y1, y2)
                    break
            else:
                raise ValueError(f"no track left for the spine of {net}")
        return spines

    def run(self):
        spined = self._spined()
        self._choose_trunks(spined)
        spines = self._spines(spined)
        half = self.stub_width // 2
        endcap = R["Vx.c1"] + R["V1.a"] // 2
        jobs = []
        for key, pins in self.pins.items():
            for bar, count in pins:
                jobs.append((bar.x2 - bar.x1, key, bar, count))
        jobs.sort(key=lambda job: (job[0], job[2].y1, job[2].x1))
        reach = {}
        for _, key, bar, count in jobs:
            net = key[0]
            trunk, _, _ = self.trunks[key]
            trunk_half = self._width(net) // 2
            bar_y = (bar.y1 + bar.y2) // 2
            y1 = min(bar_y - endcap, trunk - trunk_half) - 40
            y2 = max(bar_y + endcap, trunk + trunk_half) + 40
            y1, y2 = snap_down(y1), snap_down(y2) + GRID
            shortfall = self.min_length - (y2 - y1)
            if shortfall > 0:
                y1 -= snap_down(shortfall // 2) + GRID
                y2 += snap_down(shortfall // 2) + GRID
            candidates = [x for x in self.tracks if bar.x1 + half + 60 <= x <= bar.x2 - half - 60]
            centre = (bar.x1 + bar.x2) // 2
            candidates.sort(key=lambda x: abs(x - centre))
            placed = 0
            spread = candidates
            # spread several stubs over the bar instead of packing them at the centre
            if count > 1 and len(candidates) >= count:
                spread = [sorted(candidates)[round(i * (len(candidates) - 1) / (count - 1))] for i in range(count)]
                spread += candidates
            used = set()
            for x in spread:
                if placed == count:
                    break
                if x in used or not self._free(x, y1, y2, net):
                    continue
                used.add(x)
                self.stubs.append((x, y1, y2, net, half))
                self.canvas.box("Metal3", x - half, y1, x + half, y2)
                via_array(self.canvas, "Via2", x - half, max(bar.y1, y1), x + half, min(bar.y2, y2))
                via_array(self.canvas, "Via3", x - half, trunk - trunk_half, x + half, trunk + trunk_half)
                low, high = reach.get(key, (x, x))
                reach[key] = (min(low, x), max(high, x))
                placed += 1
            # a bar too short for the stubs it asks for keeps those it can get
            if not placed:
                raise ValueError(f"no free metal3 track for {net} over the bar at y={bar_y}")

        # trunks from their outermost stubs, out to the spine where there is one
        trunks = {}
        for key, (low, high) in reach.items():
            net = key[0]
            trunk, _, _ = self.trunks[key]
            trunk_half = self._width(net) // 2
            x1, x2 = low - half - R["Vx.c1"], high + half + R["Vx.c1"]
            if net in spines:
                x, spine_half, _, _ = spines[net]
                x1, x2 = min(x1, x - spine_half - R["Vx.c1"]), max(x2, x + spine_half + R["Vx.c1"])
                via_array(self.canvas, "Via3", x - spine_half, trunk - trunk_half, x + spine_half, trunk + trunk_half)
            extension = self._reach(net, key[1])
            if extension is not None:
                x1, x2 = min(x1, extension), max(x2, extension)
            _, reserved_x1, reserved_x2 = self.trunks[key]
            if x1 < reserved_x1 or x2 > reserved_x2:
                raise ValueError(f"a trunk of {net} runs beyond the room kept for it")
            self.canvas.box("Metal4", x1, trunk - trunk_half, x2, trunk + trunk_half)
            self.drawn[key] = Bar("Metal4", x1, trunk - trunk_half, x2, trunk + trunk_half)
            trunks.setdefault(net, []).append(self.drawn[key])

        # each spine from its lowest trunk to its highest
        for net, (x, spine_half, y1, y2) in spines.items():
            self.canvas.box("Metal3", x - spine_half, y1, x + spine_half, y2)
        return trunks
