#!/usr/bin/env python3
from pathlib import Path

HERE = Path(__file__).resolve().parents[1] / "xschem" / "candidates" / "rail"

DEVICE = ('C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name} l={l} w={w} ng={ng} m={m} '
          'model={model} spiceprefix=X\n'
          'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"\n'
          'as={area}p ad={area}p ps={perim}u pd={perim}u}}\n')

N, P = "sg13_lv_nmos", "sg13_lv_pmos"


def number(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def device(name, model, drain, gate, source, bulk, w, l, note, x, y):
    # Junctions follow the project's rule, as = ad = W x 0.34 um and ps = pd = 2 (W + 0.34 um).
    text = DEVICE.format(model=model, x=x, y=y, name=name, l=f"{number(l)}u", w=f"{number(w)}u",
                         ng=1, m=1, area=number(w * 0.34), perim=number(2 * (w + 0.34)))
    dy = 30 if model == P else -30
    for suffix, label, px, py, flip in (("G", gate, x - 20, y, 0), ("B", bulk, x + 20, y, 1),
                                        ("D", drain, x + 20, y + dy, 1), ("S", source, x + 20, y - dy, 1)):
        text += f"C {{lab_pin.sym}} {px} {py} 0 {flip} {{name=l{name}{suffix} lab={label}}}\n"
    text += f"T {{{note}}} {x - 60} {y + 45} 0 0 0.2 0.2 {{}}\n"
    return text


def write(cell, pins, groups, notes):
    text = "v {xschem version=3.4.4 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    text += "T {Written by scripts/rail_front_candidate.py, where the sizes are changed.} 0 -340 0 0 0.25 0.25 {}\n"
    text += "T {Junctions: as = ad = W x 0.34 um, ps = pd = 2 (W + 0.34 um).} 0 -300 0 0 0.25 0.25 {}\n"
    for index, note in enumerate(notes):
        text += f"T {{{note}}} 0 {-260 + 40 * index} 0 0 0.25 0.25 {{}}\n"
    kinds = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
    for index, (pin, direction) in enumerate(pins):
        text += f"C {{{kinds[direction]}}} -300 {40 * index} 0 0 {{name=p{index + 1} lab={pin}}}\n"
    for row, (title, devices) in enumerate(groups):
        y = 360 * row
        text += f"T {{{title}}} 200 {y - 80} 0 0 0.3 0.3 {{}}\n"
        for index, entry in enumerate(devices):
            text += device(*entry, 260 + 300 * index, y)
    (HERE / f"{cell}.sch").write_text(text)

    left = [p for p in pins if p[1] == "in"]
    right = [p for p in pins if p[1] != "in"]
    bottom = 20 * max(len(left), len(right)) + 10
    sym = ('v {xschem version=3.4.4 file_version=1.2}\nG {}\nK {type=subcircuit\n'
           'format="@name @pinlist @symname"\ntemplate="name=x1"\n}\nV {}\nS {}\nE {}\n\n')
    sym += f"L 4 -80 -10 80 -10 {{}}\nL 4 -80 {bottom} 80 {bottom} {{}}\n"
    sym += f"L 4 -80 -10 -80 {bottom} {{}}\nL 4 80 -10 80 {bottom} {{}}\n"
    # Pins are listed in the port order of the subcircuit.
    for pin, direction in pins:
        side = left if direction == "in" else right
        y = 10 + 20 * side.index((pin, direction))
        if direction == "in":
            sym += (f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={pin} dir={direction}}}\n"
                    f"L 4 -100 {y} -80 {y} {{}}\nT {{{pin}}} -75 {y - 6} 0 0 0.2 0.2 {{}}\n")
        else:
            sym += (f"B 5 97.5 {y - 2.5} 102.5 {y + 2.5} {{name={pin} dir={direction}}}\n"
                    f"L 4 80 {y} 100 {y} {{}}\nT {{{pin}}} 75 {y - 6} 0 1 0.2 0.2 {{}}\n")
    sym += f"T {{@symname}} -40 {bottom + 5} 0 0 0.25 0.25 {{}}\nT {{@name}} -40 -30 0 0 0.25 0.25 {{}}\n"
    (HERE / f"{cell}.sym").write_text(sym)


