# Traphos datasheet

Traphos is a 500 MS/s ring-VCO quantizer macro in IHP SG13G2 for the motor-current channel of a drive chip. It digitises a shunt amplifier's differential output of +-0.4 V full scale at 1.0 V common mode over a 15.6 MHz band (fs/32). A degenerated PMOS transconductor on 3.3 V splits its current between two current-starved 16-stage pseudo-differential rings on 1.2 V, so that one ring speeds up while the other slows down. NAND set/reset master-slave samplers take all 16 stages of each ring on the falling edge of CLK. An encoder beside the macro turns each ring's 16 bits into a phase of 1/32 of a cycle, takes the first difference of each phase modulo 32 and subtracts ring B's count from ring A's. The subtraction cancels the rings' even harmonics and their common-mode drift. The conversion is first-order noise shaped, because each ring integrates its frequency into phase.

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

The macro (transconductor, two rings, 32 samplers and the clock buffer) is the analog IP. The encoder (`rtl/encoder.sv`) is synthesised logic for sg13g2_stdcell with four register stages and 76 flip-flops. In transistor runs a Python decoder does the encoder's job on the sampler outputs at 500 MS/s, and the encoder's own bench replays a recorded tt record through the RTL with the same codes.

## Ports

| Port | Dir | Domain | Description |
|---|---|---|---|
| VDD | supply | 1.2 V | Rings, samplers, clock buffer, encoder |
| VDDH | supply | 3.3 V | Transconductor and its bias |
| VSS | ground | | Common ground and substrate |
| INP, INN | in | analog | Differential input, +-0.4 V full scale at 1.0 V common mode, from 200 ohm per side. Up to 2 V of difference reads as overload and never folds back |
| IBIAS | in | VDDH | 10 uA reference current sourced into the pin |
| EN | in | VDD | High runs the converter. Must be low while either supply ramps and for at least 600 ns after both supplies and IBIAS reach their values, and low for at least 10 ns each time it falls |
| CLK | in | VDD | 500 MHz sample clock |
| QA[15:0], QB[15:0] | out | VDD | Sampler outputs of rings A and B, each through a buffer, for a route of about 30 fF to the encoder. They change after CLK falls and hold until the next fall |
| RST_N | in | VDD | Encoder reset, asserted asynchronously and released synchronously to CLK by its driver |
| CODE[5:0] | out | VDD | Encoder output, two's complement, one word per CLK cycle, registered on the third rising edge after the edge that registers QA and QB |
| VALID | out | VDD | Low after reset, while EN is low, and until 10 samples of start-up and the pipeline are complete |
| OVR | out | VDD | A ring advanced 3 codes or fewer in the sample. CODE is then +31 or -31 towards the faster ring |

## Operating conditions

| Quantity | Min | Typ | Max |
|---|---|---|---|
| VDD | 1.08 V | 1.2 V | 1.32 V |
| VDDH | 3.0 V | 3.3 V | 3.6 V |
| Temperature | -40 C | 27 C | 125 C |
| Input common mode | 0.9 V | 1.0 V | 1.1 V |
| CLK frequency | | 500 MHz | |
| CLK duty | 45% | | 55% |
| CLK edges | 50 ps | | 100 ps |

The three sign-off corners are tt (typical, 1.2 V, 3.3 V, 27 C), ss_cold (slow, 1.08 V, 3.0 V, -40 C, worst-case passives) and ff_hot (fast, 1.32 V, 3.6 V, 125 C, best-case passives).

## Results

Every figure comes from the CI run of commit f93ecb3 (`.ci/run` in a clean clone, 8 cores), where the convert records run their sine from time zero and the model reads its curves after the ring bias settles. The ring is Magic's extraction of the drawn ring (capacitance only, fingers merged) for both rings, and the other blocks are schematics with junction areas and estimated wire loads. Where a row says model, the real-number model (`model/traphos_model.sv` under Verilator) gives it from the extracted transconductor-and-ring curves of the same corner, and its noise is an estimate from .noise, because ngspice has no periodic noise analysis.

