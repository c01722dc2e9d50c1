# subfracsyn datasheet

subfracsyn is a fractional-N synthesizer for the sampling clock of a data converter on IHP SG13G2. It multiplies a 125 MHz reference to 3.12 to 3.28 GHz in steps of 125 MHz / 2^16 (1907.35 Hz). The frequency word is fcw[20:0] = N x 2^16 with N from 24.96 to 26.24.

Every figure below names the run that made it and whether it comes from the model, the schematic or the extracted layout. Nothing is drawn yet, so no figure comes from an extracted layout. Jitter and phase noise have not been estimated yet.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA | 3.135 | 3.3 | 3.465 | V |
| VDDD | 1.14 | 1.2 | 1.26 | V |
| Temperature | -40 | 27 | 125 | C |
| Reference frequency | | 125 | | MHz |
| Output frequency | 3.12 | | 3.28 | GHz |

The corners are tt (27 C, 3.3 V, 1.2 V), ss (125 C, 3.135 V, 1.14 V, resistors, capacitors and bipolars at their worst) and ff (-40 C, 3.465 V, 1.26 V, at their best).

## Top-level ports

| Port | Direction | Description |
|---|---|---|
| ref_in | in | 125 MHz reference, 1.2 V CMOS |
| clk_out | out | output clock, 1.2 V CMOS into 100 fF |
| div_clk | out | divided clock to the logic |
| wide | out | pump pulse longer than 1.5 ns, held to the next reference edge |
| vt_low, vt_high | out | vtune below 0.6 V or above 2.5 V |
| en | in | enables bias and oscillator |
| band[2:0] | in | capacitor bank code, band 0 the highest |
| icp[5:0] | in | pump current Icp = Iu (16 + icp), reset value 24 |
| vt_sel[1:0] | in | 0 closes the loop, 1, 2, 3 preset vtune to vt_mid, vt_lo, vt_hi |
| p[3:0] | in | divider modulus less 16, from the modulator |
| VDDA, VDDD, VSS | supply | 3.3 V analog, 1.2 V digital, ground |

The port order of the SPICE top level is that of `spice/subfracsyn.sp`. Block ports are in `doc/blocks.md`.

## Loop

The pump drives both inputs of the filter opamp, which holds them at the same voltage. A quarter of the pump current charges C1 in the opamp's feedback, and the full current flows into the switched-capacitor resistor Rsc = 1 / (fref Cs) in parallel with C2. The pump's unit current is Iu = vbg fref Cu / 8 from a switched-capacitor reference, so Icp Rsc = (16 + icp) vbg Cu / (8 Cs) is a ratio of capacitors and holds over process. In lock the pump fires at every reference edge, and its tail nodes then switch about 0.3 pF between cp and vcmb in parallel with Cs, so the drawn Cs is 0.42 pF for an effective 0.71 pF. That part is a junction and gate capacitance and does not track the MIM capacitors over process.

| Quantity | Value | Source |
|---|---|---|
| C1, C2, Cs | 22 pF, 5.7 pF, 0.42 pF | schematic values; the proportional pump's tail nodes switch about 0.3 pF more with Cs at every pulse (fit of the settling run at tt) |
| Rsc | 11.27 kOhm | 1 / (fref Cs) |
| Zero, pole | 0.160 MHz, 2.48 MHz | model/loop.py with the schematic values |
| Bandwidth, phase margin at Kvco 45 MHz/V | 1.03 MHz, 62 deg | model/loop.py |

## Block figures

Each block's own testbench, on the schematic. Runs named `signoff sim BENCH` were made with `signoff sim signoff/subfracsyn.toml BENCH --corner X`, and `CI run` rows come from the benches of the last whole `.ci/run`. Every block starts from its own DC operating point.