# FRONT END
PINS = [("VDD", "inout"), ("VSS", "inout"), ("INP", "in"), ("INN", "in"), ("CKMB", "in"),
        ("D", "out"), ("DB", "out")]

COMPARATOR = [
    ("MT", P, "tail", "CKMB", "VDD", "VDD", 2, 0.13,
     "Tail, on while CKMB is low. With 2u the decision falls about 50 ps after CKMB\\ncrosses half VDD (tt). It is the largest gate that the front end puts on CKMB"),
    ("MIP", P, "xn", "INP", "tail", "VDD", 1, 0.13,
     "Input, 1u/0.13u, 0.9 fF on the ring node in reset and 1.6 fF while deciding (tt).\\nA PMOS pair keeps its overdrive from VDD while its gates swing from VSS to the rail"),
    ("MIN", P, "xp", "INN", "tail", "VDD", 1, 0.13, "Input, as MIP"),
    ("MLP", P, "sp", "sn", "xp", "VDD", 1, 0.13,
     "Cross-coupled PMOS, as wide as the input\\nso the input current passes on into regeneration"),
    ("MLN", P, "sn", "sp", "xn", "VDD", 1, 0.13, "As MLP"),
    ("MNP", N, "sp", "sn", "VSS", "VSS", 0.5, 0.13,
     "Cross-coupled NMOS, half the PMOS. It regenerates\\nonce sp or sn passes its threshold"),
    ("MNN", N, "sn", "sp", "VSS", "VSS", 0.5, 0.13, "As MNP"),
]

RESET = [
    ("MRSP", N, "sp", "CKMB", "VSS", "VSS", 0.3, 0.13,
     "Reset while CKMB is high. 0.3u clears sp within the 1 ns\\nhalf-cycle and keeps the load on CKMB small"),
    ("MRSN", N, "sn", "CKMB", "VSS", "VSS", 0.3, 0.13, "As MRSP"),
    ("MRXP", N, "xp", "CKMB", "VSS", "VSS", 0.3, 0.13,
     "Clears the inner nodes, so no decision\\nis carried into the next cycle"),
    ("MRXN", N, "xn", "CKMB", "VSS", "VSS", 0.3, 0.13, "As MRXP"),
]

LATCH = [
    ("MSP1", P, "d_mid", "sn", "VDD", "VDD", 0.6, 0.13,
     "NOR latch, series pull-up at twice the NMOS. It drives one input\\nof today's sampler (1u NMOS, 0.3u PMOS) and has the half-cycle to do it"),
    ("MSP2", P, "D", "DB", "d_mid", "VDD", 0.6, 0.13, "As MSP1"),
    ("MSN1", N, "D", "sn", "VSS", "VSS", 0.3, 0.13,
     "NOR latch pull-down. Small, because both sp and sn rise\\npart way before the comparator decides"),
    ("MSN2", N, "D", "DB", "VSS", "VSS", 0.3, 0.13, "As MSN1"),
    ("MRP1", P, "db_mid", "sp", "VDD", "VDD", 0.6, 0.13, "As MSP1"),
    ("MRP2", P, "DB", "D", "db_mid", "VDD", 0.6, 0.13, "As MSP1"),
    ("MRN1", N, "DB", "sp", "VSS", "VSS", 0.3, 0.13, "As MSN1"),
    ("MRN2", N, "DB", "D", "VSS", "VSS", 0.3, 0.13, "As MSN1"),
]

if __name__ == "__main__":
    HERE.mkdir(exist_ok=True)
    write("rail_front", PINS,
          [("COMPARATOR", COMPARATOR), ("RESET", RESET), ("OUTPUT LATCH", LATCH)],
          ["A PMOS-input comparator reads INP against INN as CKMB falls with the rising CLK, and",
           "a NOR latch holds the decision at VDD through the reset half-cycle. Today's sampler",
           "takes D and DB on the falling CKM, so the ring is sampled half a cycle earlier than today."])
