# Traphos

Traphos is a 500 MS/s ring-VCO quantizer in IHP SG13G2 for the motor-current channel of a drive chip. It digitises a shunt amplifier's differential output (+-0.4 V full scale, 1.0 V common mode) over a 15.6 MHz band. A degenerated PMOS transconductor on 3.3 V steers two current-starved 16-stage pseudo-differential rings on 1.2 V in antiphase. NAND set/reset latches sample all 32 phases of each ring, each ring's phase is decoded, the first difference modulo 32 gives its frequency in the sample period, and ring B's count is subtracted from ring A's. The subtraction cancels the rings' even harmonics and their common-mode drift.

```
            VDDH 3.3 V                      VDD 1.2 V
 INP ──┐  ┌───────────┐  IA   ┌──────────┐ 32 ┌────────────┐ 16  ┌──────────┐
       ├──┤ gm        ├──────►│ ring A   ├───►│ 16 samplers├────►│          ├──► CODE[5:0]
 INN ──┘  │ PMOS pair │  IB   ├──────────┤ 32 ├────────────┤ 16  │ encoder  ├──► VALID
 IBIAS ──►│ rppd, bias├──────►│ ring B   ├───►│ 16 samplers├────►│ (logic)  ├──► OVR
          └─────▲─────┘ KA,KB └────▲─────┘    └─────▲──────┘     └──▲────▲──┘
 EN ──► level shifter ──EN_H       EN             CKM, CKMB        CLK   EN
 CLK ─────────────────────────────────────► clock buffer
```

The analog macro (transconductor, level shifter, two rings, 32 samplers and the clock buffer) is simulated on transistors in every ngspice run. The encoder is not built yet. In transistor runs a Python decoder (`traphos/phases.py`) does its job on the sampler outputs.

## Results

RESULTS_TABLE

## Tools and set-up

The project needs `signoff`, the sign-off command installed on the design machine, and reads its verdict from the last line: only SIGNOFF PASS is signed off. It also uses ngspice, xschem and the IHP SG13G2 PDK under `$PDK_ROOT`, and Python 3 with numpy, scipy and pytest (`.ci/run` installs the Python packages).

| Command | What it does |
|---|---|
| `make convert` | Netlists the leaf cells and runs the whole macro converting a -6 dBFS sine at tt, decoded at 500 MS/s, and prints its SNDR and power |
| `make test` | Netlists the leaf cells, runs the unit tests, runs `signoff run` on every configuration in `signoff/` and prints the pending list |

## Ports

| Port | Dir | Domain | Description |
|---|---|---|---|
| VDD | supply | 1.2 V (1.08 to 1.32) | Rings, samplers, clock buffer, level shifter input |
| VDDH | supply | 3.3 V (3.0 to 3.6) | Transconductor, bias, level shifter output |
| VSS | ground | | Common ground and substrate |
| INP, INN | in | analog | INP minus INN of -0.4 to +0.4 V full scale at 1.0 V common mode, from 200 ohm per side. Up to 2 V of difference must not fold back |
| IBIAS | in | VDDH | 10 uA sourced into the pin |
| EN | in | VDD | High runs the converter. Must be low while either supply ramps, and low for at least 10 ns each time it falls |
| CLK | in | VDD | 500 MHz, 45 to 55% duty, edges of 50 to 100 ps, without gaps while EN is high |
| QA[15:0], QB[15:0] | out | VDD | Sampler outputs of rings A and B. They change after CLK falls, settle within 1.0 ns and hold until the next fall |

Bit i of QA is 1 when stage i of ring A had its p output above its n output at the falling edge of CLK. Stages are numbered 0 to 15 in the direction of propagation, and stage 15 drives stage 0 with p and n crossed. With z(i) = QA[i] xor (i mod 2) for i = 0 to 15 and z(i+16) = not z(i), the 32-bit circular word z holds one 1-to-0 boundary, and the ring's phase is the index of its last 1. The phase rises by one every stage delay, so ring A's advance in a sample is (phase(n) - phase(n-1)) mod 32. While EN is low every stage is preset with P(i) = 1 for even i, which reads as phase 15. Ring A is fed from the INN side of the transconductor and speeds up when INP rises, so CODE = advance(A) - advance(B) is positive for a positive input. QB follows the same rules.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | Leaf cells: gm, lvlshift, vco_bias, vco_stage, sampler, clkbuf (schematic and symbol) |
| `spice/` | Levels above the leaf cells: `ring.spice` and the macro `traphos.spice` |
| `benches/` | ngspice testbenches and their decoding scripts. `benches/blocks/` holds the block testbenches |
| `traphos/` | Measurement code: raw-file reader, phase decoder, SNDR and line fits |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | Unit tests of the measurement code, and planted faults in `tests/faults/` |
| `doc/` | Design notes and the design review table |
