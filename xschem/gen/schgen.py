"""Write label-connected xschem schematics and symbols from device lists."""

HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
LIBRARY = "sg13g2_pr/"

PINS = {
    "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pmos": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "rppd": {"P": (0, -30), "M": (0, 30)},
    "rsil": {"P": (0, -30), "M": (0, 30)},
    "rhigh": {"P": (0, -30), "M": (0, 30)},
    "cmim": {"PLUS": (0, -30), "MINUS": (0, 30)},
    "capa": {"P": (0, -30), "M": (0, 30)},
}
SYMBOLS = {"nmos": LIBRARY + "sg13_lv_nmos.sym", "pmos": LIBRARY + "sg13_lv_pmos.sym",
           "rppd": LIBRARY + "rppd.sym", "rsil": LIBRARY + "rsil.sym",
           "rhigh": LIBRARY + "rhigh.sym", "cmim": LIBRARY + "cap_cmim.sym",
           "capa": "capa.sym"}
PORT_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "io": "iopin.sym"}


def attributes(kind, name, params):
    if kind in ("nmos", "pmos"):
        return (f"name={name} l={params['l']} w={params['w']} ng={params['ng']} m=1 "
                f"model=sg13_lv_{kind} spiceprefix=X")
    if kind in ("rppd", "rsil", "rhigh"):
        return (f"name={name} w={params['w']} l={params['l']} model={kind} "
                f"body={params.get('body', 'VSS')} spiceprefix=X b=0 m=1")
    if kind == "cmim":
        return f"name={name} model=cap_cmim w={params['w']} l={params['l']} m=1 spiceprefix=X"
    if kind == "capa":
        return f"name={name} m=1 value={params['value']}"
    raise ValueError(kind)


def stub_end(px, py):
    """End of the wire stub for a pin at (px, py), and whether the label flips."""
    if py < 0:
        return px, py - 20, 0
    if py > 0:
        return px, py + 20, 0
    if px < 0:
        return px - 20, py, 0
    return px + 30, py, 1


def schematic(path, ports, devices, texts=()):
    """devices: (kind, name, nets, params, x, y, note); texts: (x, y, text, size)."""
    out = [HEADER]
    for x, y, text, size in texts:
        out.append(f"T {{{text}}} {x} {y} 0 0 {size} {size} {{}}\n")

    for index, (label, direction) in enumerate(ports):
        out.append(f"C {{{PORT_SYMBOLS[direction]}}} -400 {index * 40} 0 0 "
                   f"{{name=p{index + 1} lab={label}}}\n")

    for kind, name, nets, params, x, y, note in devices:
        out.append(f"C {{{SYMBOLS[kind]}}} {x} {y} 0 0 {{{attributes(kind, name, params)}}}\n")
        for pin, (px, py) in PINS[kind].items():
            net = nets[pin]
            ex, ey, flip = stub_end(px, py)
            out.append(f"N {x + px} {y + py} {x + ex} {y + ey} {{lab={net}}}\n")
            out.append(f"C {{lab_pin.sym}} {x + ex} {y + ey} 0 {flip} "
                       f"{{name=l_{name}_{pin} lab={net}}}\n")
        if note:
            note_x = x + (140 if kind in ("nmos", "pmos") else 100)
            out.append(f"T {{{note}}} {note_x} {y - 30} 0 0 0.2 0.2 {{layer=8}}\n")

    with open(path, "w") as file:
        file.write("".join(out))


def symbol(path, left, right, title):
    """left, right: (name, direction) in port order, left side first."""
    height = 20 * max(len(left), len(right)) + 20
    out = ["v {xschem version=3.4.7 file_version=1.2}\nG {}\n",
           'K {type=subcircuit\nformat="@name @pinlist @symname"\n'
           'template="name=x1"\n}\nV {}\nS {}\nE {}\n',
           f"P 4 5 -100 -20 100 -20 100 {height - 20} -100 {height - 20} -100 -20 {{}}\n",
           f"T {{{title}}} -60 {height - 12} 0 0 0.3 0.3 {{}}\n",
           "T {@name} -100 -40 0 0 0.25 0.25 {}\n"]
    for index, (name, direction) in enumerate(left):
        y = 20 * index
        out.append(f"L 4 -120 {y} -100 {y} {{}}\n")
        out.append(f"B 5 -122.5 {y - 2.5} -117.5 {y + 2.5} {{name={name} dir={direction}}}\n")
        out.append(f"T {{{name}}} -95 {y - 6} 0 0 0.2 0.2 {{}}\n")
    for index, (name, direction) in enumerate(right):
        y = 20 * index
        out.append(f"L 4 100 {y} 120 {y} {{}}\n")
        out.append(f"B 5 117.5 {y - 2.5} 122.5 {y + 2.5} {{name={name} dir={direction}}}\n")
        out.append(f"T {{{name}}} 95 {y - 6} 0 1 0.2 0.2 {{}}\n")

    with open(path, "w") as file:
        file.write("".join(out))


def parse_arguments(argv, default_dir, params):
    """Optional output folder, then name=value overrides of the parameters."""
    out_dir = default_dir
    for arg in argv:
        if "=" in arg:
            key, value = arg.split("=", 1)
            if key not in params:
                raise SystemExit(f"unknown parameter {key}")
            params[key] = type(params[key])(value)
        else:
            out_dir = arg
    return out_dir
