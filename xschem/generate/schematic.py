FET_PINS = {
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
}
CAPACITOR_PINS = {"P": (0, -30), "M": (0, 30)}

FET_FORMAT = ("@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf "
              "ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd")
CAPACITOR_FORMAT = "@name @pinlist @value"

PIN_STUB = 20
BODY_STUB = 90
TEXT_SIZE = 0.25

HEADER = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]


def number(value):
    return ("%.4f" % value).rstrip("0").rstrip(".")


class Sheet:
    def __init__(self):
        self.wires = []
        self.objects = []
        self.labels = []
        self.count = 0

    def label(self, x, y, direction, net, length=PIN_STUB, text_side="right"):
        dx, dy = {"left": (-length, 0), "right": (length, 0),
                  "up": (0, -length), "down": (0, length)}[direction]
        end_x, end_y = x + dx, y + dy
        self.wires.append("N %s %s %s %s {lab=%s}"
                          % (number(x), number(y), number(end_x), number(end_y), net))

        side = direction if direction in ("left", "right") else text_side
        flip = 0 if side == "left" else 1
        self.count += 1
        self.labels.append("C {devices/lab_pin.sym} %s %s 0 %d {name=l%d lab=%s}"
                           % (number(end_x), number(end_y), flip, self.count, net))

    def fet(self, kind, name, x, y, size, nets, mirrored=False):
        width, length, fingers = size
        attributes = [
            "name=%s" % name,
            "W=%s" % number(width),
            "L=%s" % number(length),
            "nf=%d" % fingers,
            "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"",
            "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"",
            "as=\"'int((nf+2)/2) * W/nf * 0.29'\"",
            "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"",
            "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"",
            "sa=0 sb=0 sd=0",
            "model=%s_01v8" % kind,
            "spiceprefix=X",
            "format=\"%s\"" % FET_FORMAT,
        ]
        self.objects.append("C {sky130_fd_pr/%s_01v8.sym} %s %s 0 %d {%s}"
                            % (kind, number(x), number(y), 1 if mirrored else 0,
                               "\n".join(attributes)))

        for pin, (dx, dy) in FET_PINS[kind].items():
            if mirrored:
                dx = -dx
            pin_x, pin_y = x + dx, y + dy
            if pin == "G":
                self.label(pin_x, pin_y, "left" if dx < 0 else "right", nets[pin])
            elif pin == "B":
                self.label(pin_x, pin_y, "left" if dx < 0 else "right", nets[pin],
                           length=BODY_STUB)
            else:
                self.label(pin_x, pin_y, "up" if dy < 0 else "down", nets[pin],
                           text_side="left" if mirrored else "right")

    def capacitor(self, name, x, y, value, nets):
        attributes = ["name=%s" % name, "value=%s" % value, "format=\"%s\"" % CAPACITOR_FORMAT]
        self.objects.append("C {devices/capa.sym} %s %s 0 0 {%s}"
                            % (number(x), number(y), "\n".join(attributes)))

        for pin, (dx, dy) in CAPACITOR_PINS.items():
            self.label(x + dx, y + dy, "up" if dy < 0 else "down", nets[pin])

    def port(self, kind, net, order, x, y):
        self.count += 1
        self.objects.append("C {devices/%s.sym} %s %s 0 0 {name=p%d lab=%s sim_pinnumber=%d}"
                            % (kind, number(x), number(y), self.count, net, order))

    def text(self, text, x, y):
        self.objects.append("T {%s} %s %s 0 0 %s %s {}"
                            % (text, number(x), number(y), TEXT_SIZE, TEXT_SIZE))

    def write(self, path):
        with open(path, "w") as output:
            output.write("\n".join(HEADER + self.wires + self.objects + self.labels) + "\n")
