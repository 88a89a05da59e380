"""SPICE netlister: one Design, two forms.

* simulation form: X-calls of the kit's subcircuits (`rppd`, `sg13_lv_nmos`, `sg13_lv_pmos`)
  with mm_ok=1, so a *_mismatch library section draws each device's mismatch;
* LVS form: the device lines the kit's KLayout LVS deck reads (`R a b bn rppd w= l=`,
  `M d g s b sg13_lv_nmos w= l=`), and a wrapper that calls the ladder by position.
"""


def um(x):
    return f"{x:.6g}u"


def wrap_lines(words, width=100):
    """SPICE lines of at most `width` characters, continued with '+'."""
    out, line = [], ""
    for w in words:
        if line and len(line) + 1 + len(w) > width:
            out.append(line)
            line = "+ " + w
        else:
            line = (line + " " + w) if line else w
    out.append(line)
    return out


def wrap(words, width=100):
    return "\n".join(wrap_lines(words, width))


def subckt_line(d):
    return wrap([".subckt", d.cell] + list(d.ports))


def sim(d):
    lines = [f"* {d.cell}: simulation form (kit subcircuits, mm_ok=1); written by ladder.netlister",
             f"* pins: {' '.join(d.ports)}", subckt_line(d)]
    for x in d.devices:
        if x.model == "rppd":
            lines.append(f"XR{x.name} {' '.join(x.terms)} rppd w={um(x.w)} l={um(x.l)} b=0 m={x.m} mm_ok=1")
        else:
            lines.append(f"XM{x.name} {' '.join(x.terms)} {x.model} w={um(x.w)} l={um(x.l)} ng=1 m=1 mm_ok=1")
    lines.append(f".ends {d.cell}")
    return "\n".join(lines) + "\n"


def lvs(d):
    lines = [f"* {d.cell}: LVS form (kit KLayout deck); written by ladder.netlister",
             subckt_line(d)]
    for x in d.devices:
        if x.model == "rppd":
            mult = f" m={x.m}" if x.m != 1 else ""
            lines.append(f"R{x.name} {' '.join(x.terms)} rppd w={um(x.w)} l={um(x.l)}{mult}")
        else:
            lines.append(f"M{x.name} {' '.join(x.terms)} {x.model} w={um(x.w)} l={um(x.l)}")
    lines.append(f".ends {d.cell}")
    return "\n".join(lines) + "\n"


def wrapper_cell(d):
    return f"{d.cell}_wrap"


def wrapper_ports(d):
    """The wrapper's own pins: the ladder's, renamed, so pairing is by position only."""
    return [f"W{i}" for i in range(len(d.ports))]


def lvs_wrapper(d):
    """LVS form of the wrapper cell: one instance of the ladder, connected by position."""
    wp = wrapper_ports(d)
    return (lvs(d) + "\n" + wrap([".subckt", wrapper_cell(d)] + wp) + "\n"
            + wrap([f"X1"] + wp + [d.cell]) + "\n" + f".ends {wrapper_cell(d)}\n")
