# ---------------------------------------------------------------------------
# xschem.py  Schematic and symbol files, and batch netlisting
# ---------------------------------------------------------------------------

import dataclasses
import functools
import os
import re
import shutil
import subprocess
from pathlib import Path

import jinja2

from ..layout import tech

TEMPLATES = Path(__file__).with_name("templates")
VERSION   = "xschem version=3.4.5 file_version=1.2"
KIT_LIBRARY = "libs.tech/xschem"
RCFILE      = "libs.tech/xschem/xschemrc"
SPACING   = (400, 300)     # grid of placed instances
COLUMNS   = 8
PIN_PITCH = 20


class SchematicError(RuntimeError):
    pass


@dataclasses.dataclass
class Instance:
    name:   str
    symbol: str             # kit symbol such as sky130_fd_pr/nfet_g5v0d10v5.sym, a device symbol, or a cell's NAME.sym
    pins:   dict            # pin: net
    params: dict = dataclasses.field(default_factory=dict)


@dataclasses.dataclass
class Cell:
    name:      str
    about:     str
    ports:     list          # (name, "in" | "out" | "inout")
    instances: list
    code:      str = ""      # ngspice lines of a bench, shown on the sheet

    def nets(self):
        return sorted({net for instance in self.instances for net in instance.pins.values()})


# ---------------------------------------------------------------------------
# Symbols
# ---------------------------------------------------------------------------

def xschem_share():
    program = shutil.which("xschem")
    if not program:
        raise SchematicError("xschem is not on PATH")
    share = Path(program).resolve().parent.parent / "share" / "xschem" / "xschem_library"
    if not share.is_dir():
        raise SchematicError(f"xschem's symbol library is not at {share}")
    return share


def library_folders(own, kit="sky130A"):
    return [Path(own), tech.kit_root(kit) / KIT_LIBRARY, xschem_share() / "devices"]


PIN_BOX = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)[ }]", re.M)


@functools.lru_cache(maxsize=None)
def _pins_of(path):
    found = {}
    for left, bottom, right, top, name in PIN_BOX.findall(Path(path).read_text()):
        found[name] = ((float(left) + float(right)) / 2, (float(bottom) + float(top)) / 2)
    if not found:
        raise SchematicError(f"the symbol {path} has no pins")
    return found


def pins_of(symbol, folders):
    for folder in folders:
        path = Path(folder) / symbol
        if path.is_file():
            return _pins_of(str(path))
    raise SchematicError(f"no symbol {symbol} in {', '.join(map(str, folders))}")


def symbol_pins(cell):
    """Pin positions of a cell's own symbol: inputs on the left, the rest on the right."""
    left = [name for name, direction in cell.ports if direction == "in"]
    right = [name for name, direction in cell.ports if direction != "in"]
    height = PIN_PITCH * (max(len(left), len(right)) + 1)
    place = {}
    for side, names in ((-1, left), (1, right)):
        for index, name in enumerate(names):
            place[name] = (side * 100, -height / 2 + PIN_PITCH * (index + 1))
    return place, height


# ---------------------------------------------------------------------------
# Rendering
# ---------------------------------------------------------------------------

def _environment():
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
    environment.filters["property"] = quoted
    return environment


def quoted(value):
    """A property value as xschem stores it: braces escaped, and double quotes around text with spaces."""
    text = str(value).replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")
    if re.search(r'[\s"=]', text) or not text:
        return '"' + text.replace('"', '\\\\"') + '"'
    return text


def format_number(value):
    return f"{value:.6g}" if isinstance(value, float) else str(value)


