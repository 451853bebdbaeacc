# Traphos

Traphos is a 500 MS/s ring-VCO quantizer in IHP SG13G2 for the motor-current channel of a drive chip. It digitises a shunt amplifier's differential output (+-0.4 V full scale, 1.0 V common mode) over a 15.6 MHz band. A degenerated PMOS transconductor on 3.3 V steers two current-starved 16-stage pseudo-differential rings on 1.2 V in antiphase. NAND set/reset latches sample all 32 phases of each ring, each ring's phase is decoded, the first difference modulo 32 gives its frequency in the sample period, and ring B's count is subtracted from ring A's. The subtraction cancels the rings' even harmonics and their common-mode drift.

```
            VDDH 3.3 V                      VDD 1.2 V
 INP ──┐  ┌───────────┐  IA   ┌──────────┐ 32 ┌────────────┐ 16  ┌──────────┐
       ├──┤ gm        ├──────►│ ring A   ├───►│ 16 samplers├────►│          ├──► CODE[5:0]
 INN ──┘  │ PMOS pair │  IB   ├──────────┤ 32 ├────────────┤ 16  │ encoder  ├──► VALID
 IBIAS ──►│ rppd, bias├──────►│ ring B   ├───►│ 16 samplers├────►│ (logic)  ├──► OVR
          └───────────┘ KA,KB └────▲─────┘    └─────▲──────┘     └──▲────▲──┘
 EN ───────────────────────────────┘             CKM, CKMB        CLK   EN
 CLK ─────────────────────────────────────► clock buffer
```

The analog macro (transconductor, two rings, 32 samplers and the clock buffer) is simulated on transistors in every ngspice run. The encoder (`rtl/encoder.sv`) is synthesisable SystemVerilog, run under Verilator and Icarus Verilog and placed and routed by the kit's stock OpenROAD flow (`benches/flow.py`). In transistor runs a Python decoder (`traphos/phases.py`) does its job on the sampler outputs.

## Results

Every figure here comes from the CI run of commit f93ecb3 (`.ci/run` in a clean clone with an empty HOME, 8 cores, 2026-12-25), with the drawn ring extracted (capacitance only, fingers merged by `make extract`) for both rings and the other blocks on their schematics. That run ended SIGNOFF PASS for the ring and SIGNOFF OPEN for traphos, with every failing spec row, goal and planted fault on the pending list. The planted short degeneration is no longer caught by the sndr row it is declared against, since the model reads its curves after the ring bias settles, and the snr row sees it instead (design notes, Planted faults; pending: traphos:faults:short_degeneration). The circuit and model figures equal those of the CI run of 49ba106, and the circuit figures those of abcf839 and e0d63e4. A row marked pending stands in `signoff/pending` with its reason.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| ring_fmin | tune.fmin_mhz | 50 MHz min | 108.3 | 86.5 | 119.9 | met on the merged netlist; Magic's finger-by-finger extraction reads lower (ring_range 99.2, 77.2 and 105.0 MHz) |
| ring_fmax | tune.fmax_mhz | 450 MHz max | 277.2 | 204.7 | 325.5 | met |
| linearity | tune.linearity_pct | 2% max | 0.47 | 0.63 | 0.83 | met |
| linearity_mismatch | tune.linearity_pct, worst of 5 samples | 2% max | 0.58 | 0.81 | 0.89 | met |
| monotonic | codes.min_rise_codes | 1/32 code min | 5.25 | 3.69 | 6.53 | met |
| offset | codes.offset_codes | reported | 0 | -0.03 | -0.06 | reported |
| startup | startup.fundamental_ns | 20 ns max | 14.2 | 15.4 | 12.5 | met, timed from EN with the bias settled; the row startup_ramp below starts the macro from a supply ramp |
| conversion_typical, conversion | convert.sndr_db | 38 dB min | 49.0 | 46.3 | 45.3 | met; the sine runs from time zero, and at ss_cold three more EN rise times read 39.1 to 44.5 dB outside CI (design notes, Circuit against the model) |
| power | power.power_mw, worst of DC inputs -0.4, 0 and +0.4 V, IBIAS's source counted | 3.2 mW max | 3.239 | | | missed at 0 V by 0.039 mW (3.008 and 3.023 mW at -0.4 and +0.4 V); the next ring takes it, with 3.0 mW as the design target (pending: traphos:spec:power; design notes, Power bench) |
| snr | model.snr_db, an estimate with noise | 49 dB min | 52.4 | 51.3 | 53.0 | met at the three sign-off corners, with the stage noise read above the transition band under a ring node's load and the slew measured on the loop nodes (design notes, Stage jitter, Stage load and slew); the slow and hot row below misses |
| snr_slow_hot | model.snr_db at ss, 1.08 V, 3.0 V and 125 C | 49 dB min | | 47.74 | | missed by 1.26 dB (49.37 dB without noise), where the ring reads 13.3 codes/V (pending: traphos:spec:snr_slow_hot) |
| sndr_slow_hot | model.sndr_db at ss, 1.08 V, 3.0 V and 125 C | 38 dB min | | 39.74 | | met (same run) |
| sndr | model.sndr_db, an estimate with noise | 38 dB min | 46.0 | 43.2 | 48.2 | met, with the model's curves read after the ring bias settles (design notes, Model curves) |
| sndr_stretch | model.sndr_db | 45 dB min | 46.0 | 43.2 | 48.2 | stretch, met at tt and ff_hot, missed at ss_cold (pending: sndr_stretch) |
| gain_agreement | codes.gain_error_pct | 3% max | -0.35 | -0.17 | -0.24 | met |
| encoder_bench | encoder.failures | 0 | 0 | | | met (the RTL has no corner) |
| encoder_reset | reset.unknown_outputs | 0 | 0 | | | met |
| encoder_routing | flow.route_violations | 0 | 0 | | | met |
| encoder_setup, encoder_hold | flow.setup_slack_ns, hold_slack_ns, worst of slow and fast with a 5% derate | 0 ns min | 0.076, 0.063 | | | met; the QA/QB setup slack is computed with 1.0 ns of settling, which such a bit exceeds (0.123 ns at slow) |

