"""Placement rules for the schematics we generate, so that every sheet is drawn the same way.

A sheet has vdd as a rail across the top and vss across the bottom. Devices stand in columns,
one column per stack of devices in series between the rails, with the PMOS devices hung from the
top levels and the NMOS devices standing on the bottom levels, so that a node between two devices
of a stack is a drawn wire. Signal flows from left to right: inputs enter on the left, outputs
leave on the right, and a column on the right half of the sheet is the mirror image of its partner
on the left. Nets that would cross the sheet, bias lines and ports are labels.
"""

from dataclasses import dataclass, field

TOP_PIN = (20, -30)      # drain of an nfet, source of a pfet, in the kit's symbols
BOTTOM_PIN = (20, 30)
GATE_PIN = (-20, 0)
BODY_PIN = (20, 0)
STUB = 40                # length of a wire from a pin to its label


def number(value):
    return f"{round(value, 6):g}"


@dataclass
class Placed:
    device: object
    x: float
    y: float
    flip: bool

    def pin(self, offset):
        dx, dy = offset
        return (self.x - dx if self.flip else self.x + dx, self.y + dy)

    @property
    def is_pfet(self):
        return self.device.kind.startswith("pfet")

    @property
    def top(self):
        return self.pin(TOP_PIN)

    @property
    def bottom(self):
        return self.pin(BOTTOM_PIN)

    @property
    def top_net(self):
        return self.device.source if self.is_pfet else self.device.drain

    @property
    def bottom_net(self):
        return self.device.drain if self.is_pfet else self.device.source


@dataclass
class Sheet:
    """Drawing of one schematic: levels are the device centres in y, top to bottom."""
    levels: list
    vdd_y: float
    vss_y: float
    rails: tuple = ("vdd", "vss")
    lines: list = field(default_factory=list)
    placed: dict = field(default_factory=dict)
    labels: int = 0

    def device(self, device, x, level, flip, text):
        """Place a kit device with its symbol's attribute text at a level of the sheet."""
        y = self.levels[level]
        self.lines.append(f"C {{sky130_fd_pr/{device.kind}.sym}} {number(x)} {number(y)} 0 {int(flip)} {{{text}}}")
        self.placed[device.name] = Placed(device, x, y, flip)
        return self.placed[device.name]

    def wire(self, points, net):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if (x1, y1) != (x2, y2):
                self.lines.append(f"N {number(x1)} {number(y1)} {number(x2)} {number(y2)} {{lab={net}}}")

    def label(self, point, net, outward):
        """A short wire from a pin and a label at its end; outward is -1 or 1 in x."""
        x, y = point
        end = (x + outward * STUB, y)
        self.wire([point, end], net)
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {number(end[0])} {number(end[1])} 0 {1 if outward > 0 else 0} "
                          f"{{name=l{self.labels} lab={net}}}")

    def rail(self, net, x1, x2):
        y = self.vdd_y if net == self.rails[0] else self.vss_y
        self.wire([(x1, y), (x2, y)], net)
        return y

    def stack(self, devices, x, flip, levels, texts):
        """A column of devices in series from the top rail to the bottom one, each joined to the
        next by a wire, the ends wired onto the rails. A node in the middle of a wire is split
        there with tap(), which keeps every junction on wire ends."""
        column = [self.device(d, x, level, flip, texts[d.name]) for d, level in zip(devices, levels)]
        for upper, lower in zip(column, column[1:]):
            if upper.bottom_net != lower.top_net:
                raise ValueError(f"{upper.device.name} and {lower.device.name} share no node in a stack")
        first, last = column[0], column[-1]
        if first.top_net != self.rails[0] or last.bottom_net != self.rails[1]:
            raise ValueError(f"the stack from {first.device.name} to {last.device.name} "
                             f"does not run from {self.rails[0]} to {self.rails[1]}")
        self.wire([(first.top[0], self.vdd_y), first.top], self.rails[0])
        self.wire([last.bottom, (last.bottom[0], self.vss_y)], self.rails[1])
        return column

    def node(self, upper, lower, taps=()):
        """The wire between two stacked devices, split at the y of each tap (or in the middle),
        and named by a label where it is split."""
        x = upper.bottom[0]
        taps = sorted(taps) or [(upper.bottom[1] + lower.top[1]) / 2]
        ys = [upper.bottom[1]] + taps + [lower.top[1]]
        self.wire([(x, y) for y in ys], upper.bottom_net)
        self.name((x, taps[0]), upper.bottom_net)
        return {y: (x, y) for y in taps}

    def name(self, point, net):
        """A label on a wire's end, which names the net there."""
        self.labels += 1
        self.lines.append(f"C {{lab_wire.sym}} {number(point[0])} {number(point[1])} 0 0 "
                          f"{{name=l{self.labels} lab={net}}}")

    def body(self, placed, inward):
        """The body pin to its rail by a label, pointing to the inside of the column."""
        rail = self.rails[0] if placed.is_pfet else self.rails[1]
        self.label(placed.pin(BODY_PIN), rail, inward)

    def gate(self, placed, net, outward):
        self.label(placed.pin(GATE_PIN), net, outward)
