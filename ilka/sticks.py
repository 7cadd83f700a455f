import dataclasses
import re
from pathlib import Path

HEIGHT = 5440
SITE = 460
STEP = 210
GRID = 5

# y of each named level in the lower half, in nm; the upper half is the mirror about 2720
LEVELS = {
    "rail": 0, "nb": 380, "nt": 740, "ch": 1160, "cu": 1580, "pl": 1975, "ph": 2320, "mid": 2720,
    "t1": 495, "t2": 865, "t3": 1235, "t4": 1605, "t5": 1975,
}
MODELS = {"n": "nfet_01v8", "p": "pfet_01v8_hvt"}
KNOWN_MODELS = {"nfet_01v8", "pfet_01v8", "pfet_01v8_hvt"}
NET = re.compile(r"[A-Za-z][A-Za-z0-9_]*$")


class StickError(Exception):
    def __init__(self, path, line, text):
        super().__init__(f"{path}:{line}: {text}")


@dataclasses.dataclass(frozen=True)
class Point:
    half: str
    y: int
    x: int
    level: str


@dataclasses.dataclass
class Gate:
    x: int
    net: str
    model: str
    width: float
    length: float


@dataclasses.dataclass
class Contact:
    x: int
    net: str
    rows: tuple  # level names of the licons; empty where the diffusion passes uncontacted


@dataclasses.dataclass
class Band:
    half: str
    kind: str
    line: str  # file:line
    gates: list
    contacts: list
    positions: list = dataclasses.field(default_factory=list)  # gate, contact or None, left to right

    def beside(self, item):
        index = self.positions.index(item)
        return [self.positions[other] for other in (index - 1, index + 1) if 0 <= other < len(self.positions) and self.positions[other]]


@dataclasses.dataclass
class Wire:
    layer: str
    net: str
    points: list
    line: str  # file:line


@dataclasses.dataclass
class Mark:
    kind: str  # pad, via, pin or label
    net: str
    point: Point
    line: str  # file:line


@dataclasses.dataclass
class Stick:
    path: str
    cell: str = ""
    sites: int = 0
    bands: list = dataclasses.field(default_factory=list)
    wires: list = dataclasses.field(default_factory=list)
    marks: list = dataclasses.field(default_factory=list)

    @property
    def width(self):
        return self.sites * SITE

    def nets(self):
        found = {gate.net for band in self.bands for gate in band.gates}
        found |= {contact.net for band in self.bands for contact in band.contacts}
        return found | {wire.net for wire in self.wires} | {mark.net for mark in self.marks}


def level_y(half, level):
    y = LEVELS[level] if level in LEVELS else int(level)
    return y if half == "L" else HEIGHT - y


def on_grid(value, what, fail):
    if value % GRID:
        fail(f"{what} {value} nm is off the {GRID} nm grid")
    return value


def parse_point(text, fail):
    match = re.fullmatch(r"([LU])\.([a-z0-9]+):(\d+)", text)
    if not match:
        fail(f"'{text}' is no point (HALF.LEVEL:X, for example L.nb:840)")
    half, level, x = match.groups()
    if level not in LEVELS and not level.isdigit():
        fail(f"unknown level '{level}' in '{text}'; the levels are {', '.join(LEVELS)} or a height in nm")
    return Point(half, on_grid(level_y(half, level), "height", fail), on_grid(int(x), "x", fail), level)


def parse_net(text, fail):
    if not NET.match(text):
        fail(f"'{text}' is no net name")
    return text


def parse_gate(token, x, kind, model, width, length, fail):
    net, _, options = token.partition(":")
    parse_net(net, fail)
    for option in filter(None, options.split(",")):
        key, _, value = option.partition("=")
        try:
            if key == "w":
                width = float(value)
            elif key == "l":
                length = float(value)
            elif key == "m" and value in KNOWN_MODELS:
                model = value
            else:
                fail(f"unknown gate option '{option}' on {net}")
        except ValueError:
            fail(f"'{option}' on {net} is no number")
    if model.startswith("nfet") != (kind == "n"):
        fail(f"{model} on {net} does not belong in a {kind} band")
    return Gate(x, net, model, width, length)


