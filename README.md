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

Every figure below comes from the schematic (leaf cells netlisted from xschem, no layout extracted yet). Unless a cell names another run, it comes from the CI run of `make test` on commit 340bf8b in a clean clone on 2026-12-22 (`signoff run signoff/traphos.toml`). Runs made with `signoff sim signoff/traphos.toml BENCH --corner C` after later commits are marked with their commit. A row marked pending stands in `signoff/pending` with its reason.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| ring_fmin | tune.fmin_mhz | 50 MHz min | 164.2 | 109.0 | 220.8 | met |
| ring_fmax | tune.fmax_mhz | 450 MHz max | 324.0 | 217.5 | 426.2 | met |
| linearity | tune.linearity_pct | 2% max | 0.33 | 0.45 | 0.35 | met |
| linearity_mismatch | tune.linearity_pct, worst of 5 seeds | 2% max | 1.08 | 1.37 (note 1) | 0.84 | met |
| monotonic | codes.min_rise_codes | 1/32 code min | 4.94 | 3.28 | 6.28 | met (note 2) |
| offset | codes.offset_codes | reported | 0 | 0 | 0 | reported (note 2) |
| startup | startup.fundamental_ns | 20 ns max | 17.9 | 20.8 | 17.9 | pending at ss_cold |
| conversion_typical | convert.sndr_db | 38 dB min | 46.6 | | | met |
| conversion | convert.sndr_db | 38 dB min | 46.6 | 44.2 (note 3) | 49.7 | met |
| power | convert.power_mw | 3.2 mW max | 2.01 | 1.47 (note 3) | 2.68 | met at tt, where it is specified |
| snr, sndr, sndr_stretch | model | 49, 38, 45 dB | | | | pending, no model yet |
| gain_agreement | codes.gain_error_pct | 3% max | | | | pending, no model yet |
| encoder rows | encoder, reset, flow | | | | | pending, no encoder yet |

Rows of the project's own configuration:

| Row | Figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| overload_fast | tune.overload_fast_mhz | 450 MHz max | 372.8 | 246.0 | 493.6 | pending at ff_hot |
| overload_starved_low | tune.overload_starved_min_mhz | 20 MHz min | 42.0 | 27.0 | 56.0 | met |
| overload_starved_high | tune.overload_starved_max_mhz | 45 MHz max | 44.6 | 29.5 | 72.9 | pending at ff_hot |
| ring_in_range_low | tune.fmin_mhz | 70 MHz min | 164.2 | 109.0 | 220.8 | met |
| sampler_settling | convert.qa_settle_ns | 1.0 ns max | 0.46 | 1.35 (note 3) | 0.36 | pending at ss_cold |
| decoded | convert.decode_errors | 0 | 0 | 0 (note 3) | 0 | met |
| clock_skew_ckm, clock_skew_ckmb | clkbuf.ckm_skew_ps, ckmb_skew_ps | 15 ps max | 12.2, 12.0 | 19.3, 19.2 | 8.0, 8.1 | pending at ss_cold |
| clock_overlap | clkbuf.overlap_ps | 30 ps max | 0 | 1.1 | 0 | met |
| startup_shifter_crossing | startup.fundamental_ns at ss_cold, VDDH 3.6 V | 20 ns max | | 20.8 | | pending |

Notes:
1. In the CI run of 340bf8b the operating point of seed 3 at ss_cold did not converge, and the same happened to `convert` and `codes` at ss_cold. The rings' preset state is now given as `.ic` in `tune`, `codes` and `convert`. With it, seed 3 at ss_cold converges and reads 0.90% (`signoff sim signoff/traphos.toml tune --corner ss_cold --samples 5` on commit 60f3d74, where the other runs were stopped early to free the machine, so their figures are the CI run's).
2. `codes` now runs its five levels as separate processes. The offset is exactly 0 on the schematic because the two rings are identical and start from the same preset. The figures at tt come from commit fc09f77 and those at ss_cold and ff_hot from commit 60f3d74, each by `signoff sim signoff/traphos.toml codes --corner C`. The conversion gain is 25.0 codes/V at tt, 16.9 at ss_cold and 32.0 at ff_hot. In the CI run of 340bf8b `codes` failed at ss_cold on the operating point and was stopped at tt and ff_hot.
3. `convert` at tt and ff_hot is from the CI run of 340bf8b. Power is from VDD and VDDH together. At ss_cold the CI run of 340bf8b failed on the operating point, so the figures come from `signoff sim signoff/traphos.toml convert --corner ss_cold` on commit 60f3d74.

The main curves of the tt record are below (`scripts/plot_convert.py`, from the CI run of 340bf8b at tt).

![convert at tt](doc/convert_tt.png)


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
