"""xschem symbol: a box with one pin per port, in the .SUBCKT order (xschem lists pins in
the order of the pin boxes in the file, which is what @pinlist uses)."""


def write(d, path):
    ports = d.ports
    left = [p for p in ports if p.startswith(("VREF", "SEL"))]
    right = [p for p in ports if p not in left]
    h = 20 * max(len(left), len(right)) + 20
    L = ["v {xschem version=3.4.5 file_version=1.2}",
         "G {type=subcircuit", 'format="@name @pinlist @symname"', f'template="name=x1"', "}",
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
