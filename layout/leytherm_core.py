"""Draws leytherm_core (comparator and charge steering) with klayout.db."""
import argparse
import os

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

LAYERS = dict(diff=(65, 20), tap=(65, 44), nwell=(64, 20), poly=(66, 20), licon=(66, 44), li=(67, 20),
              mcon=(67, 44), met1=(68, 20), via=(68, 44), met2=(69, 20), via2=(69, 44), met3=(70, 20),
              via3=(70, 44), met4=(71, 20), capm=(89, 44), nsdm=(93, 44), psdm=(94, 20), npc=(95, 20),
              lvtn=(125, 44), hvi=(75, 20), lvid=(81, 60), polyres=(66, 13), urpm=(79, 20),
              met1_label=(68, 5), met3_label=(70, 5))

MODELS = {
    "sky130_fd_pr__nfet_01v8": ("n", []),
    "sky130_fd_pr__nfet_01v8_lvt": ("n", ["lvtn"]),
    "sky130_fd_pr__nfet_03v3_nvt": ("n", ["lvtn", "hvi", "lvid"]),
    "sky130_fd_pr__pfet_01v8": ("p", []),
    "sky130_fd_pr__pfet_01v8_lvt": ("p", ["lvtn"]),
}

SD = 0.29          # source/drain strip
DIFF_Y = 0.67      # near gate bar below, 0.21 clear of far-gate ends
RING = 0.34        # guard ring tap width
RING_GAP = 0.5     # ring to devices
ITEM_GAP = 2.0     # between items of a row
TRACK = 0.6        # channel track pitch
ROW_START = 2.0    # spines to the first item, clear of MIM plates


def snap(value):
    return round(value * 200) / 200


# netlists

def read_subckts(paths):
    subckts = {}
    for path in paths:
        lines = []
        for raw in open(path):
            raw = raw.split("$")[0].rstrip()
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            elif raw and not raw.startswith("*"):
                lines.append(raw)
        current = None
        for line in lines:
            words = line.split()
            key = words[0].lower()
            if key == ".subckt":
                current = dict(ports=[w.lower() for w in words[2:]], port_names=words[2:], devices=[])
                subckts[words[1].lower()] = current
            elif key == ".ends":
                current = None
            elif current is not None and key.startswith("x"):
                nodes = [w.lower() for w in words[1:] if "=" not in w]
                params = dict(w.lower().split("=") for w in words[1:] if "=" in w)
                current["devices"].append(dict(name=words[0].lower(), nodes=nodes[:-1], model=nodes[-1], params=params))
    return subckts


def flatten(subckts, top):
    """Kit devices of the top cell, keyed by path (xschmitt.xhigh.xm5), with flat net names."""
    devices = {}

    def walk(name, path, nets):
        for dev in subckts[name]["devices"]:
            mapped = []
            for node in dev["nodes"]:
                mapped.append(nets.get(node, (path + "." if path else "") + node))
            full = (path + "." if path else "") + dev["name"]
            if dev["model"] in subckts:
                walk(dev["model"], full, dict(zip(subckts[dev["model"]]["ports"], mapped)))
            else:
                devices[full] = dict(model=dev["model"], nodes=mapped,
                                     params={k: float(v) for k, v in dev["params"].items()})

    walk(top, "", {p: p for p in subckts[top]["ports"]})
    return devices


# drawing

