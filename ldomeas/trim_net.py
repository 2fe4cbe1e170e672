"""Netlists of the trim bench: the macro recomposed with its test access, and the decks filled in.

The macro's own netlist, spice/ldo_top.sp, is read and copied line for line into a subcircuit ldo_top_tb that
differs from it in connectivity only:
  - the input selector's vref input becomes the port vsel (the sweep source of phase 2 drives it; the OTA's inn
    stays on the real VREF);
  - the latch's two inputs become the ports lat_p and lat_n (phase 3 drives them; every other phase joins them to
    out and dio at the top level);
  - out and dio become ports (they are the OTA's out and dio nets of ldo_top).
Every device line stays where it was, with the same sizes, so a deck whose first instance is ldo_top_tb draws the
kit's mismatch for the macro's devices in the same order as any other such deck with the same seed (the trim
bench's phases must see one and the same sample).

Decks are templates in benches/trim/ with @NAME@ fields (SPICE already uses {}, $ and ').
"""

import re
from pathlib import Path

from .errors import MeasureError

TB_CELL = "ldo_top_tb"
EXTRA_PORTS = ("vsel", "out", "dio", "lat_p", "lat_n")
COSIM_LINK = "ldo_cal_cosim.vvp"  # the link the logic stand-in reads, in the run folder


def _logical_lines(text):
    """SPICE lines with their '+' continuations joined (comments and blank lines kept as their own lines)."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] = out[-1] + " " + line[1:].strip()
        else:
            out.append(line)
    return out


def subckt_ports(text, name):
    """The port list of .subckt NAME in a netlist text (case-insensitive); MeasureError if absent."""
    for line in _logical_lines(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return [w.lower() for w in words[2:] if "=" not in w]
    raise MeasureError(f"no .subckt {name} in the netlist")


def _rewire(words, ports, changes, what):
    """Instance words 'xname n1 n2 ... cell params': replace the nodes at the named ports."""
    nodes = words[1:1 + len(ports)]
    if len(nodes) != len(ports):
        raise MeasureError(f"{what}: {len(nodes)} nodes for {len(ports)} ports")
    for port, new in changes.items():
        if port not in ports:
            raise MeasureError(f"{what}: the cell has no port {port}")
        nodes[ports.index(port)] = new
    return [words[0], *nodes, *words[1 + len(ports):]]


def compose_top(top_text, cells_text):
    """ldo_top_tb from the text of spice/ldo_top.sp (see the module's doc). cells_text holds ldo_insel and
    ldo_latch (the cells' netlist), for their port order. Raises MeasureError if the macro's netlist does not
    hold exactly one input selector and one latch, or uses a net name the new ports take."""
    insel_ports = subckt_ports(cells_text, "ldo_insel")
    latch_ports = subckt_ports(cells_text, "ldo_latch")
    lines = _logical_lines(top_text)
    out, inside, found = [], False, {"ldo_insel": 0, "ldo_latch": 0, "subckt": 0}
    for line in lines:
        words = line.split()
        low = [w.lower() for w in words]
        if low[:2] == [".subckt", "ldo_top"]:
            found["subckt"] += 1
            inside = True
            if any(p in low[2:] for p in ("vsel", "lat_p", "lat_n")):
                raise MeasureError("ldo_top already uses a net named vsel, lat_p or lat_n")
            out.append(" ".join([".subckt", TB_CELL, *words[2:], *EXTRA_PORTS]))
            continue
        if inside and low and low[0].startswith(".ends"):
            inside = False
            out.append(f".ends {TB_CELL}")
            continue
        if inside and low and low[0].startswith("x"):
            cell = next((w for w in low[1:] if w in ("ldo_insel", "ldo_latch")), None)
            if cell == "ldo_insel":
                found[cell] += 1
                words = _rewire(words, insel_ports, {"vref": "vsel"}, low[0])
                out.append(" ".join(words) + "   $ trim bench: vref input of the selector on the port vsel")
                continue
            if cell == "ldo_latch":
                found[cell] += 1
                words = _rewire(words, latch_ports, {"inp": "lat_p", "inn": "lat_n"}, low[0])
                out.append(" ".join(words) + "   $ trim bench: latch inputs on the ports lat_p, lat_n")
                continue
        out.append(line)
    if found != {"ldo_insel": 1, "ldo_latch": 1, "subckt": 1}:
        raise MeasureError(f"spice/ldo_top.sp: expected one ldo_top with one selector and one latch, found {found}")
    head = ["* ldo_top_tb: spice/ldo_top.sp recomposed by ldomeas.trim_net for the trim bench (same devices in the",
            "* same order; only the selector's vref input and the latch's inputs are brought out as ports)."]
    return "\n".join(head + out) + "\n"


def logic_standin(text):
    """benches/inc/cal_logic.sp with the d_cosim image read from ./ldo_cal_cosim.vvp (a link in the run folder):
    plain ngspice does not expand $ROOT and lowercases the string."""
    new, count = re.subn(r'sim_args=\["[^"]*"\]', f'sim_args=["./{COSIM_LINK}"]', text)
    if count != 1:
        raise MeasureError(f"benches/inc/cal_logic.sp: expected one sim_args=[...], found {count}")
    return new


def fill(template, fields):
    """Replace @NAME@ fields of a deck template; MeasureError for a field left unfilled or one not used."""
    text = template
    for name, value in fields.items():
        key = f"@{name.upper()}@"
        if key not in text:
            raise MeasureError(f"the template has no field {key}")
        text = text.replace(key, str(value))
    left = sorted(set(re.findall(r"@[A-Z0-9_]+@", text)))
    if left:
        raise MeasureError(f"fields left unfilled: {', '.join(left)}")
    return text


def read(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    return path.read_text()
