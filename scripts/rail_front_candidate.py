#!/usr/bin/env python3
from rail_candidate import HERE, device, header, symbol

N, P = "sg13_lv_nmos", "sg13_lv_pmos"


def write(cell, pins, groups, notes):
    text = header("scripts/rail_front_candidate.py", pins, notes, -340)
    for row, (title, devices) in enumerate(groups):
        y = 360 * row
        text += f"T {{{title}}} 200 {y - 80} 0 0 0.3 0.3 {{}}\n"
        for index, (name, model, drain, gate, source, bulk, w, l, note) in enumerate(devices):
            text += device(name, model, drain, gate, source, bulk, w, l, 1, 1, note, 260 + 300 * index, y)
    (HERE / f"{cell}.sch").write_text(text)
    symbol(cell, pins)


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