def parse_contact(token, x, kind, fail):
    if token.startswith("~"):
        return Contact(x, parse_net(token[1:], fail), ())
    net, _, rows = token.partition("@")
    parse_net(net, fail)
    rows = tuple(rows.split("+")) if rows else (("nb",) if kind == "n" else ("ph",))
    allowed = ("nb", "nt") if kind == "n" else ("pl", "ph")
    for row in rows:
        if row not in allowed and not row.isdigit():
            fail(f"contact row '{row}' of {net} is not one of {', '.join(allowed)} or a height in nm")
    return Contact(x, net, rows)


def parse_band(words, where, fail):
    # band HALF KIND MODEL WIDTH LENGTH at X : TOKENS
    head, colon, tail = " ".join(words).partition(":")
    head = head.split()
    if not colon or len(head) != 8 or head[6] != "at":
        fail("a band reads: band HALF KIND MODEL WIDTH LENGTH at X : TOKENS")
    _, half, kind, model, width, length, _, start = head
    if half not in ("L", "U") or kind not in ("n", "p"):
        fail(f"band half must be L or U and kind n or p, not {half} {kind}")
    if model not in KNOWN_MODELS:
        fail(f"unknown device model '{model}'")
    try:
        width, length, x = float(width), float(length), int(start)
    except ValueError:
        fail("band width and length must be numbers and the start x an integer in nm")
    on_grid(x, "start x", fail)
    band = Band(half, kind, where, [], [])
    tokens = tail.split()
    if not tokens:
        fail("a band has no positions")

    # positions alternate contact and gate, STEP apart; +N widens the next step by N nm
    for token in tokens:
        if re.fullmatch(r"\+\d+", token):
            x += on_grid(int(token[1:]), "widening", fail)
            continue
        item = None
        if token != "." and len(band.positions) % 2:
            item = parse_gate(token, x, kind, model, width, length, fail)
            band.gates.append(item)
        elif token != ".":
            item = parse_contact(token, x, kind, fail)
            band.contacts.append(item)
        band.positions.append(item)
        x += STEP
    if re.fullmatch(r"\+\d+", tokens[-1]):
        fail("a band ends with a widening")

    for gate in band.gates:
        if len(band.beside(gate)) != 2:
            fail(f"the gate {gate.net} at x {gate.x} has no diffusion on both sides")
    return band


def parse(path, stick=None, depth=0):
    """Read a stick file. An include line reads another file, named from this file's folder, into the same cell."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise StickError(path, 0, f"cannot read the stick file ({error.strerror})") from None
    top = stick is None
    stick = Stick(str(path)) if top else stick
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue

        def fail(message, number=number):
            raise StickError(path, number, message)

        keyword, where = words[0], f"{path}:{number}"
        if keyword == "cell" and len(words) == 2 and top:
            stick.cell = words[1]
        elif keyword == "sites" and len(words) == 2 and words[1].isdigit() and top:
            stick.sites = int(words[1])
        elif keyword == "include" and len(words) == 2:
            if depth:
                fail("an included file may not include another")
            parse(path.parent / words[1], stick, depth + 1)
        elif keyword == "band":
            stick.bands.append(parse_band(words, where, fail))
        elif keyword in ("li", "m1", "poly") and len(words) >= 4:
            points = [parse_point(word, fail) for word in words[2:]]
            for one, two in zip(points, points[1:]):
                if one.y != two.y and one.x != two.x:
                    fail(f"the {keyword} wire of {words[1]} bends between {one.level}:{one.x} and {two.level}:{two.x}")
            stick.wires.append(Wire(keyword, parse_net(words[1], fail), points, where))
        elif keyword in ("pad", "via", "pin", "label") and len(words) == 3:
            stick.marks.append(Mark(keyword, parse_net(words[1], fail), parse_point(words[2], fail), where))
        else:
            fail(f"cannot read '{raw.strip()}'")
    if top and (not stick.cell or not stick.sites):
        raise StickError(path, 0, "the file names no cell or no number of sites")
    return stick
