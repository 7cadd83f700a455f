from dataclasses import dataclass

NFET = "nfet_01v8"
PFET = "pfet_01v8"
PFET_HVT = "pfet_01v8_hvt"

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
KEEPERS = ("ck", "dk", "hs")
RELEASES = ("central", "first")
WIDE_SUFFIX = {1.0: "", 1.5: "w", 2.0: "ww"}


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    length: float

    @property
    def terminals(self) -> tuple[str, str, str, str]:
        return (self.drain, self.gate, self.source, self.bulk)


@dataclass(frozen=True)
class Cell:
    name: str
    function: str
    inputs: tuple[str, ...]
    keeper: str
    release: str
    devices: tuple[Device, ...]
    drive: int = 1
    keeper_scale: float = 1.0

    @property
    def ports(self) -> tuple[str, ...]:
        return (*self.inputs, "CLK", *SUPPLIES, "X")

    @property
    def nets(self) -> tuple[str, ...]:
        internal = []
        for device in self.devices:
            for net in device.terminals:
                if net not in self.ports and net not in internal:
                    internal.append(net)
        return tuple(internal)

    def device(self, name: str) -> Device:
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(f"{self.name} has no device {name}")


# height of the nfet strips; every nfet that shares a strip is drawn this wide, because a
# step in width between gates one contact apart breaks poly.7
STRIP = 0.65

# the upper strip of a dk cell is lower, so that the poly end caps of the keepers above
# it keep poly.2 from the input pads between them
STRIP_UNDER_KEEPERS = 0.62


def _nfet(name, drain, gate, source, width=STRIP, length=0.15):
    return Device(name, NFET, drain, gate, source, "VNB", width, length)


def _pfet(name, drain, gate, source, width, length=0.15, model=PFET_HVT):
    return Device(name, model, drain, gate, source, "VPB", width, length)


@dataclass(frozen=True)
class Half:
    foot: str
    strip: float


# the dk strips have no corridor between the halves, so each half keeps its own foot
HALVES = {
    "ck": (Half("foot", STRIP), Half("foot", STRIP)),
    "dk": (Half("foot", STRIP), Half("foot_upper", STRIP_UNDER_KEEPERS)),
    "hs": (Half("foot", STRIP), Half("foot", STRIP)),
}


def _inverter(stage, source, sink, strip, pwidth=0.42, pmodel=PFET_HVT, plength=0.15):
    return (
        _nfet(f"MD{stage}N", sink, source, "VGND", strip),
        _pfet(f"MD{stage}P", sink, source, "VPWR", pwidth, plength, pmodel),
    )


def _scaled(width, scale):
    return round(width * scale, 3)


# precharge finger widths (um). With every OR input still high as CLK falls, the precharge device
# charges the foot nets through the pull-downs as well as dyn, so the OR cells take two fingers.
# They are 0.84 um wide, to share the strips of MXP0 or the keepers.
PRECHARGE = {"or8": (0.84, 0.84), "ao21": (1.0,)}


def _footer_and_precharge(halves, fingers, precharge):
    footers = [half for half, count in zip(halves, fingers) for _ in range(count)]
    names = ["MP"] if len(precharge) == 1 else [f"MP{index}" for index in range(len(precharge))]
    return (
        *(_nfet(f"MF{index}", half.foot, "CLK", "VGND", half.strip) for index, half in enumerate(footers)),
        # long channel keeps the CHIH off-state leakage at ff_100C_1v95 under 50 nA
        *(_pfet(name, "dyn", "CLK", "VPWR", width, length=0.18, model=PFET)
          for name, width in zip(names, precharge)),
    )


# keeper width and length, (um, um), from the sweep of make sizing: the weakest that hold X low
# at 0.35 VDD on the least state of every corner. The AO21's is one grid step shorter than the
# sweep's choice, because its extracted layout held to 0.3496 VDD at 1.15 um. A dk cell weakens
# only the outer keeper MK1, because the gate of MK2 loads X, and MK2 takes MK1's width.
# ilka_dor8_dk_1 keeps 0.84 um so that the half-width fault is still a legal device. The hs
# keeper is not sized.
KEEPER = {
    "or8": {"ck": (0.42, 0.34), "dk": (0.84, 0.43), "hs": (0.42, 0.15)},
    "ao21": {"ck": (0.42, 0.34), "dk": (0.42, 1.12)},
}