def render_sheet(cell, banner, folders):
    labels, placed = [], []
    for index, instance in enumerate(cell.instances):
        x = SPACING[0] * (index % COLUMNS) + 200
        y = SPACING[1] * (index // COLUMNS) + 200
        pins = pins_of(instance.symbol, folders)
        unknown = set(instance.pins) - set(pins)
        missing = set(pins) - set(instance.pins)
        if unknown or missing:
            raise SchematicError(f"{cell.name}: {instance.name} ({instance.symbol}) "
                                 + (f"has no pin {', '.join(sorted(unknown))}" if unknown else
                                    f"leaves {', '.join(sorted(missing))} unconnected"))
        params = {"name": instance.name, **{key: format_number(value) for key, value in instance.params.items()}}
        placed.append({"symbol": instance.symbol, "x": x, "y": y, "params": params})
        for pin, net in instance.pins.items():
            px, py = pins[pin]
            labels.append({"x": x + px, "y": y + py, "net": net})
    ports = [{"symbol": {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}[direction], "name": name,
              "x": -200, "y": 40 * index} for index, (name, direction) in enumerate(cell.ports)]
    return _environment().get_template("sheet.sch.j2").render(
        version=VERSION, banner=banner, ports=ports, instances=placed, labels=labels, code=cell.code)


def render_symbol(cell, banner):
    place, height = symbol_pins(cell)
    pins = [{"name": name, "direction": direction, "x": place[name][0], "y": place[name][1]}
            for name, direction in cell.ports]
    return _environment().get_template("symbol.sym.j2").render(version=VERSION, banner=banner, pins=pins,
                                                               height=height, name=cell.name)


def write(cells, folder, generator, source, kit="sky130A"):
    """The .sch of every cell and the .sym of every cell with ports, into folder; the paths written."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    folders = library_folders(folder, kit)
    written = []
    for cell in cells:
        if cell.ports:
            banner = f"{cell.name}.sym generated by {generator} from {source}, do not edit"
            path = folder / f"{cell.name}.sym"
            path.write_text(render_symbol(cell, banner))
            _pins_of.cache_clear()
            written.append(path)
    for cell in cells:
        banner = f"{cell.name}.sch generated by {generator} from {source}, do not edit"
        path = folder / f"{cell.name}.sch"
        path.write_text(render_sheet(cell, banner, folders))
        written.append(path)
    return written


# ---------------------------------------------------------------------------
# Netlisting
# ---------------------------------------------------------------------------

def netlist(schematic, out, kit="sky130A", subcircuit=True):
    """The ngspice netlist of one schematic, written by xschem in batch into out; its path."""
    schematic, out = Path(schematic).resolve(), Path(out).resolve()
    if not schematic.is_file():
        raise SchematicError(f"no schematic {schematic}")
    program = shutil.which("xschem")
    if not program:
        raise SchematicError("xschem is not on PATH")
    rcfile = tech.kit_file(kit, RCFILE)
    out.mkdir(parents=True, exist_ok=True)
    target = out / (schematic.stem + ".spice")
    target.unlink(missing_ok=True)
    # xschem keeps its state under HOME, and batch runs started in one second share an undo file
    home = Path(os.environ.get("HOME", "/tmp"))
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    command = [program, "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl", "set undo_type memory",
               "-o", str(out), str(schematic)]
    if subcircuit:
        command[-1:-1] = ["--tcl", "set top_is_subckt 1"]
    result = subprocess.run(command, cwd=schematic.parent, capture_output=True, text=True,
                            env=dict(os.environ, PDK_ROOT=str(tech.kit_root(kit).parent), PDK=kit))
    text = result.stdout + result.stderr
    trouble = [line for line in text.splitlines() if re.search(r"(?i)error|not found|can't|cannot|unable", line)]
    if result.returncode != 0 or trouble or not target.is_file():
        raise SchematicError(f"xschem could not netlist {schematic.name} (exit {result.returncode}): "
                             + (" | ".join(trouble[:4]) or text.strip()[-300:] or "no netlist written"))
    check_netlist(target)
    return target


def check_netlist(path):
    text = path.read_text()
    if re.search(r"(?m)^\*\*\*\* (?:missing|undefined)|\?\?|\bunconnected\b", text, re.I):
        raise SchematicError(f"{path} holds a missing symbol or an unconnected pin")
    return text