The model's figures carry noise estimated from .noise and are estimates (design notes, Real-number model). The encoder's power at typical reads 4.20 mW from the flow, with the activity of the tt convert record replayed on the routed netlist (5.82 mW vectorless), against a budget of 1.2 mW (same CI run; pending: encoder_power). The model converts convert's record too, from the transistor rings' phases at its first sample and without noise, as the transistor transient has none, and reads 43.3, 39.1 and 49.5 dB at tt, ss_cold and ff_hot, -5.63, -7.19 and +4.23 dB from convert's figures. The project's goals of 3 dB either way are missed at all three corners. One 128-sample record is one draw of the quantization pattern, and an ideal quantizer from the same curves reads 44.6 to 49.2 dB over 20 start fractions of the tt record, so the start state alone moves the figure by more than 3 dB (pending: traphos:goals:convert_difference_*; design notes, Model curves).

Rows of the project's own configuration:

| Row | Figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| gain_agreement_low | codes.gain_error_pct | -3% min | -0.35 | -0.17 | -0.24 | met |
| encoder_replay | encoder.replay_mismatches | 0 | 0 | | | met |
| overload_fast | overload.overload_fast_mhz | 450 MHz max | 286.9 | 210.2 | 341.4 | met |
| overload_starved_low, overload_starved_high | overload.overload_starved_min_mhz, _max_mhz | 20 to 45 MHz | 34.9 to 37.1 | 31.5 to 32.6 | 33.3 to 34.4 | met, and at the ff and wcs crossing (design notes, Crossing runs) |
| startup_ramp | startup_ramp.fundamental_ns | 20 ns max | 14.25 | 15.34 | 12.49 | met: EN raised 600 ns after a 1 ns ramp of both supplies and IBIAS with no initial condition, at -0.4 and +0.4 V; the starve currents come within 2% of their values 318 to 440 ns after the supplies (design notes, Design failures) |
| ring_in_range_low | tune.fmin_mhz | 70 MHz min | 108.3 | 86.5 | 119.9 | met on the merged netlist; Magic's finger-by-finger extraction reads lower (ring_range 99.2, 77.2 and 105.0 MHz) |
| sampler_settling | convert.qa_settle_ns | 1.0 ns max | 0.79 | 0.91 | 0.45 | met in the CI record, but a bit whose ring stage crosses at the sampling edge settles later than 1.0 ns in records at ss_cold and at slow and hot (1.649 ns in one ss_cold record). Either value of that bit is a valid word (three attempts recorded; design notes, Metastability at ss_cold) |
| decoded | convert.decode_errors | 0 | 0 | 0 | 0 | met |
| clock_skew_ckm, clock_skew_ckmb | clkbuf.ckm_skew_ps, ckmb_skew_ps | 15 ps max | 7.0, 6.9 | 11.0, 10.8 | 4.7, 4.8 | met |
| clock_overlap | clkbuf.overlap_ps | 30 ps max | 9.3 | 23.8 | 0 | met |