class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.trans = db.DCplxTrans()

    def box(self, layer, x1, y1, x2, y2):
        shape = self.trans * db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.index[layer]).insert(shape)

    def label(self, layer, text, x, y):
        point = self.trans * db.DPoint(x, y)
        self.cell.shapes(self.index[layer + "_label"]).insert(db.DText(text, db.DTrans(point.x, point.y)))

    def cuts(self, layer, x1, y1, x2, y2, size, space, margin_x, margin_y=None):
        """Square cuts centred in the box, at least the margins from its edges."""
        margin_y = margin_x if margin_y is None else margin_y
        nx = max(1, int((x2 - x1 - 2 * margin_x + space + 1e-6) // (size + space)))
        ny = max(1, int((y2 - y1 - 2 * margin_y + space + 1e-6) // (size + space)))
        x0 = snap((x1 + x2 - nx * size - (nx - 1) * space) / 2)
        y0 = snap((y1 + y2 - ny * size - (ny - 1) * space) / 2)
        for i in range(nx):
            for j in range(ny):
                xa = x0 + i * (size + space)
                ya = y0 + j * (size + space)
                self.box(layer, xa, ya, xa + size, ya + size)

    def via1(self, x, y):
        """Via from met1 to met2 centred at (x, y), with both pads."""
        self.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.box("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def via2(self, x, y):
        self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


class Pin:
    def __init__(self, net, x, y):
        self.net, self.x, self.y = net, x, y


class Item:
    """Something placed in a row: its shapes are drawn by draw(canvas) in a frame whose y = 0 faces
    the channel; pins are met2 stub tops in that frame."""
    width = 0.0
    height = 0.0

    def __init__(self):
        self.pins = []


# transistors

class Island(Item):
    """One diffusion of fingers of width w, named by device in order (a device of n fingers appears
    n times); a 'dummy' at either end repeats the end strip's net. first ("d" or "s"), if given, puts
    that terminal of the first finger on the leftmost strip."""

    def __init__(self, devices, tokens, w, first=None):
        super().__init__()
        self.tokens = tokens
        self.w = w
        real = [devices[t] for t in tokens if t != "dummy"]
        self.model = real[0]["model"]
        self.kind, self.implants = MODELS[self.model]
        self.l = real[0]["params"]["l"]
        for dev in real:
            assert dev["model"] == self.model and dev["params"]["l"] == self.l, tokens
        self.bulk = real[0]["nodes"][3]
        for dev in real:
            assert dev["nodes"][3] == self.bulk, (tokens, "bulk")
        self.strips, self.gates = self.orient(devices, tokens, first)
        names = []
        for g in self.gates:
            if g not in names:
                names.append(g)
        assert len(names) <= 2, (tokens, names)
        self.near = names[0]
        self.far = names[1] if len(names) > 1 else None
        pitch = SD + self.l
        self.diff_length = len(tokens) * pitch + SD
        self.dummies = [k for k, t in enumerate(tokens) if t == "dummy"]
        assert not (self.dummies and self.far), (tokens, "dummies need a single gate net")
        assert not self.dummies or self.l >= 0.5, (tokens, "dummy too short for its own contact")
        self.left = 0.7 if self.far else 0.0
        self.width = self.left + self.diff_length + 0.7
        self.height = DIFF_Y + w + (0.67 if self.far or self.dummies else 0.13)

    @staticmethod
    def orient(devices, tokens, first=None):
        """Strip nets and gate nets from the fingers' order, each finger turned to share its
        left strip with the finger before; dummies repeat the end strip and gate."""
        lead = 0
        while tokens[lead] == "dummy":
            lead += 1
        tail = len(tokens)
        while tokens[tail - 1] == "dummy":
            tail -= 1
        assert "dummy" not in tokens[lead:tail], tokens
        left = first and devices[tokens[lead]]["nodes"][0 if first == "d" else 2]
        chain = Island.chain(devices, tokens[lead:tail], left)
        assert chain is not None, ("fingers do not chain", tokens)
        strips = [chain[0][0]] + [c[1] for c in chain]
        gates = [c[2] for c in chain]
        strips = [strips[0]] * lead + strips + [strips[-1]] * (len(tokens) - tail)
        gates = [gates[0]] * lead + gates + [gates[-1]] * (len(tokens) - tail)
        return strips, gates

    @staticmethod
    def chain(devices, tokens, left):
        if not tokens:
            return []
        d, g, s = devices[tokens[0]]["nodes"][:3]
        for a, b in ((d, s), (s, d)):
            if left is None or a == left:
                rest = Island.chain(devices, tokens[1:], b)
                if rest is not None:
                    return [(a, b, g)] + rest
        return None

    def draw(self, c):
        w, l = self.w, self.l
        x0 = self.left
        x1 = x0 + self.diff_length
        top = DIFF_Y + w
        c.box("diff", x0, DIFF_Y, x1, top)
        for name in self.implants:
            if name == "lvtn":
                c.box("lvtn", x0 - 0.18, DIFF_Y - 0.18, x1 + 0.18, top + 0.18)
            elif name == "lvid":
                c.box("lvid", x0 - 0.1, DIFF_Y - 0.1, x1 + 0.1, top + 0.1)
        pitch = SD + l
        far_bar = top + 0.34
        for k, net in enumerate(self.strips):
            xs = x0 + k * pitch
            xc = xs + SD / 2
            c.cuts("licon", xs, DIFF_Y, xs + SD, top, 0.17, 0.17, 0.06)
            c.box("li", xc - 0.085, DIFF_Y - 0.02, xc + 0.085, top + 0.02)
            c.cuts("mcon", xc - 0.085, DIFF_Y - 0.02, xc + 0.085, top + 0.02, 0.17, 0.19, 0.0)
            c.box("met1", xc - 0.13, DIFF_Y - 0.08, xc + 0.13, top + 0.08)
            c.via1(xc, DIFF_Y + 0.1)
            self.pins.append(Pin(net, xc, DIFF_Y + 0.26))
        near_x = []
        far_x = []
        for k, net in enumerate(self.gates):
            xg = x0 + k * pitch + SD
            if k in self.dummies:
                # gate, source and drain on the outer strip's net, so LVS drops it
                xm = xg + l / 2
                xs = xg - SD / 2 if k == 0 else xg + l + SD / 2
                c.box("poly", xg, DIFF_Y - 0.13, xg + l, far_bar + 0.33)
                self.gate_contact(c, xm, far_bar, via=False)
                c.box("met1", min(xm, xs) - 0.13, far_bar - 0.03, max(xm, xs) + 0.13, far_bar + 0.36)
                c.box("met1", xs - 0.13, top, xs + 0.13, far_bar + 0.36)
            elif net == self.near:
                c.box("poly", xg, 0.0, xg + l, top + 0.13)
                near_x.append(xg)
            else:
                c.box("poly", xg, DIFF_Y - 0.13, xg + l, far_bar + 0.33)
                far_x.append(xg)
        xc = x1 + 0.45
        c.box("poly", near_x[0], 0.0, xc + 0.165, 0.33)
        self.gate_contact(c, xc, 0.0)
        self.pins.append(Pin(self.near, xc, 0.325))
        if self.far:
            xc = x0 - 0.45
            c.box("poly", xc - 0.165, far_bar, far_x[-1] + l, far_bar + 0.33)
            self.gate_contact(c, xc, far_bar)
            c.box("met2", xc - 0.13, 0.0, xc + 0.13, far_bar + 0.325)
            self.pins.append(Pin(self.far, xc, 0.0))

    @staticmethod
    def gate_contact(c, x, y, via=True):
        c.box("licon", x - 0.085, y + 0.08, x + 0.085, y + 0.25)
        c.box("npc", x - 0.185, y - 0.02, x + 0.185, y + 0.35)
        c.box("li", x - 0.085, y, x + 0.085, y + 0.33)
        c.box("mcon", x - 0.085, y + 0.08, x + 0.085, y + 0.25)
        c.box("met1", x - 0.13, y - 0.03, x + 0.13, y + 0.36)
        if via:
            c.via1(x, y + 0.165)


class Group(Item):
    """Islands of one polarity inside a guard ring tied to their bulk net, in sub-rows (offset, islands)
    from the channel side out. The stubs of an outer sub-row cross the inner ones, so its strips are
    offset to fall between theirs. A tap bar across the ring follows each sub-row listed in bars,
    which keeps a tall group within the latch-up distance of a tap."""
    SUB_GAP = 0.8

    def __init__(self, rows, gap=1.0, bars=()):
        super().__init__()
        self.bars = set(bars)
        rows = self.place(rows, gap)
        self.rows = rows
        self.islands = [i for _, row in rows for i in row]
        islands = self.islands
        self.kind = islands[0].kind
        self.net = islands[0].bulk
        for island in islands:
            assert island.kind == self.kind and island.bulk == self.net
        self.thick = any("hvi" in i.implants for i in islands)
        self.gap = gap
        inner_w = max(offset + sum(i.width for i in row) + gap * (len(row) - 1) for offset, row in rows)
        inner_w += 2 * RING_GAP
        inner_h = sum(max(i.height for i in row) for _, row in rows) + self.SUB_GAP * (len(rows) - 1)
        inner_h += 2 * RING_GAP + len(self.bars) * (RING + 2 * RING_GAP - self.SUB_GAP)
        self.inner = (RING, RING, RING + inner_w, RING + inner_h)
        self.width = inner_w + 2 * RING
        self.height = inner_h + 2 * RING

    @staticmethod
    def place(rows, gap):
        """Fills in missing sub-row offsets with the smallest that keeps every stub 0.5 from the
        stubs of other nets already placed."""
        taken = []
        placed = []
        for offset, row in rows:
            pins = []
            x = 0.0
            for island in row:
                island.pins = []
                island.draw(Canvas("scratch"))
                pins += [(x + p.x, p.net) for p in island.pins]
                x += island.width + gap
            choices = [offset] if offset is not None else [0.25 * k for k in range(161)]
            for choice in choices:
                if all(abs(px + choice - tx) >= 0.5 or net == tnet for px, net in pins for tx, tnet in taken):
                    break
            else:
                raise RuntimeError("no offset for sub-row " + " ".join(i.tokens[0] for i in row))
            taken += [(px + choice, net) for px, net in pins]
            placed.append((choice, row))
        return placed

    def draw(self, c):
        x0, y0, x1, y1 = self.inner
        ox0, oy0, ox1, oy1 = 0.0, 0.0, self.width, self.height
        sides = [(ox0, oy0, ox1, y0), (ox0, y1, ox1, oy1), (ox0, oy0, x0, oy1), (x1, oy0, ox1, oy1)]
        for k, (a, b, cc, d) in enumerate(sides):
            c.box("tap", a, b, cc, d)
            c.box("li", a, b, cc, d)
            c.box("met1", a, b, cc, d)
            if k < 2:
                c.cuts("licon", a, b, cc, d, 0.17, 0.17, 0.2, 0.06)
                c.cuts("mcon", a, b, cc, d, 0.17, 0.19, 0.2, 0.03)
            else:
                c.cuts("licon", a, b + RING + 0.2, cc, d - RING - 0.2, 0.17, 0.17, 0.06, 0.0)
                c.cuts("mcon", a, b + RING + 0.2, cc, d - RING - 0.2, 0.17, 0.19, 0.03, 0.0)
        ring_implant = "psdm" if self.kind == "n" else "nsdm"
        inside_implant = "nsdm" if self.kind == "n" else "psdm"
        for a, b, cc, d in sides:
            c.box(ring_implant, a - 0.125, b - 0.125, cc + 0.125, d + 0.125)
        row_y = []
        bar_y = []
        y = y0 + RING_GAP
        for k, (_, row) in enumerate(self.rows):
            row_y.append(y)
            y += max(i.height for i in row)
            if k in self.bars:
                bar_y.append(y + RING_GAP)
                y += RING + 2 * RING_GAP
            else:
                y += self.SUB_GAP
        for b in bar_y:
            c.box("tap", x0, b, x1, b + RING)
            c.box("li", x0, b, x1, b + RING)
            c.box("met1", x0, b, x1, b + RING)
            c.cuts("licon", x0, b, x1, b + RING, 0.17, 0.17, 0.2, 0.06)
            c.cuts("mcon", x0, b, x1, b + RING, 0.17, 0.19, 0.2, 0.03)
            c.box(ring_implant, x0, b - 0.125, x1, b + RING + 0.125)
        edges = [y0] + [e for b in bar_y for e in (b, b + RING)] + [y1]
        for a, b in zip(edges[::2], edges[1::2]):
            c.box(inside_implant, x0 + 0.125, a + 0.125, x1 - 0.125, b - 0.125)
        if self.kind == "p":
            c.box("nwell", ox0 - 0.18, oy0 - 0.18, ox1 + 0.18, oy1 + 0.18)
        if self.thick:
            c.box("hvi", ox0 - 0.2, oy0 - 0.2, ox1 + 0.2, oy1 + 0.2)
        c.via1(RING / 2, RING / 2)
        self.pins.append(Pin(self.net, RING / 2, RING / 2 + 0.16))
        saved = c.trans
        for (offset, row), y in zip(self.rows, row_y):
            x = x0 + RING_GAP + offset
            for island in row:
                c.trans = saved * db.DCplxTrans(1, 0, False, x, y)
                island.pins = []
                island.draw(c)
                for pin in island.pins:
                    self.pins.append(Pin(pin.net, x + pin.x, y + pin.y))
                x += island.width + self.gap
        c.trans = saved


# passives

class Mim(Item):
    """cap_mim_m3_1 with its bottom-plate tab and its top-plate tab on the channel side."""
    Y0 = 3.0

    def __init__(self, device, path):
        super().__init__()
        self.device = path
        self.top, self.bottom = device["nodes"][:2]
        self.w = device["params"]["w"]
        self.l = device["params"]["l"]
        self.width = self.w + 0.28
        self.height = self.Y0 + self.l + 0.14

    def draw(self, c):
        w, l, y0 = self.w, self.l, self.Y0
        ox = 0.14
        c.box("capm", ox, y0, ox + w, y0 + l)
        c.box("met3", 0.0, y0 - 0.14, w + 0.28, y0 + l + 0.14)
        c.cuts("via3", ox, y0, ox + w, y0 + l, 0.2, 0.2, 0.2)
        c.box("met4", ox, y0, ox + w, y0 + l)
        # bottom plate tab
        c.box("met3", 0.2, 0.0, 1.4, y0)
        c.via2(0.8, 0.4)
        self.pins.append(Pin(self.bottom, 0.8, 0.4))
        # top plate tab, down to its own met3 island
        tx = ox + w - 1.4
        c.box("met4", tx, 0.8, tx + 1.2, y0 + 0.5)
        c.box("met3", tx, 0.0, tx + 1.2, 1.6)
        c.box("via3", tx + 0.5, 1.1, tx + 0.7, 1.3)
        c.via2(tx + 0.6, 0.4)
        self.pins.append(Pin(self.top, tx + 0.6, 0.4))


class Resistor(Item):
    """res_xhigh_po w=0.35 as an even number of equal straight segments joined head to head."""
    HEAD = 2.16
    PITCH = 1.0

    def __init__(self, device, path, segments):
        super().__init__()
        self.device = path
        assert segments % 2 == 0
        self.a, self.b = device["nodes"][:2]
        self.w = device["params"]["w"]
        self.n = segments
        self.body = snap(device["params"]["l"] / segments)
        assert abs(self.body * segments - device["params"]["l"]) < 1e-6, "segments must divide l"
        self.width = (segments - 1) * self.PITCH + self.w + 1.0
        self.height = 2 * self.HEAD + self.body + 0.5

    def draw(self, c):
        w, head, body = self.w, self.HEAD, self.body
        x0 = 0.5
        y0 = 0.2
        top = y0 + 2 * head + body
        xs = [x0 + k * self.PITCH for k in range(self.n)]
        for k, x in enumerate(xs):
            c.box("poly", x, y0, x + w, top)
            c.box("polyres", x, y0 + head, x + w, y0 + head + body)
            for yh in (y0 + 0.08, y0 + head + body + 0.08):
                c.box("licon", x + 0.08, yh, x + 0.27, yh + 2.0)
                c.box("li", x, yh - 0.08, x + w, yh + 2.08)
                c.cuts("mcon", x, yh, x + w, yh + 2.0, 0.17, 0.19, 0.0, 0.0)
                c.box("met1", x - 0.03, yh - 0.06, x + w + 0.03, yh + 2.06)
        for k in range(self.n - 1):
            xa, xb = xs[k], xs[k + 1]
            y = y0 + head + body + 0.08 + 1.0 if k % 2 == 0 else y0 + 0.08 + 1.0
            c.box("met1", xa, y - 0.5, xb + w, y + 0.5)
        c.box("urpm", x0 - 0.4, y0 - 0.2, xs[-1] + w + 0.4, top + 0.2)
        c.box("npc", x0 - 0.1, y0 - 0.1, xs[-1] + w + 0.1, top + 0.1)
        c.box("psdm", x0 - 0.11, y0 - 0.11, xs[-1] + w + 0.11, top + 0.11)
        for x, net in ((xs[0], self.a), (xs[-1], self.b)):
            c.via1(x + w / 2, y0 + 0.4)
            c.box("met2", x + w / 2 - 0.13, 0.0, x + w / 2 + 0.13, y0 + 0.5)
            self.pins.append(Pin(net, x + w / 2, 0.0))


# rows, channels and spines

class Row:
    def __init__(self, items, facing_up):
        self.items = items
        self.facing_up = facing_up
        self.height = max([i.height for i in items] + [0.0])
        self.width = sum(i.width for i in items) + ITEM_GAP * max(len(items) - 1, 0)


def assign_tracks(nets):
    """nets: name -> dict(lo, hi, above=set(names that must sit above)). Returns name -> track,
    track 0 being the one nearest the upper row."""
    track = {}
    level = 0
    while len(track) < len(nets):
        ready = [n for n in nets if n not in track and all(a in track for a in nets[n]["above"])]
        if not ready:
            raise RuntimeError("cyclic stub constraints among " + ", ".join(n for n in nets if n not in track))
        ready.sort(key=lambda n: nets[n]["lo"])
        end = -1e9
        for n in ready:
            if nets[n]["lo"] > end + 0.6:
                track[n] = level
                end = nets[n]["hi"]
        level += 1
    return track


def check_widths(devices, bands):
    """Every transistor drawn at its full width over its fingers, every passive drawn once."""
    drawn = {}
    for lower, upper in bands:
        for item in lower.items + upper.items:
            if isinstance(item, Group):
                for island in item.islands:
                    for token in island.tokens:
                        if token != "dummy":
                            drawn[token] = drawn.get(token, 0.0) + island.w
            else:
                drawn[item.device] = drawn.get(item.device, 0) - 1
    for path, dev in devices.items():
        if dev["model"] in MODELS:
            assert abs(drawn.get(path, 0.0) - dev["params"]["w"]) < 1e-6, (path, drawn.get(path), dev["params"]["w"])
        else:
            assert drawn.get(path) == -1, (path, "drawn %s times" % -drawn.get(path, 0))


def route_channel(nets, spine_x, shift):
    """Track of each net in a channel whose upper row is moved right by shift."""
    table = {}
    pins = []
    for net, e in nets.items():
        xs = [x + (shift if above else 0.0) for x, above in e["pins"]]
        pins += [(x + (shift if above else 0.0), above, net) for x, above in e["pins"]]
        xs += [spine_x[net]] if net in spine_x else []
        table[net] = dict(lo=min(xs) - 0.2, hi=max(xs) + 0.2, above=set())
    upper = [(x, net) for x, above, net in pins if above]
    lower = [(x, net) for x, above, net in pins if not above]
    for x, net in upper:
        for x2, net2 in lower:
            if net2 != net and abs(x2 - x) < 0.4:
                table[net2]["above"].add(net)
    return assign_tracks(table)


def build(devices, bands, ports, name, probes=()):
    check_widths(devices, bands)
    c = Canvas(name)
    for lower, upper in bands:
        for row in (lower, upper):
            x = ROW_START
            for item in row.items:
                item.x = x
                x += item.width + ITEM_GAP

    # pins of each channel, in x only
    channel_nets = []
    for lower, upper in bands:
        nets = {}
        for row, from_above in ((lower, False), (upper, True)):
            for item in row.items:
                item.pins = []
                item.draw(Canvas("scratch"))
                for pin in item.pins:
                    nets.setdefault(pin.net, dict(pins=[]))["pins"].append((item.x + pin.x, from_above))
        channel_nets.append(nets)
    pins_of = {}
    for nets in channel_nets:
        for net, e in nets.items():
            pins_of[net] = pins_of.get(net, 0) + len(e["pins"])
    for nets in channel_nets:
        for net in [n for n in nets if pins_of[n] == 1 and n not in ports]:
            del nets[net]

    # upper row shift of each channel, for the fewest tracks
    for (lower, upper), nets in zip(bands, channel_nets):
        for above in (False, True):
            xs = sorted((x, net) for net, e in nets.items() for x, a in e["pins"] if a == above)
            for (x, net), (x2, net2) in zip(xs, xs[1:]):
                if x2 - x < 0.4 and net2 != net:
                    raise RuntimeError("pins too close: %s %s at %.3f" % (net, net2, x))
        best = None
        for step in range(40):
            shift = 0.1 * step
            try:
                tracks = route_channel(nets, {}, shift)
            except RuntimeError:
                continue
            if best is None or max(tracks.values()) < best[0]:
                best = (max(tracks.values()), shift)
        if best is None:
            raise RuntimeError("no stub order found for a channel")
        shift = best[1]
        for item in upper.items:
            item.x += shift
        for e in nets.values():
            e["pins"] = [(x + (shift if a else 0.0), a) for x, a in e["pins"]]

    # spines: met3 columns joining a net's trunks in several channels, kept off MIM rows
    spine_x = {}
    used = []
    width = max(max([i.x + i.width for i in row.items] + [0.0]) for band in bands for row in band)
    spanning = {}
    for k, nets in enumerate(channel_nets):
        for net in nets:
            spanning.setdefault(net, []).append(k)
    order = sorted((n for n in spanning if len(spanning[n]) > 1), key=lambda n: -(max(spanning[n]) - min(spanning[n])))
    for net in order:
        first, last = min(spanning[net]), max(spanning[net])
        blocked = []
        for k in range(first, last + 1):
            stubs = [x for e in channel_nets[k].values() for x, _ in e["pins"]]
            if k in spanning[net]:
                blocked += [(x - 0.5, x + 0.5) for x in stubs]
        for k in range(first + 1, last + 1):
            for row in (bands[k - 1][1], bands[k][0]):
                blocked += [(i.x - 1.5, i.x + i.width + 1.5) for i in row.items if isinstance(i, Mim)]
        blocked += [(x - 0.75, x + 0.75) for x, a, b in used if not (b < first or a > last)]
        spans = [(min(x for x, _ in channel_nets[k][net]["pins"]), max(x for x, _ in channel_nets[k][net]["pins"]))
                 for k in spanning[net]]
        best = None
        for step in range(int(width / 0.05)):
            x = ROW_START + 0.05 * step
            if any(a < x < b for a, b in blocked):
                continue
            cost = sum(max(0.0, lo - x, x - hi) for lo, hi in spans)
            if best is None or cost < best[0]:
                best = (cost, x)
        if best is None:
            raise RuntimeError("no room for the spine of " + net)
        spine_x[net] = best[1]
        used.append((best[1], first, last))

    for nets in channel_nets:
        for net, e in nets.items():
            xs = [x for x, _ in e["pins"]] + ([spine_x[net]] if net in spine_x else [])
            e["lo"], e["hi"] = min(xs) - 0.2, max(xs) + 0.2
        tracks = route_channel(nets, spine_x, 0.0)
        for net, e in nets.items():
            e["track"] = tracks[net]

    # y placement and drawing
    y = 0.0
    spine_span = {}
    for (lower, upper), nets in zip(bands, channel_nets):
        ntracks = max([e["track"] for e in nets.values()] + [-1]) + 1
        lower_edge = y + lower.height
        lower_margin = 1.5 if any(isinstance(i, Mim) for i in lower.items) else 0.0
        upper_margin = 1.5 if any(isinstance(i, Mim) for i in upper.items) else 0.0
        upper_edge = lower_edge + lower_margin + upper_margin + TRACK * (ntracks + 1)
        track_y = lambda k: upper_edge - upper_margin - TRACK * (k + 1)
        vias = {}
        for row, edge in ((lower, lower_edge), (upper, upper_edge)):
            for item in row.items:
                trans = db.DCplxTrans(1, 0, row is lower, item.x, edge)
                c.trans = trans
                item.pins = []
                item.draw(c)
                c.trans = db.DCplxTrans()
                for pin in item.pins:
                    if pin.net not in nets:
                        continue
                    top = trans * db.DPoint(pin.x, pin.y)
                    ty = track_y(nets[pin.net]["track"])
                    c.box("met2", top.x - 0.13, min(top.y, ty) - 0.16, top.x + 0.13, max(top.y, ty) + 0.16)
                    near = [x for x in vias.setdefault(pin.net, []) if abs(x - top.x) < 0.45]
                    if near:
                        c.box("met2", min(near[0], top.x) - 0.13, ty - 0.16, max(near[0], top.x) + 0.13, ty + 0.16)
                    else:
                        c.via1(top.x, ty)
                        vias[pin.net].append(top.x)
        for net, e in nets.items():
            ty = track_y(e["track"])
            c.box("met1", e["lo"], ty - 0.15, e["hi"], ty + 0.15)
            if net in spine_x:
                c.via1(spine_x[net], ty)
                c.via2(spine_x[net], ty)
                lo, hi = spine_span.get(net, (ty, ty))
                spine_span[net] = (min(lo, ty), max(hi, ty))
            elif net in ports:
                c.label("met1", ports[net], (e["lo"] + e["hi"]) / 2, ty)
            if net in probes:
                c.label("met1", probes[net], (e["lo"] + e["hi"]) / 2, ty)
        y = upper_edge + upper.height + 2.5
    for net, sx in spine_x.items():
        lo, hi = spine_span[net]
        c.box("met3", sx - 0.2, lo - 0.2, sx + 0.2, hi + 0.2)
        if net in ports:
            c.label("met3", ports[net], sx, lo)
    return c


# the cells

def cell_files():
    names = ["leytherm_core", "schmitt", "comparator_bias", "threshold_low", "threshold_high", "sr_latch",
             "steering"]
    return [os.path.join(ROOT, "cells", n + ".spice") for n in names]


class Parts:
    """Shorthands for one block's devices, named as in its own netlist."""

    def __init__(self, devices, prefix):
        self.devices = devices
        self.prefix = prefix

    def mos(self, spec, w, first=None):
        tokens = [t if t == "dummy" else self.prefix + t.lower() for t in spec.split()]
        return Island(self.devices, tokens, w, first)

    def group(self, *islands, gap=1.0):
        return Group([(0.0, list(islands))], gap)

    def stack(self, *rows, gap=1.0):
        return Group([(offset, list(islands)) for offset, islands in rows], gap)

    def mim(self, name):
        path = self.prefix + name.lower()
        return Mim(self.devices[path], path)

    def res(self, name, segments):
        path = self.prefix + name.lower()
        return Resistor(self.devices[path], path, segments)


def low_items(k):
    """threshold_low's groups, kept apart so that a change of its sizes touches only this."""
    return dict(
        mirror=k.group(k.mos("dummy xbias xtail xtail xfsink dummy", 4), k.mos("xnstr", 1)),
        small_n=k.group(k.mos("xdgm xfm xfr", 2), k.mos("xdgn", 2), k.mos("xs2a xs2b", 2), k.mos("xgnd xgns", 1),
                        k.mos("xmh", 0.42), k.mos("xi1n", 0.42)),
        native=k.group(k.mos("xm2", 2), k.mos("xm4 xm4", 2), k.mos("xm2", 2)),
        long_pair=k.mos("xm6 xm8 xm8 xm6", 2),
        rail=k.group(k.mos("xm5 xm7 xm7 xm5", 4), k.mos("xm1 xm1 xm1 xm1", 6), k.mos(" ".join(["xm3"] * 8), 6),
                     k.mos("xm1 xm1 xm1 xm1", 6), k.mos("xm3f xm3f xm3f xm3f", 6), k.mos("xm7f", 4),
                     k.mos("xca1", 4), k.mos("xca3", 4), k.mos("xpstr", 3), k.mos("xsgn xsgm", 1)),
        supply=k.group(k.mos("xpass", 2), k.mos("xs2da xga", 2), k.mos("xs2db xgb", 2), k.mos("xmhl", 2),
                       k.mos("xi1p", 0.84)),
        caps=[k.mim("xcp"), k.mim("xcs"), k.mim("xcg")],
        res=[k.res("xrs", 4)],
    )


def core_bands(d):
    high = Parts(d, "xschmitt.xhigh.")
    bias = Parts(d, "xschmitt.xbias.")
    latch = Parts(d, "xschmitt.xlatch.")
    steer = Parts(d, "xsteering.")
    low = low_items(Parts(d, "xschmitt.xlow."))

    # PMOS copies at PBIAS and PBC, L = 20, with their cascodes at PCAS on the channel side. Each
    # trio of sub-rows is symmetric about its centre: the outer two hold two stacks crosswise and
    # the middle one a stack split about VDD. Every stack has its output at the centre, next to its
    # cascode, and VDD and the dummies at the ends.
    def pair(left, right, w, part=steer):
        return [part.mos("dummy " + left, w, "s"), part.mos(right + " dummy", w, "d")]

    def split(upper, lower, w, part=steer):
        return [part.mos(" ".join(["dummy", upper, lower, lower, upper, "dummy"]), w, "s")]

    cascodes = [steer.mos("XMFBC", 2, "d"), steer.mos("XMPNC XMPNC", 5, "s"), steer.mos("XMPSC XMPSC", 5, "s"),
                steer.mos("XMPBC XMPBC", 5, "s")]
    stacks = [
        pair("XMPSA XMPSB", "XMPBB XMPBA", 3),
        split("XMPNA", "XMPNB", 3),
        pair("XMPBA XMPBB", "XMPSB XMPSA", 3),
        pair("XMDTA XMDTB", "XMFBB XMFBA", 0.6),
        split("XMDSA", "XMDSB", 0.6),
        pair("XMFBA XMFBB", "XMDTB XMDTA", 0.6),
    ]
    copies = [
        [bias.mos("dummy XMLB XMLA XMPA XMPB dummy", 1)],
        [bias.mos("dummy XMHB XMHA XMHA XMHB dummy", 1)],
        [bias.mos("dummy XMPB XMPA XMLA XMLB dummy", 1)],
    ]
    span = max(sum(i.width for i in row) + len(row) - 1 for row in stacks)
    units = Group([((span - sum(i.width for i in cascodes) - len(cascodes) + 1) / 2, cascodes)]
                  + [(None, row) for row in stacks + copies], bars=[3])
    copies = Group([
        (0.0, [high.mos("XPDL XPR XPR XPDL", 20)]),
        (None, [bias.mos("dummy XMCA XMCB dummy", 3), bias.mos("XMCC", 5), bias.mos("XMPC", 3), bias.mos("XMLC", 3),
                bias.mos("XMHC", 3)]),
    ])
    steer_p = steer.group(steer.mos("XMDPA XMDPB", 4), steer.mos("XMNMB XMNMA", 1),
                          steer.mos("XMNS2", 4))
    high_p = high.group(high.mos("XLA XLB", 2), high.mos("XMP XMP", 8))

    # The VH decision path (mo, so, go, ctop) is slow and current-starved, so its devices face
    # one channel at matching x: main inverter over M2, second stage and clamp over the gain stage.
    # M1 and M2 sit inside their ABBA patterns, so mo is one short cluster of strips.
    high_rail = high.stack(
        (58.0, [high.mos("XM3A XM3B", 2), high.mos("XM1A XM1B XM1C XM1D", 2), high.mos("XM3C XM3D", 2),
                high.mos("XPB XPB2", 1), high.mos("XPA XPA2", 1)]),
        (None, [high.mos("XM7 XM5 XM5 XM7", 16)]))
    high_vdd = high.group(high.mos("XOP", 0.84), high.mos("XGP XPD1", 1), high.mos("XCS", 1))
    latch_p = latch.group(latch.mos("XQPA XQPB", 0.84), latch.mos("XBPA XBPB", 0.84), latch.mos("XQIP XUPP", 0.84),
                          latch.mos("XBIP XUBP", 0.84))

    # NMOS
    high_mirror = high.stack((0.0, [high.mos("dummy XNR1 XNT0 XNT1 XST0 XST1 XNB dummy", 2)]),
                             (None, [high.mos("dummy XNR2 dummy", 2), high.mos("XD9", 1)]))
    high_sense = high.stack((0.0, [high.mos("XM4", 0.75, "s"), high.mos("XM2", 0.75, "d")]),
                            (None, [high.mos("XM2", 0.75, "s"), high.mos("XM4", 0.75, "d")]))
    high_pairs = high.group(high.mos("XSA XSB", 2), high.mos("XRA XRB", 2), high.mos("XNC1", 2), high.mos("XNC2", 2),
                            high.mos("XND2 XNO2", 1))
    high_clamp = high.group(high.mos("XCF", 0.42), high.mos("XGN", 0.42), high.mos("XON", 0.42), high.mos("XCD2", 1),
                            high.mos("XCD1", 6.72))
    high_native = high.group(high.mos("XM8 XM6 XM6 XM8", 5))
    low_pair = Group([(0.0, [low["long_pair"]])])
    # the sink mirror as a cross-coupled quad under its cascodes, each line sharing its VSS strip
    sink = Group([(0.0, [steer.mos("XMNBC", 2), steer.mos("XMNC", 2), steer.mos("XMNN", 1),
                         steer.mos("XMSPC XMSPD", 0.42), steer.mos("XMSNC XMSND", 0.42)]),
                  (None, [steer.mos("XMNB XMNS", 15, "d")]), (None, [steer.mos("XMNS XMNB", 15, "d")])], bars=[1])
    followers = steer.group(steer.mos("dummy XMNTL XMFBN dummy", 1), steer.mos("XMNSB", 1),
                            steer.mos("XMDMB XMDMA", 1), steer.mos("XMDS", 2), steer.mos("XMNPA XMNPB", 4))
    bias_n = bias.group(bias.mos("dummy XMND dummy", 4), bias.mos("dummy XMNC dummy", 2.5))
    latch_n = latch.group(latch.mos("XQNA XQNB", 0.42), latch.mos("XBNA XBNB", 0.42), latch.mos("XQIN XUPN", 0.42),
                          latch.mos("XBIN XUBN", 0.42))

    caps = [high.mim("XCC"), bias.mim("XCNB"), bias.mim("XCPB"), steer.mim("XCFB"), steer.mim("XCDP"),
            steer.mim("XCDN"), low["caps"][2]]
    resistors = [high.res("XRD", 8), high.res("XRR", 10), steer.res("XRDP", 4), steer.res("XRDN", 4)] + low["res"]
    setpoint = high.group(high.mos("XM9", 2))

    # MIMs only in the outermost rows, so no spine has to cross one; each threshold's main
    # inverter, load and second stage share one channel to keep their wiring short
    return [
        (Row([high.mim("XCG"), high.mim("XCP")] + low["caps"][:2], True), Row([units], False)),
        (Row([sink, followers, latch_n, latch_p], True), Row([copies, high_p, setpoint], False)),
        (Row([high_mirror, high_native, high_sense, high_pairs, high_clamp], True),
         Row([high_rail, high.res("XRM", 10), high_vdd], False)),
        (Row([low_pair, low["native"], low["small_n"]], True), Row([low["rail"], low["supply"]], False)),
        (Row([low["mirror"], bias_n, steer_p], True), Row(caps + resistors, False)),
    ]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "layout", "leytherm_core.gds"))
    args = parser.parse_args()
    subckts = read_subckts(cell_files())
    devices = flatten(subckts, "leytherm_core")
    ports = {p: n for p, n in zip(subckts["leytherm_core"]["ports"], subckts["leytherm_core"]["port_names"])}
    canvas = build(devices, core_bands(devices), ports, "leytherm_core", probes={"vgl": "VGL", "vgh": "VGH"})
    os.makedirs(os.path.dirname(args.out), exist_ok=True)
    canvas.layout.write(args.out)


if __name__ == "__main__":
    main()
