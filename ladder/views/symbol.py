"""xschem symbol: a box with one pin per port, in the .SUBCKT order (xschem lists pins in
the order of the pin boxes in the file, which is what @pinlist uses).

The symbol carries its own SPICE definition in `spice_sym_def`, so a testbench that places it
netlists to a complete deck with no `.include` added by the user:

    spice_sym_def="tcleval([if {[file readable P]} {read_data_nonewline P} else {list .include P}])"

P is the absolute path of <cell>.sim.spice (the simulation netlist, `.subckt <cell> <ports>`)
in the folder the symbol is written to, taken when the symbol is written (`ladder compile
--out`). Each time xschem netlists a schematic that uses the symbol it reads that file and puts
its text into the netlist, so:
  * the netlist xschem writes holds the ladder's .subckt itself: it simulates from any folder
    (xschem's netlist_dir, another machine) with no path to resolve at simulation time;
  * a later compile into the same folder is picked up at the next netlist;
  * xschem takes the pin order of the instance line from that .subckt line, matching pins by
    name (its has_included_subcircuit()), so the instance and the subcircuit agree by name;
    the pin boxes are in the .SUBCKT order all the same.
An absolute path because a relative one would be read against different folders: xschem looks
it up on its library path and the current schematic's folder, ngspice against its working
folder and the netlist's folder, and the --out folder may be anywhere.
If the folder is moved or deleted, P no longer exists: xschem then writes `.include P` in its
place, and ngspice stops with "could not find include file P" (the old path in the message).
Compile again into the new folder (or write the symbol from there) to point it at the new place.
A path with characters the attribute cannot carry as they are (space, quotes, braces, brackets,
$, @, backslash, ...) is refused (OSError, so `ladder compile` reports it as a write error).
"""
import errno
import os
import re

PATH_OK = re.compile(r"[A-Za-z0-9_./+,:~-]+")


def sim_netlist_path(d, path):
    """Absolute path of the simulation netlist beside the symbol at `path`."""
    return os.path.join(os.path.dirname(os.path.abspath(path)), f"{d.cell}.sim.spice")


def spice_sym_def(sim_path):
    """The spice_sym_def value (as written in the file: braces escaped) for the netlist at sim_path."""
    if not PATH_OK.fullmatch(sim_path):
        bad = sorted({c for c in sim_path if not PATH_OK.fullmatch(c)})
        raise OSError(errno.EINVAL, f"the xschem symbol cannot name {sim_path!r} in its spice_sym_def "
                      f"(characters {''.join(bad)!r}); compile into a folder whose absolute path has only "
                      "letters, digits and _ . / + , : ~ -")
    p = sim_path
    # in a .sym file's { } block a literal brace is written \{ \}
    return (f"tcleval([if \\{{[file readable {p}]\\}} \\{{read_data_nonewline {p}\\}} "
            f"else \\{{list .include {p}\\}}])")


def write(d, path):
    ports = d.ports
    left = [p for p in ports if p.startswith(("VREF", "SEL"))]
    right = [p for p in ports if p not in left]
    h = 20 * max(len(left), len(right)) + 20
    L = ["v {xschem version=3.4.5 file_version=1.2}",
         "G {type=subcircuit", 'format="@name @pinlist @symname"', f'template="name=x1"',
         f'spice_sym_def="{spice_sym_def(sim_netlist_path(d, path))}"', "}",
         "V {}", "S {}", "E {}",
         f"L 4 -100 -20 100 -20 {{}}",
         f"L 4 100 -20 100 {h} {{}}", f"L 4 100 {h} -100 {h} {{}}", f"L 4 -100 {h} -100 -20 {{}}"]
    pos = {}
    for i, p in enumerate(left):
        pos[p] = ("in", -120, 20 * i)
    for i, p in enumerate(right):
        pos[p] = ("out", 120, 20 * i)
    for p in ports:                          # pin boxes in .SUBCKT order
        _, x, y = pos[p]
        L.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={p} dir=inout}}")
    for p in ports:
        _, x, y = pos[p]
        x0 = -100 if x < 0 else 100
        L.append(f"L 4 {x} {y} {x0} {y} {{}}")
        if x < 0:
            L.append(f"T {{{p}}} -95 {y - 4} 0 0 0.15 0.15 {{}}")
        else:
            L.append(f"T {{{p}}} 95 {y - 4} 0 1 0.15 0.15 {{}}")
    L.append(f"T {{@symname}} -40 {h + 5} 0 0 0.25 0.25 {{}}")
    L.append(f"T {{@name}} -40 -40 0 0 0.25 0.25 {{}}")
    with open(path, "w") as fh:
        fh.write("\n".join(L) + "\n")
