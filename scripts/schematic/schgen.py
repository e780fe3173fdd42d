"""Writes xschem leaf schematics from a placed device list."""

PINS = {
    "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pmos": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "rppd": {"P": (0, -30), "M": (0, 30)},
    "cmim": {"c0": (0, -30), "c1": (0, 30)},
    "cpara": {"c0": (0, -30), "c1": (0, 30)},
}
SYMBOLS = {
    "nmos": "sg13g2_pr/sg13_lv_nmos.sym",
    "pmos": "sg13g2_pr/sg13_lv_pmos.sym",
    "rppd": "sg13g2_pr/rppd.sym",
    "cmim": "sg13g2_pr/cap_cmim.sym",
    "cpara": "sg13g2_pr/cap_cpara.sym",
}


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0
        self.ports = 0

    def text(self, body, x, y, size=0.2):
        self.lines.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")

    def port(self, kind, net, x, y):
        self.ports += 1
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{self.ports} lab={net}}}")

    def label(self, net, x, y, right):
        self.labels += 1
        flip = 1 if right else 0
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def device(self, kind, name, x, y, nets, reason=None, **size):
        if kind in ("nmos", "pmos"):
            model = f"sg13_lv_{kind}"
            attrs = f"name={name} l={size['l']} w={size['w']} ng={size.get('ng', 1)} m=1 model={model} spiceprefix=X"
        elif kind == "rppd":
            attrs = f"name={name} w={size['w']} l={size['l']} model=rppd body=VSS spiceprefix=X b=0 m=1"
        elif kind == "cmim":
            attrs = f"name={name} model=cap_cmim w={size['w']} l={size['l']} spiceprefix=X m=1"
        else:
            attrs = f"name={name} model=cparasitic C={size['C']} spiceprefix=X"
        self.lines.append(f"C {{{SYMBOLS[kind]}}} {x} {y} 0 0 {{{attrs}}}")
        for pin, (dx, dy) in PINS[kind].items():
            self.label(nets[pin], x + dx, y + dy, right=dx >= 0)
        if reason:
            self.text(reason, x + 90, y - 25)

    def write(self, path):
        with open(path, "w") as f:
            f.write("\n".join(self.lines) + "\n")
