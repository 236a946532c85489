"""Types out xschem leaf schematics and symbols: each device on a grid, its pins on net labels."""

from pathlib import Path

HEADER = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
JUNCTIONS = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
             "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
             "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")
SYMBOLS = {
    "nfet": "sky130_fd_pr/nfet_01v8.sym",
    "pfet": "sky130_fd_pr/pfet_01v8.sym",
    "res": "sky130_fd_pr/res_high_po.sym",
    "mim": "sky130_fd_pr/cap_mim_m3_1.sym",
    "wire": "devices/capa.sym",
}
PINS = {
    "nfet": {"G": (-20, 0), "D": (20, -30), "S": (20, 30), "B": (20, 0)},
    "pfet": {"G": (-20, 0), "D": (20, 30), "S": (20, -30), "B": (20, 0)},
    "res": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    "mim": {"c0": (0, -30), "c1": (0, 30)},
    "wire": {"p": (0, -30), "m": (0, 30)},
}
PORT_SYMBOLS = {"in": "ipin", "out": "opin", "inout": "iopin"}
GENERATED = "typed out by xschem/leaves.py: edit the device list there"


# DEVICES: (kind, attributes, {pin: net}, reason)
def n(name, width, length, drain, gate, source, why, nf=1, bulk="VSS"):
    return ("nfet", f"name={name} L={length} W={width} nf={nf}",
            {"D": drain, "G": gate, "S": source, "B": bulk}, why)


def p(name, width, length, drain, gate, source, why, nf=1, bulk="VDD"):
    return ("pfet", f"name={name} L={length} W={width} nf={nf}",
            {"D": drain, "G": gate, "S": source, "B": bulk}, why)


def r(name, width, length, plus, minus, why, bulk="VSS"):
    return ("res", f"name={name} W={width} L={length}", {"P": plus, "M": minus, "B": bulk}, why)


def mim(name, width, length, top, bottom, why):
    return ("mim", f"name={name} W={width} L={length}", {"c0": top, "c1": bottom}, why)


def wire(name, value, net, why="wire load estimate", other="VSS"):
    return ("wire", f"name={name} value={value}", {"p": net, "m": other}, why)


def attributes(kind, base):
    if kind in ("nfet", "pfet"):
        model = "nfet_01v8" if kind == "nfet" else "pfet_01v8"
        return f"{base} mult=1 {JUNCTIONS} model={model} spiceprefix=X"
    if kind == "res":
        return f"{base} model=res_high_po spiceprefix=X mult=1"
    if kind == "mim":
        return f"{base} MF=1 spiceprefix=X model=cap_mim_m3_1"
    return f'{base} m=1 footprint=1206 device="ceramic capacitor"'


# SCHEMATIC AND SYMBOL
def schematic(ports, devices, title):
    lines = list(HEADER)
    labels = 0
    for index, (kind, base, nets, why) in enumerate(devices):
        x, y = 200 + (index % 5) * 420, (index // 5) * 240
        lines.append(f"C {{{SYMBOLS[kind]}}} {x} {y} 0 0 {{{attributes(kind, base)}}}")
        for pin, net in nets.items():
            dx, dy = PINS[kind][pin]
            labels += 1
            flip = 1 if dx < 0 else 0
            lines.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{labels} lab={net}}}")
        lines.append(f"T {{{why}}} {x + 50} {y - 60} 0 0 0.2 0.2 {{}}")
    for index, (name, direction) in enumerate(ports):
        lines.append(f"C {{devices/{PORT_SYMBOLS[direction]}.sym}} -400 {index * 40} 0 0 "
                     f"{{name=p{index + 1} lab={name}}}")
    lines.append(f"T {{{title}}} -400 -160 0 0 0.3 0.3 {{}}")
    lines.append(f"T {{{GENERATED}}} -400 -120 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def symbol(ports):
    height = 20 * len(ports) + 20
    lines = HEADER[:2] + ['K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}'] \
        + HEADER[3:]
    lines += [f"L 4 -80 -20 80 -20 {{}}", f"L 4 80 -20 80 {height} {{}}",
              f"L 4 80 {height} -80 {height} {{}}", f"L 4 -80 {height} -80 -20 {{}}"]
    for index, (name, direction) in enumerate(ports):
        y = 20 * index
        lines.append(f"L 4 -100 {y} -80 {y} {{}}")
        lines.append(f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={name} dir={direction}}}")
        lines.append(f"T {{{name}}} -75 {y - 6} 0 0 0.15 0.15 {{}}")
    lines.append("T {@symname} 0 -40 0 0 0.2 0.2 {hcenter=true}")
    lines.append(f"T {{@name}} 0 {height + 5} 0 0 0.2 0.2 {{hcenter=true}}")
    return "\n".join(lines) + "\n"


def write(folder, name, ports, devices, title):
    names = [base.split()[0] for _kind, base, _nets, _why in devices]
    if len(names) != len(set(names)):
        raise ValueError(f"{name}: a device name is used twice")
    Path(folder, f"{name}.sch").write_text(schematic(ports, devices, title))
    Path(folder, f"{name}.sym").write_text(symbol(ports))