Conversion gain from `tune`: 26.6, 18.7 and 32.8 codes/V at tt, ss_cold and ff_hot (26.8, 18.9 and 33.0 from `codes`), against a design target of 22 codes/V that ss_cold misses, and 13.3 and 40.6 codes/V at slow and hot and at fast and cold (outside runs on the sources of 6d2a454, extracted ring; pending: conversion_gain; design notes, Conversion gain). The sampler outputs now leave through a buffer and drive a 30 fF route each (R21).

The drawn ring, judged by `signoff run signoff/ring.toml` on Magic's finger-by-finger extraction in the same CI run: SIGNOFF PASS, with DRC and LVS clean, area 14,930 um2, 1,532 fF of wiring, and `ring_range` at 18.5 and 85.5 uA (limits 50 to 450 MHz) reading 99.2 and 256.6 MHz at tt, 77.2 and 190.1 MHz at ss_cold and 105.0 and 300.4 MHz at ff_hot. One sign-off run of both configurations cost 28,961 CPU s in the CI run of f93ecb3, 207.1 runs of the frozen first-cut yardstick under the same load (time20 took a median of 140 s as eight copies at once, 156 s alone, 185.2 runs against that), over the budget of 167 (design notes, CPU account). Of that, `startup_ramp` took 3,549 CPU s, 25.4 runs. The block benches at the crossings and the macro's tune, overload and startup at the crossings ran outside CI (design notes, Crossing runs).

![drawn ring](doc/ring_layout.png)

The main curves of a tt record are below (`scripts/plot_convert.py`, from `convert` at tt on the sources of abcf839, outside CI, with the sine running from time zero; it read 48.97 dB). The datasheet is `doc/datasheet.md`.

![convert at tt](doc/convert_record.png)


## Tools and set-up

The project needs `signoff`, the sign-off command installed on the design machine, and reads its verdict from the last line: only SIGNOFF PASS is signed off. It also uses ngspice, xschem, Magic (the ring's layout script), KLayout's Python module (`$PYTHON_EXE`, for the layout picture) and the IHP SG13G2 PDK under `$PDK_ROOT`, Verilator (the real-number model and the encoder bench), Icarus Verilog (the reset test), Yosys with read_slang and the kit's stock OpenROAD flow in `$FLOW_HOME` (the encoder's flow), GNU time (`/usr/bin/time`, for the CPU account), and Python 3 with numpy, scipy and pytest. `make convert` and `make test` check numpy and scipy before they simulate and install them with pip if they are missing; `.ci/run` also installs pytest and GNU time.

