#!/usr/bin/env python3
from pathlib import Path

HERE = Path(__file__).resolve().parents[1] / "xschem" / "candidates" / "rail"

DEVICE = ('C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name} l={l} w={w} ng={ng} m={m} '
          'model={model} spiceprefix=X\n'
          'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"\n'
          'as={area}p ad={area}p ps={perim}u pd={perim}u}}\n')


def number(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def device(name, model, drain, gate, source, bulk, w, l, ng, m, note, x, y):
    # Junctions follow the project's rule, as = ad = W x 0.34 um and ps = pd = 2 (W + 0.34 um).
    text = DEVICE.format(model=model, x=x, y=y, name=name, l=f"{number(l)}u", w=f"{number(w)}u",
                         ng=ng, m=m, area=number(w * 0.34), perim=number(2 * (w + 0.34)))
    pmos = model.endswith("pmos")
    dy = 30 if pmos else -30
    for suffix, label, px, py, flip in (("G", gate, x - 20, y, 0), ("B", bulk, x + 20, y, 1),
                                        ("D", drain, x + 20, y + dy, 1), ("S", source, x + 20, y - dy, 1)):
        text += f"C {{lab_pin.sym}} {px} {py} 0 {flip} {{name=l{name}{suffix} lab={label}}}\n"
    text += f"T {{{note}}} {x - 60} {y + 45} 0 0 0.2 0.2 {{}}\n"
    return text


def header(script, pins, notes, top):
    """Schematic text up to the devices: the generator's note, the junction rule, the
    cell's notes and its pins."""
    text = "v {xschem version=3.4.4 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    text += f"T {{Written by {script}, where the sizes are changed.}} 0 {top} 0 0 0.25 0.25 {{}}\n"
    text += f"T {{Junctions: as = ad = W x 0.34 um, ps = pd = 2 (W + 0.34 um).}} 0 {top + 40} 0 0 0.25 0.25 {{}}\n"
    for index, note in enumerate(notes):
        text += f"T {{{note}}} 0 {top + 80 + 40 * index} 0 0 0.25 0.25 {{}}\n"
    kinds = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
    for index, (pin, direction) in enumerate(pins):
        text += f"C {{{kinds[direction]}}} -300 {40 * index} 0 0 {{name=p{index + 1} lab={pin}}}\n"
    return text


def symbol(cell, pins):
    """Box symbol with inputs on the left and the other pins on the right."""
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


def schematic(cell, pins, devices, notes=()):
    text = header("scripts/rail_candidate.py", pins, notes, -300)
    for index, entry in enumerate(devices):
        x = 260 + 260 * (index % 8)
        y = 260 * (index // 8)
        text += device(*entry, x, y)
    (HERE / f"{cell}.sch").write_text(text)
    symbol(cell, pins)


# RAIL BIAS
BIAS_PINS = [("VDD", "inout"), ("VSS", "inout"), ("CTL", "in"), ("KA", "in"), ("EN", "in"),
             ("RAIL", "out"), ("PRE", "out"), ("PREB", "out")]

N, P = "sg13_lv_nmos", "sg13_lv_pmos"

BIAS = [
    ("MCTL", N, "CTL", "CTL", "VSS", "VSS", 8, 1, 4, 1,
     "CTL diode, 4 x 2u/1u. The bleed takes Ika first"),
    ("MCM", N, "VBP", "CTL", "VSS", "VSS", 12, 1, 6, 1,
     "1.5 times the diode current into VBP"),
    ("MCQ", N, "CLP", "CTL", "VSS", "VSS", 2, 1, 1, 1,
     "A quarter of the diode current to the clamp"),
    ("MKA", N, "KA", "KA", "VSS", "VSS", 3, 2, 6, 1,
     "KA diode, 6 x 0.5u/2u at 6.2 uA"),
    ("MKM", N, "VBP", "KA", "VSS", "VSS", 3, 2, 6, 1,
     "Keep-alive of Ika into VBP, 2.5 Ika on the rail. The starved ring runs on this\\nalone, 23 MHz at ss_cold to 44.5 MHz at ff_hot in overload"),
    ("MKB", N, "CTL", "KA", "VSS", "VSS", 3, 2, 6, 1,
     "Bleed of Ika. The starved side carries at most 1.9 uA at +-0.8 V, inside it at every\\ncondition. At 3 Ika the low ring reached the knee at -0.4 V (57 MHz at tt, 2.4%)"),
    ("MKC", N, "VKP", "KA", "VSS", "VSS", 3, 2, 6, 1,
     "Clamp reference, Ika"),
    ("MPK", P, "VKP", "VKP", "VDD", "VDD", 2, 0.5, 2, 1,
     "Clamp reference diode, 2 x 1u/0.5u"),
    ("MPC", P, "CLP", "VKP", "VDD", "VDD", 7, 0.5, 7, 1,
     "3.5 Ika against a quarter of the diode current, so the clamp starts near\\n93 uA of control current, above the 90 uA of full scale at fast and cold"),
    ("MPX", P, "CLP", "CLP", "VDD", "VDD", 2, 0.2, 2, 1,
     "Carries a quarter of the excess above the clamp"),
    ("MPS", P, "VBP", "CLP", "VDD", "VDD", 12, 0.2, 12, 1,
     "6 times the quarter excess back into VBP\\ncancels the 1.5x copy above the clamp"),
    ("MPD", P, "VBP", "VBP", "VDD", "VDD", 96, 0.75, 12, 2,
     "VBP diode, 2 x 12 x 8u/0.75u, 144 um2 of gate for flicker. A unit of 64u/1u\\nleft too little headroom under the rail at 1.08 V and flattened the top of the\\nrange. L = 1 um at W/L = 128 would put 1.8 times the gate capacitance on VBP"),
    ("MRL", P, "RAIL", "VBP", "VDD", "VDD", 96, 0.75, 12, 5,
     "Rail source, 2.5 times MPD from the same unit so that the ratio holds.\\nIts drain junction and the ring's n-well decouple the rail"),
    ("MI1P", P, "PRE", "EN", "VDD", "VDD", 1, 0.13, 1, 1, "EN inverter"),
    ("MI1N", N, "PRE", "EN", "VSS", "VSS", 0.5, 0.13, 1, 1, "EN inverter"),
    ("MI2P", P, "PREB", "PRE", "VDD", "VDD", 2, 0.13, 1, 1, "PRE inverter, drives 16 preset PMOS"),
    ("MI2N", N, "PREB", "PRE", "VSS", "VSS", 1, 0.13, 1, 1, "PRE inverter"),
]

# RAIL STAGE
STAGE_PINS = [("RAIL", "inout"), ("VSS", "inout"), ("INP", "in"), ("INN", "in"), ("OUTP", "out"),
              ("OUTN", "out"), ("PRE", "in"), ("PREB", "in")]

STAGE = [
    ("MPP", P, "OUTP", "INP", "RAIL", "RAIL", 4, 0.13, 2, 1,
     "Inverter, 2 x 2u. Wider lowers the rail and adds load. At 3u the rail\\nreached 0.97 V at 72 uA at slow and hot and pressed MRL out of saturation"),
    ("MPN", N, "OUTP", "INP", "VSS", "VSS", 2, 0.13, 1, 1,
     "Inverter, half the PMOS"),
    ("MNP", P, "OUTN", "INN", "RAIL", "RAIL", 4, 0.13, 2, 1, "Inverter, as MPP"),
    ("MNN", N, "OUTN", "INN", "VSS", "VSS", 2, 0.13, 1, 1, "Inverter, as MPN"),
    ("MLPP", P, "OUTP", "OUTN", "RAIL", "RAIL", 0.3, 0.13, 1, 1,
     "Weak cross-coupled pair, under a tenth of the inverter"),
    ("MLPN", N, "OUTP", "OUTN", "VSS", "VSS", 0.15, 0.13, 1, 1, "Weak pair"),
    ("MLNP", P, "OUTN", "OUTP", "RAIL", "RAIL", 0.3, 0.13, 1, 1, "Weak pair"),
    ("MLNN", N, "OUTN", "OUTP", "VSS", "VSS", 0.15, 0.13, 1, 1, "Weak pair"),
    ("MRP", P, "OUTP", "PREB", "RAIL", "RAIL", 5, 0.13, 2, 1,
     "Preset OUTP to the rail. In stage 0 it fights an inverter NMOS whose gate\\nsits at the rail, so it is 2.5 times MPN to hold P0 above half the rail"),
    ("MRN", N, "OUTN", "PRE", "VSS", "VSS", 2, 0.13, 1, 1,
     "Preset OUTN low. Its gate swings to VDD, so it beats MNP at the rail"),
]

if __name__ == "__main__":
    HERE.mkdir(exist_ok=True)
    schematic("rail_bias", BIAS_PINS, BIAS,
              ["The control current, its bleed, keep-alive and clamp set the current into VBP,",
               "and MRL copies it 2.5 times into the ring's shared rail."])
    schematic("rail_stage", STAGE_PINS, STAGE,
              ["Every device sits on the rail of its ring. The n-well is the rail."])