def _keeper(style, scale, halves, size):
    lower, upper = halves
    width, length = _scaled(size[0], scale), size[1]
    if style == "ck":
        return (_pfet("MK", "dyn", "X", "VPWR", width, length),)

    # MK1 stays off until clkbd falls, three inverter delays into evaluation. The first two
    # stages' pfets are standard Vt, because the HVTP of an hvt device there would reach the
    # precharge gate. Both are 0.18 um or longer, so that the one that is off leaks less than
    # 50 nA at ff_100C_1v95. MD2P is narrow and long to delay clkbd until dyn has crossed the
    # output trip point on the slowest path, the A1 and A2 stack of the AO21.
    if style == "dk":
        return (
            _pfet("MK1", "kmid", "clkbd", "VPWR", width, length),
            _pfet("MK2", "dyn", "X", "kmid", width),
            *_inverter(1, "CLK", "clkb", lower.strip, 0.84, PFET, 0.18),
            *_inverter(2, "clkb", "clkm", upper.strip, 0.42, PFET, 0.25),
            *_inverter(3, "clkm", "clkbd", upper.strip),
        )

    # kg is held high until clkd rises, then follows X through MKN
    if style == "hs":
        return (
            _pfet("MK", "dyn", "kg", "VPWR", width, length),
            _pfet("MKP", "kg", "clkd", "VPWR", 0.42),
            _nfet("MKN", "kg", "clkd", "X", 0.42),
            *_inverter(1, "CLK", "clkb", lower.strip),
            *_inverter(2, "clkb", "clkd", upper.strip),
        )

    raise ValueError(f"unknown keeper style {style!r}, expected one of {KEEPERS}")


# two pull-up fingers for each unit of drive, so that the inverter trips high and X rises
# fast; the one pull-down finger only resets X in precharge
def _output(drive, strip):
    return (
        *(_pfet(f"MXP{index}", "X", "dyn", "VPWR", 0.84) for index in range(2 * drive)),
        _nfet("MXN", "X", "dyn", "VGND", _scaled(strip, drive)),
    )


def _cell(name, function, inputs, pulldown, keeper, release, drive, keeper_scale, keeper_size, precharge,
          halves=None, fingers=None):
    if release not in RELEASES:
        raise ValueError(f"unknown release {release!r}, expected one of {RELEASES}")
    halves = halves or HALVES[keeper]

    # footer fingers in the lower and upper half, two each where the delay chain's inverters
    # close both strips
    if fingers is None:
        fingers = (2, 2) if keeper == "dk" else (1, 1)
    devices = (*pulldown, *_footer_and_precharge(halves, fingers, precharge),
               *_keeper(keeper, keeper_scale, halves, keeper_size), *_output(drive, halves[0].strip))
    return Cell(name, function, inputs, keeper, release, devices, drive, keeper_scale)


def dynamic_or(count, keeper, release, drive=1, keeper_scale=1.0):
    if keeper not in KEEPERS:
        raise ValueError(f"unknown keeper style {keeper!r}, expected one of {KEEPERS}")
    inputs = tuple(f"A{index}" for index in range(count))

    # the first half of the inputs pulls down in the lower strip, the rest in the upper one
    pulldown = []
    for index, pin in enumerate(inputs):
        half = HALVES[keeper][2 * index // count]
        pulldown.append(_nfet(f"MA{index}", "dyn", pin, half.foot, half.strip))
    name = f"ilka_dor{count}_{keeper}{WIDE_SUFFIX[keeper_scale]}_{drive}"
    function = "(" + "|".join(inputs) + ")&CLK"
    return _cell(name, function, inputs, tuple(pulldown), keeper, release, drive, keeper_scale,
                 KEEPER["or8"][keeper], PRECHARGE["or8"])


def dynamic_ao21(keeper, release, drive=1):
    inputs = ("A1", "A2", "B1")
    lower, upper = HALVES[keeper]

    # the A1 and A2 stack pulls down in the lower strip over three footer fingers, and B1 in the
    # upper one over a single finger
    pulldown = (
        _nfet("MA1", "dyn", "A1", "ser", lower.strip),
        _nfet("MA2", "ser", "A2", lower.foot, lower.strip),
        _nfet("MB1", "dyn", "B1", upper.foot, upper.strip),
    )
    name = f"ilka_dao21_{keeper}_{drive}"
    return _cell(name, "((A1&A2)|B1)&CLK", inputs, pulldown, keeper, release, drive, 1.0,
                 KEEPER["ao21"][keeper], PRECHARGE["ao21"], fingers=(3, 1))


CELLS = {
    cell.name: cell
    for cell in (
        dynamic_or(8, "ck", "central"),
        dynamic_or(8, "dk", "central"),
        dynamic_ao21("dk", "central"),
        dynamic_or(8, "hs", "first"),
        dynamic_or(16, "ck", "first"),
        dynamic_or(16, "dk", "first"),
        dynamic_or(8, "dk", "first", drive=2),
        dynamic_ao21("ck", "first"),
        dynamic_or(8, "dk", "first", keeper_scale=1.5),
        dynamic_or(8, "dk", "first", keeper_scale=2.0),
    )
}

DRAWN = ("ilka_dor8_ck_1", "ilka_dor8_dk_1", "ilka_dao21_dk_1")