| Block | Figure | tt | ss | ff | Run |
|---|---|---|---|---|---|
| bgr | vbg | 1.2014 V | 1.1954 V | 1.2053 V | signoff sim bgr |
| bgr | each bias current | 20.03 uA | 17.82 uA | 22.46 uA | signoff sim bgr |
| bgr | settling from en to 1% | 0.55 us | 0.68 us | 0.50 us | signoff sim bgr |
| bgr | power with its loads | 1.51 mW | 1.27 mW | 1.78 mW | signoff sim bgr |
| pfd | reset width | 234.7 ps | 258.5 ps | 220.9 ps | signoff sim pfd |
| pfd | worst gain error, 3 to 470 ps | 7.1% | 15.5% | 6.0% | signoff sim pfd |
| pfd | power (VDDD) | 0.30 mW | 0.26 mW | 0.33 mW | signoff sim pfd |
| cpf | Icp at code 24 | 196.4 uA | 213.6 uA | 178.7 uA | signoff sim cpf |
| cpf | Icp Rsc, one isolated pulse | 2.046 V | 2.072 V | 2.070 V | as above, with Cs at 0.71 pF; not rerun with 0.42 pF |
| cpf | unit-current reference, start to 1% | 0.185 us | 0.297 us | 0.329 us | as above |
| cpf | vtune range | 0.09 to 2.96 V | 0.14 to 2.90 V | 0.05 to 3.00 V | as above |
| cpf | power (VDDA, bench window) | 4.12 mW | 4.12 mW | 4.11 mW | as above |
| vco | range over all bands | 2.9925 to 3.3953 GHz | 2.8698 to 3.3197 GHz | 3.0600 to 3.4465 GHz | signoff sim vco at 872e49d, with bgr, divider and obuf |
| vco | local gain 0.7 to 2.4 V, band 0 to band 7 (mean) | 49.3 to 40.4 MHz/V | 50.6 to 41.8 MHz/V | 52.5 to 41.7 MHz/V | own transient decks at 4 ps, PMOS varactor |
| vco | least band overlap | 47.0% | 43.2% | 50.9% | signoff sim vco at 872e49d |
| vco | worst npn13G2 Vce | 1.186 V | 1.101 V | 1.263 V | signoff sim vco at 872e49d |
| vco | varactor oxide from 4 ns on, gate to well and gate to channel | 2.84 V, 3.05 V | 2.66 V, 2.83 V | 3.01 V, 3.23 V | signoff sim vco at 872e49d |
| vco | power | 27.23 mW | 27.45 mW | 27.27 mW | signoff sim vco at 872e49d |
| div | moduli 16 to 31 and alternating 23/28 | all right | all right | all right | signoff sim div |
| div | worst npn13G2 Vce, with the 400 Ohm collector resistor of the first cell's followers | 1.247 V | 1.262 V | 1.261 V | signoff sim div |
| div | power | 13.95 mW | 12.68 mW | 15.43 mW | signoff sim div |
| obuf | duty at 3.0 to 3.45 GHz into 100 fF | 50.5 to 51.2% | 51.7 to 51.8% | 50.7 to 50.8% | signoff sim obuf |
| obuf | power at 3.45 GHz | 5.48 mW | 4.75 mW | 6.16 mW | signoff sim obuf |

The oscillator's varactor deviates from the specification, which names the kit's sg13_hv accumulation-mode MOS varactor (sg13_hv_svaricap). That model stops every transient above 50 C with a time step too small at the first point (tests/test_kit_svaricap.py, a bare tank at 60 C), so the ss corner at 125 C cannot run with it. The oscillator uses five inversion-mode varactors of sg13_hv_pmos (rfmode=1) instead, with the gate on vtune, source and drain AC-coupled to the tank through MIM capacitors and biased from staggered taps, and the n-well on VDDA. The deviation stays listed in `signoff/pending` (kit/svaricap).

The blocks' power at tt adds up to 51.5 mW against the 90 mW limit. This sum is of separate block runs, not the loop's own.

## Control logic

sfs_ctrl is described in `doc/sfs_ctrl.md`, with its registers and ports. Its figures come from the RTL and the real-number block models, not from transistors.

| Figure | Value | Run |
|---|---|---|
| Lint | no warnings, no waivers | `make lint` (Verilator -Wall) |
| Synthesis to sg13g2_stdcell, typical 1.2 V 25 C | 3189 cells, 51294 um2, no latch | `make synth` |
| Logic bench | 34 cases, 606 checks, 0 failures, 4 cases where calibration can't succeed caught | `signoff sim signoff/subfracsyn.toml logic` (model) |
| Outputs unknown after reset | 0 | reset test of the logic bench, Icarus |
| Enable to TRACK | 19.5 us (BAND 8.35 us with the two 256-cycle recounts, TRIM 9.22 us) | logic bench, default word (model) |
| Enable to 10 ppm | 24.6 to 26.0 us | logic bench (model) |

The block models take their parameters from bench runs at tt on the schematic (the oscillator table from the vco bench, Icp from the cpf bench, the presets and settling from the bgr bench, the divider's sampling point from the div bench). Fitting them at ss and ff is not done yet.

## Not yet met

`signoff/pending` lists every row of the specification that is not met yet and every part not built yet: the calibration and control logic, the real-number models, the noise budget, the drawn pump and filter, and the four planted faults.