| Figure | Source | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Lowest ring frequency in full scale (MHz), merged netlist; Magic's finger-by-finger extraction reads lower (ring_range 99.2, 77.2 and 105.0 MHz) | extracted ring | 50 min | 108.3 | 86.5 | 119.9 |
| Highest ring frequency in full scale (MHz) | extracted ring | 450 max | 277.2 | 204.7 | 325.5 |
| Linearity of the difference frequency (% of span) | extracted ring | 2 max | 0.47 | 0.63 | 0.83 |
| The same, worst of 5 mismatch samples (% of span) | extracted ring | 2 max | 0.58 | 0.81 | 0.89 |
| Conversion gain (codes/V), `tune` | extracted ring | | 26.6 | 18.7 | 32.8 |
| Smallest rise of the mean code between DC levels (codes) | extracted ring | 1/32 min | 5.25 | 3.69 | 6.53 |
| Zero-input offset (codes), untrimmed | extracted ring | reported | 0 | -0.03 | -0.06 |
| Start-up to fundamental mode, timed from EN with the bias settled (ns) | extracted ring | 20 max | 14.2 | 15.4 | 12.5 |
| SNDR of a 128-sample record, -6 dBFS at fs/128 (dB) | extracted ring | 38 min | 49.0 | 46.3 | 45.3 |
| Sampler output settling after CLK falls (ns), except a bit whose ring stage crosses at the sampling edge, which at slow process can settle later | extracted ring | 1.0 max | 0.79 | 0.91 | 0.45 |
| Fast ring at +-0.8 and +-2.0 V (MHz) | extracted ring | 450 max | 286.9 | 210.2 | 341.4 |
| Starved ring at +-0.8 and +-2.0 V (MHz) | extracted ring | 20 to 45 | 34.9 to 37.1 | 31.5 to 32.6 | 33.3 to 34.4 |
| Clock skew, CKM and CKMB leaves (ps) | schematic | 15 max | 7.0, 6.9 | 11.0, 10.8 | 4.7, 4.8 |
| CKM and CKMB overlap (ps) | schematic | 30 max | 9.3 | 23.8 | 0 |
| Encoder bench failures, every phase, wrap, bubble, overload, EN and reset case | RTL | 0 | 0 | | |
| Encoder unknown outputs after reset | RTL | 0 | 0 | | |
| Route violations, setup and hold slack at slow and fast, 5% derate (ns) | routed encoder | 0, 0 min, 0 min | 0, 0.076, 0.063 | | |
| SNR at -1 dBFS in 15.6 MHz (dB), estimate with noise | model | 49 min | 52.4 | 51.3 | 53.0 |
| SNDR at -6 dBFS in 15.6 MHz (dB), estimate with noise | model | 38 min, 45 stretch | 46.0 | 43.2 | 48.2 |
| Gain agreement, model against transistors (%) | model, extracted ring | 3 max | -0.35 | -0.17 | -0.24 |
| SNDR of the convert record in the model, noiseless, from the transistor rings' start state (dB) | model | within 3 dB of the transistors' | 43.3 (missed) | 39.1 (missed) | 49.5 (missed) |

Start-up is timed from EN with the bias settled. With EN raised 600 ns after a 1 ns ramp of both supplies and IBIAS, both rings reach their fundamental mode 14.25, 15.34 and 12.49 ns after EN at tt, ss_cold and ff_hot, and the starve currents come within 2% of their values 318 to 440 ns after the supplies (row startup_ramp in the same CI run). The transconductor's mirror gate settles on the IBIAS mirror alone, so the rings stand still if EN rises before it has.

The 128-sample SNDR record is a draw on the rings' start state. Its sine runs from time zero, and at ss_cold with EN rising at 3.6, 5.2 and 6.8 ns in place of 2 ns it read 39.1, 40.4 and 44.5 dB (outside runs on the sources of abcf839). With EN at 3.6 ns one sampler output settled 1.035 ns after its edge, because the master latch regenerates slowly at 1.08 V and -40 C when a ring crossing meets the sampling edge. That row is listed below.

## Curves

![tuning curves](tune_corners.png)

The tuning curves of both rings at the three corners (`scripts/plot_tune.py`, from `signoff sim signoff/traphos.toml tune --corner C --samples 0` on the sources of 6d2a454, outside CI, which read the same fmin, fmax, linearity and gain as the CI run of c13f0a4).

![convert record](convert_record.png)

A 128-sample record of a -6 dBFS sine at fs/128 and its spectrum (`scripts/plot_convert.py`, from `convert` at tt on the sources of abcf839, outside CI, SNDR 48.97 dB, the sine running from time zero).

![drawn ring](ring_layout.png)

One ring as drawn by `layout/ring.tcl` (vco_bias with its common-centroid starve mirrors and 16 vco_stage cells), 14,930 um2.

![model spectrum at ss_cold](model_spectrum.png)

The model's output spectrum with the -1 dBFS tone at ss_cold, the worst corner for SNR (`scripts/plot_spectrum.py`, from the model bench at ss_cold in the CI run of e2c0549, SNR 50.94 dB). It is drawn from the same 16384 codes as the bench's `snr_db`, without a window. On its scale 0 dBFS is a sine of +-31 codes, the limits of CODE, so at the gain of ss_cold the tone lies at -13.4 dBFS. The harmonics in the band (the second at -61.7 dBFS and the third at -57.0 dBFS) count as neither signal nor noise.

