from primitives import GRID, R, Bar, snap_down, via_array


class Router:
    """Joins bars of one net by metal3 stubs that drop onto a metal4 trunk of that net.

    Every stub sits on a track of its own x, and every trunk on a y of its own, so two
    nets can only meet where a via joins a stub to its own bar or its own trunk.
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
        self.stubs = []
        self.trunks = {}

    def widen(self, net, width):
        """Give the trunk of a net carrying bias current more than the default width."""
        self.widths[net] = width

    def add(self, net, bar, stubs=1):
        if bar.layer != "Metal2":
            raise ValueError("router pins are metal2 bars")
        self.pins.setdefault(net, []).append((bar, stubs))

    def _free(self, x, y1, y2, net):
        margin = 320
        for other_x, other_y1, other_y2, other_net in self.stubs:
            if other_x == x and other_net != net and y1 < other_y2 + margin and other_y1 < y2 + margin:
                return False
        return True

    def _choose_trunks(self):
        taken = []
        order = sorted(self.pins, key=lambda n: (-self.widths.get(n, self.trunk_width), -len(self.pins[n])))
        for net in order:
            half = self.widths.get(net, self.trunk_width) // 2
            bars = [bar for bar, _ in self.pins[net]]
            centre = sum((bar.y1 + bar.y2) // 2 for bar in bars) // len(bars)
            for y in sorted(self.rows, key=lambda y: abs(y - centre)):
                low, high = y - half - self.trunk_space, y + half + self.trunk_space
                if all(high <= other_low or other_high <= low for other_low, other_high in taken):
                    taken.append((y - half, y + half))
                    self.trunks[net] = y
                    break
            else:
                raise ValueError(f"no metal4 row left for {net}")

    def run(self):
        self._choose_trunks()
        half = self.stub_width // 2
        endcap = R["Vx.c1"] + R["V1.a"] // 2
        jobs = []
        for net, pins in self.pins.items():
            for bar, count in pins:
                jobs.append((bar.x2 - bar.x1, net, bar, count))
        jobs.sort(key=lambda job: job[0])
        reach = {}
        for _, net, bar, count in jobs:
            trunk = self.trunks[net]
            trunk_half = self.widths.get(net, self.trunk_width) // 2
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
                self.stubs.append((x, y1, y2, net))
                self.canvas.box("Metal3", x - half, y1, x + half, y2)
                via_array(self.canvas, "Via2", x - half, max(bar.y1, y1), x + half, min(bar.y2, y2))
                via_array(self.canvas, "Via3", x - half, trunk - trunk_half, x + half, trunk + trunk_half)
                low, high = reach.get(net, (x, x))
                reach[net] = (min(low, x), max(high, x))
                placed += 1
            if placed < count:
                raise ValueError(f"no free metal3 track for {net} over the bar at y={bar_y}")
        for net, (low, high) in reach.items():
            trunk = self.trunks[net]
            trunk_half = self.widths.get(net, self.trunk_width) // 2
            self.canvas.box("Metal4", low - half - R["Vx.c1"], trunk - trunk_half,
                            high + half + R["Vx.c1"], trunk + trunk_half)
            reach[net] = Bar("Metal4", low - half - R["Vx.c1"], trunk - trunk_half,
                             high + half + R["Vx.c1"], trunk + trunk_half)
        return reach
