#!/usr/bin/env python3
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = "quadsine"
# the sequencer's levels as the transient benches read them, so that every
# instance under quadsine resolves. Its gate netlist of the kit's logic cells
# holds no passive either.
LEVELS = ["circuits/taco.sp", "circuits/quadsine.sp", "circuits/seq_cosim.sp", "circuits/seq_logic_cosim.sp"]
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
SIZED = ("cap_cmim", "rsil")
UNSIZED = {"cap_rfcmim", "rhigh", "rppd"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.I)


class NetlistError(Exception):
    pass


def value(text, where):
    """A SPICE number with its scale suffix, in SI units."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(f"{where}: cannot read the number '{text}'")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def cards(text, source):
    """(place, card) for each card of text, continuations joined and comments dropped."""
    out = []
    for number, line in enumerate(text.splitlines(), 1):
        line = re.split(r";|\s\$(?:\s|$)", line)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise NetlistError(f"{source}:{number}: continuation with no card before it")
            out[-1][1] += " " + line[1:].strip()
        else:
            out.append([f"{source}:{number}", line])
    return [(where, re.sub(r"\s*=\s*", "=", card)) for where, card in out]


def parse(text, source):
    """{subckt: [(instance, master, params, place)]} for the .subckt definitions in text."""
    cells, body = {}, None
    for where, card in cards(text, source):
        tokens = card.split()
        word = tokens[0].lower()
        if word == ".subckt":
            if body is not None:
                raise NetlistError(f"{where}: .subckt inside a .subckt")
            if len(tokens) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            name = tokens[1].lower()
            if name in cells:
                raise NetlistError(f"{where}: {name} defined twice")
            body = cells[name] = []
        elif word == ".ends":
            if body is None:
                raise NetlistError(f"{where}: .ends outside a .subckt")
            body = None
        elif word.startswith("x") and body is not None:
            positional = [token for token in tokens[1:] if "=" not in token and token.lower() != "params:"]
            if not positional:
                raise NetlistError(f"{where}: {tokens[0]} names no subckt")
            params = dict(token.lower().split("=", 1) for token in tokens[1:] if "=" in token)
            body.append((tokens[0], positional[-1].lower(), params, where))
    if body is not None:
        raise NetlistError(f"{source}: .subckt without .ends")
    return cells


def kit_cells(models):
    """Names of the kit's subckts in its ngspice model files."""
    names = set()
    for path in sorted(models.glob("*.lib")):
        names |= set(re.findall(r"^\s*\.subckt\s+(\S+)", path.read_text(errors="replace"), re.M | re.I))
    if not names:
        raise NetlistError(f"no .subckt in {models}/*.lib")
    return {name.lower() for name in names}


def count(text, where, name):
    """A whole, positive number of copies or segments."""
    number = value(text, where)
    if number < 0 or number != int(number):
        raise NetlistError(f"{where}: {name}={text} is not a whole number")
    return int(number)


def drawn(master, params, where):
    """Body area in um2: w*l, an rsil with b bends as b+1 segments of l."""
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{where}: {master} without {key}")
    area = value(params["w"], where) * value(params["l"], where) * 1e12
    if master == "rsil":
        area *= count(params.get("b", "0"), where, "b") + 1
    return area


def areas(cells, top, kit):
    """{master: area in um2} of the sized passives under top, every instance counted."""
    if top not in cells:
        raise NetlistError(f"no .subckt {top} in the netlists read")
    totals = dict.fromkeys(SIZED, 0.0)

    def walk(cell, copies, path):
        if cell in path:
            raise NetlistError(f"{cell} instantiates itself through {' '.join(path)}")
        for instance, master, params, where in cells[cell]:
            each = copies * count(params.get("m", "1"), where, "m")
            if master in SIZED:
                totals[master] += each * drawn(master, params, where)
            elif master in cells:
                walk(master, each, path + [cell])
            elif master in UNSIZED:
                raise NetlistError(f"{where}: {instance} is a {master}, a kit passive this bench does not size")
            elif master not in kit:
                raise NetlistError(f"{where}: {instance} instantiates {master}, found in no netlist read nor in the kit")

    walk(top, 1, [])
    return totals


def main(argv):
    if len(argv) == 2:
        print("usage: passive_area.py [TOP NETLIST [NETLIST ...]]", file=sys.stderr)
        return 2
    try:
        if len(argv) == 1:
            netlist = os.environ.get("SIGNOFF_NETLIST")
            if not netlist:
                raise NetlistError("SIGNOFF_NETLIST is not set")
            top, paths = TOP, [pathlib.Path(netlist)] + [ROOT / name for name in LEVELS]
        else:
            top, paths = argv[1].lower(), [pathlib.Path(name) for name in argv[2:]]
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise NetlistError("PDK_ROOT is not set")
        kit = kit_cells(pathlib.Path(pdk) / MODELS)

        cells = {}
        for path in paths:
            for name, body in parse(path.read_text(), str(path)).items():
                if name in cells:
                    raise NetlistError(f"{path}: {name} defined twice")
                cells[name] = body
        totals = areas(cells, top, kit)
    except (OSError, UnicodeDecodeError, NetlistError) as error:
        print(f"passive_area: {error}", file=sys.stderr)
        return 1

    print(f"cap_area_um2 = {totals['cap_cmim']:.3f}")
    print(f"res_area_um2 = {totals['rsil']:.3f}")
    print(f"passive_area_um2 = {totals['cap_cmim'] + totals['rsil']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