The noise estimate, from .noise with flicker at each corner, is held in the model's SNR. Without noise the model reads 55.3, 53.0 and 57.9 dB at -1 dBFS at tt, ss_cold and ff_hot, so the estimated noise costs 1.7 to 4.9 dB, mostly the ring bias's flicker noise. The stage's jitter, with the stage loaded as a ring node and the slew measured on the loop nodes (5.40, 4.40 and 5.95 V/ns), is 132, 90 and 162 fs per transition (design notes, Real-number model, Stage jitter and Stage load and slew). At slow and hot (ss, 1.08 V, 3.0 V, 125 C) the model reads 47.74 dB SNR and 39.74 dB SNDR, with 707 uV rms of bias noise in band referred to the input and 168 fs of jitter (rows snr_slow_hot and sndr_slow_hot, same CI run).

## Power

| Block | Power at tt (mW) | Source |
|---|---|---|
| Transconductor and bias (VDDH) | 0.42 | schematic |
| Two rings | 1.32 | extracted ring |
| 32 samplers with their 30 fF output routes | 0.83 | schematic |
| Clock buffer | 0.64 | schematic |
| Macro, worst of DC inputs -0.4, 0 and +0.4 V, IBIAS's source counted | 3.24 at 0 V (limit 3.2; 3.01 and 3.02 at -0.4 and +0.4 V) | `power` at tt, extracted ring, in the CI run of e0d63e4 |
| Encoder | 4.20 | routed encoder at the typical Liberty with the activity of the tt `convert` record replayed on the routed netlist (5.85 vectorless, QA and QB toggling on 0.75 of the cycles), CI run of e2c0549 |
| Macro and encoder | 7.4 | sum of the two rows above |

The split by block comes from the zero-input power run (`benches/outside/power.sp` with one current meter per block, outside CI on the sources of 6d2a454), which reads 3.21 mW in all. The encoder's power is 3.5 times its budget of 1.2 mW. Each of the 69 flip-flops clocked at 500 MHz reads about 32 uW even with its data still, so the budget cannot be met with this architecture. The row stands open.

## Changes from the reference design

The design starts from the standard-cell VCO converter with a back-gate VCO and a fat-tree encoder (A Standard-cell Based A/D Converter with a Back-gate VCO and a Fat Tree Encoder, slides).

| Reference design (thin-box SOI, 0.75 V) | Traphos (bulk SG13G2) | Reason |
|---|---|---|
| Thin-box SOI process | IHP SG13G2 bulk 130 nm | The kit on which the motor-drive chip is built |
| Back-gate tuning of plain inverters | Current-starved stages, whose starve currents come from the input transconductor | SG13G2 has no independent back gate |
| Input applied to the back gates | Degenerated PMOS pair of sg13_hv devices on 3.3 V, with rppd degeneration | A 1.2 V stack has no headroom at 1.08 V and -40 C, and the resistor sets the gain |
| One 64-stage ring | Two 16-stage rings in antiphase, codes subtracted | Even harmonics limited the reference to 18.7 dB SNDR |
| 800 MS/s | 500 MS/s, band fs/32 = 15.6 MHz | Encoder timing in 130 nm standard cells |
| Sampler output read by the encoder directly | NAND set/reset master and slave with an output buffer, output held for a whole cycle | The encoder's clock insertion delay must not race the sampler, and the route to the encoder must not load the slave |
| No overload handling | Rings clamped below fs with a keep-alive current, and an overload flag with CODE clamped in the encoder | An overcurrent must never read as a small or reversed current |

## Open items

These stand in `signoff/pending` with their reasons:

- The model's SNR at slow process, 1.08 V, 3.0 V and 125 C, 47.74 dB against 49 dB (row snr_slow_hot). The three sign-off corners meet the snr row.
- The macro's power at 0 V, 3.24 mW against 3.2 mW, with IBIAS's source counted.
- The 45 dB stretch SNDR, which the model meets at tt and ff_hot and misses at ss_cold (43.2 dB).
- The encoder's power of 4.20 mW against a budget of 1.2 mW.
- Sampler settling at slow process. A bit whose ring stage crosses at the sampling edge settles later than 1.0 ns in records at ss_cold and at slow and hot (1.649 ns in one ss_cold record, 0.91 ns in the CI record). Either value of that bit is a valid word.
- The model's convert record -5.6, -7.2 and +4.2 dB from the transistors' at tt, ss_cold and ff_hot, against the project's goal of 3 dB. One 128-sample record is one draw of the quantization pattern, which moves the figure by more than 3 dB.
- Conversion gain of 22 codes/V, a design target that ss_cold (18.7) and the slow and hot crossing miss.
- Sampler settling in the block testbench at ss with best-case passives (1.10 ns), the tuning window shorter than one slow ring period, and the merged-finger extraction reading about 8% fast, and more than a tenth on the lowest ring at ss_cold and ff_hot.