| Command | What it does |
|---|---|
| `make convert` | Netlists the leaf cells, draws and extracts the ring, and runs the whole macro converting a -6 dBFS sine at tt, decoded at 500 MS/s, and prints its SNDR and power. It takes about 20 minutes on one core (1,063 s of ngspice analysis for `convert` at tt in the CI run of 2e87d37, with 8 runs sharing 8 cores) |
| `make rtl` | Builds the encoder's Verilator bench and Icarus reset test into `build/rtl` (the benches' scripts also build them when they run) |
| `make test` | Builds the same, runs the unit tests, runs `signoff run` on every configuration in `signoff/`, prints the pending list, then runs the CPU yardstick `benches/outside/time20.sp` (20 ns of the first cut's frozen macro) once alone and once as one copy per core at the same time, and prints the CPU account in time20 runs under that load, with the count against the alone run beside it |

## Ports

| Port | Dir | Domain | Description |
|---|---|---|---|
| VDD | supply | 1.2 V (1.08 to 1.32) | Rings, samplers, clock buffer |
| VDDH | supply | 3.3 V (3.0 to 3.6) | Transconductor and its bias |
| VSS | ground | | Common ground and substrate |
| INP, INN | in | analog | INP minus INN of -0.4 to +0.4 V full scale at 1.0 V common mode, from 200 ohm per side. Up to 2 V of difference must not fold back |
| IBIAS | in | VDDH | 10 uA sourced into the pin |
| EN | in | VDD | High runs the converter. Must be low while either supply ramps and for at least 600 ns after both supplies and IBIAS reach their values, and low for at least 10 ns each time it falls |
| CLK | in | VDD | 500 MHz, 45 to 55% duty, edges of 50 to 100 ps, without gaps while EN is high |
| QA[15:0], QB[15:0] | out | VDD | Sampler outputs of rings A and B, each through a buffer inside its sampler, for a route of about 30 fF to the encoder. They change after CLK falls and settle within 1.0 ns, except a bit whose ring stage crosses at the sampling edge, which at slow process can settle later (1.649 ns in one ss_cold record). Either value of that bit is a valid word. They hold until the next fall |
| RST_N | in | VDD | Encoder reset, asserted asynchronously and released synchronously to CLK by its driver |
| CODE[5:0] | out | VDD | Encoder output, two's complement, one word per CLK cycle, registered on the third rising edge after the edge that registers QA and QB |
| VALID | out | VDD | Low after reset, while EN is low, and until 10 samples of start-up and the pipeline are complete |
| OVR | out | VDD | A ring advanced 3 codes or fewer in the sample. CODE is then +31 or -31 towards the faster ring |

Bit i of QA is 1 when stage i of ring A had its p output above its n output at the falling edge of CLK. Stages are numbered 0 to 15 in the direction of propagation, and stage 15 drives stage 0 with p and n crossed. With z(i) = QA[i] xor (i mod 2) for i = 0 to 15 and z(i+16) = not z(i), the 32-bit circular word z holds one 1-to-0 boundary, and the ring's phase is the index of its last 1. The phase rises by one every stage delay, so ring A's advance in a sample is (phase(n) - phase(n-1)) mod 32. While EN is low every stage is preset with P(i) = 1 for even i, which reads as phase 15. Ring A is fed from the INN side of the transconductor and speeds up when INP rises, so CODE = advance(A) - advance(B) is positive for a positive input. QB follows the same rules.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | Leaf cells: gm, vco_bias, vco_stage, sampler, clkbuf (schematic and symbol) |
| `spice/` | Levels above the leaf cells: `ring.spice` and the macro `traphos.spice` |
| `benches/` | ngspice testbenches and their decoding scripts. `benches/encoder/` holds the encoder's Verilator bench and Icarus reset test, `benches/blocks/` the block testbenches, `benches/outside/` the runs made outside CI and the CPU yardstick, whose netlist `benches/outside/yardstick/first_cut.spice` is generated |
| `model/` | The real-number SystemVerilog model and its Verilator bench |
| `rtl/` | The encoder, `encoder.sv` |
| `traphos/` | Measurement code: raw-file reader, phase decoder, SNDR, SNR and line fits, ring curves, settling time, noise rows and the model runner |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `layout/` | `ring.tcl`, the Magic script that draws one ring, and `ring_png.py`, which draws `doc/ring_layout.png` from its GDS |
| `scripts/` | `merge_fingers.py` (merges the extracted ring's fingers for the macro benches), `cpu_account.py` (CPU account of a sign-off run), `freeze_yardstick.py` (writes the first cut's frozen netlist for the CPU yardstick from commit 94a68e1), `plot_convert.py`, `plot_tune.py` and `plot_spectrum.py` (the datasheet's curves) |
| `tests/` | Unit tests of the measurement code and scripts, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `doc/` | Datasheet, design notes and the design review table |
