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

The oscillator's local gain is now 48 to 71 MHz/V over the corners (vco bench in the CI run at 382ee86), up to about 60% above the 45 MHz/V the filter was sized for. sfs_ctrl's trim sets icp from the measured gain, while the transistor loop bench runs at the reset code 24. The settling run locks within 10 ppm at every corner (2.159, 5.152 and 5.972 ppm at tt, ss and ff over the last 1 us, CI run at 382ee86), and the ten cycles on transistors count right with a correction ratio of 0.8127, 0.5863 and 1.183. The settling run keeps the reset code because the code that the trim would set moved the figure less than the scatter of the run's last windows (pending figure/lock_wander).

## Block figures

Each block's own testbench, on the schematic. Runs named `signoff sim BENCH` were made with `signoff sim signoff/subfracsyn.toml BENCH --corner X`, and `CI run` rows come from the benches of the last whole `.ci/run`. Every block starts from its own DC operating point.

| Block | Figure | tt | ss | ff | Run |
|---|---|---|---|---|---|
| bgr | vbg | 1.2014 V | 1.1954 V | 1.2053 V | signoff sim bgr |
| bgr | each bias current | 20.03 uA | 17.82 uA | 22.46 uA | signoff sim bgr |
| bgr | settling from en to 1% | 0.55 us | 0.68 us | 0.50 us | signoff sim bgr |
| bgr | power with its loads | 1.51 mW | 1.27 mW | 1.78 mW | signoff sim bgr |
| pfd | reset width, biased from bgr | 234.7 ps | 279.4 ps | 202.4 ps | signoff sim pfd at 77c8dd5 |
| pfd | worst gain error, 3 to 470 ps | 7.1% | 11.5% | 6.4% | signoff sim pfd at 77c8dd5 |
| pfd | power (VDDD) | 0.30 mW | 0.24 mW | 0.35 mW | signoff sim pfd at 77c8dd5 |
| cpf | Icp at code 24 | 196.4 uA | 213.6 uA | 178.7 uA | signoff sim cpf |
| cpf | Icp Rsc, one isolated pulse | 2.046 V | 2.072 V | 2.070 V | as above, with Cs at 0.71 pF; not rerun with 0.42 pF |
| cpf | unit-current reference, start to 1% | 0.185 us | 0.297 us | 0.329 us | as above |
| cpf | vtune after 1.4 us of 2 ns up pulses from vt_hi, and after 1.3 us of dn pulses from vt_lo (still moving when the trains end) | 0.09 to 2.96 V | 0.14 to 2.90 V | 0.05 to 3.00 V | as above |
| cpf | power (VDDA, bench window) | 4.12 mW | 4.12 mW | 4.11 mW | as above |
| vco | range over all bands | 2.9533 to 3.4588 GHz | 2.8228 to 3.3862 GHz | 3.0244 to 3.5115 GHz | CI run at 382ee86, with bgr, divider and obuf |
| vco | local gain from vt_lo to vt_hi, least and largest; spread from the band's mean | 48.2 to 65.8 MHz/V, 8.6% | 51.4 to 71.1 MHz/V, 12.4% | 44.8 to 63.7 MHz/V, 7.6% | CI run at 382ee86, each point from its own operating point |
| vco | least band overlap | 38.1% | 31.8% | 44.0% | CI run at 382ee86 |
| vco | worst npn13G2 Vce | 1.245 V | 1.162 V | 1.325 V | CI run at 382ee86 |
| vco | varactor oxide, gate to channel, vtune 0.05 to 3.0 V | 3.105 V | 2.911 V | 3.273 V | CI run at 382ee86 |
| vco | power | 27.44 mW | 27.60 mW | 27.51 mW | CI run at 382ee86 |
| vco | supply pushing, bands 0 and 7 at vtune 0.5 and 2.6 V | -24.1, -17.9 MHz/V | -21.5, -8.8 MHz/V | -24.5, -34.7 MHz/V | CI run at 382ee86, within about 5 MHz/V |
| div | moduli 16 to 31 and alternating 23/28, biased from bgr | all right | all right | all right | signoff sim div at 77c8dd5 |
| div | worst npn13G2 Vce, biased from bgr, with the 400 Ohm collector resistor of the first cell's followers | 1.248 V | 1.224 V | 1.280 V | signoff sim div at 77c8dd5 |
| div | power, biased from bgr | 13.90 mW | 11.36 mW | 17.03 mW | signoff sim div at 77c8dd5 |
| div | rest detector released after a gradual start at 0.25 V a side | 34 cycles | 54 cycles | 16 cycles | CI run at 382ee86 |
| top | start-up from en: bgr within 1%, vtune on vt_mid, oscillator tail at 90% | 0.31, 0.79, 0.78 us | 0.43, 0.37, 1.08 us | 0.30, 0.66, 0.60 us | signoff sim startup at ab09aa5, supplies ramped from zero |
| obuf | duty at 3.0 to 3.45 GHz into 100 fF | 50.5 to 51.2% | 51.7 to 51.8% | 50.7 to 50.8% | signoff sim obuf |
| obuf | power at 3.45 GHz | 5.48 mW | 4.75 mW | 6.16 mW | signoff sim obuf |

The oscillator's bank has a switched extension on each bit, which makes its steps about 30% larger than the unit cells alone, and the top varactor tap is 2.79 V, so the oxide stays within 3.3 V over the whole range cpf can drive vtune to.

The oscillator's varactor deviates from the specification, which names the kit's sg13_hv accumulation-mode MOS varactor (sg13_hv_svaricap). That model stops every transient above 50 C with a time step too small at the first point (tests/test_kit_svaricap.py, a bare tank at 60 C), so the ss corner at 125 C cannot run with it. The oscillator uses five inversion-mode varactors of sg13_hv_pmos (rfmode=1) instead, with the gate on vtune, source and drain AC-coupled to the tank through MIM capacitors and biased from staggered taps, and the n-well on VDDA. The deviation stays listed in `signoff/pending` (kit/svaricap).

The blocks' power at tt adds up to 51.5 mW against the 90 mW limit. This sum is of separate block runs, not the loop's own.

## Control logic

sfs_ctrl is described in `doc/sfs_ctrl.md`, with its registers and ports. Its figures come from the RTL and the real-number block models, not from transistors.

| Figure | Value | Run |
|---|---|---|
| Lint | no warnings, no waivers | `make lint` (Verilator -Wall) |
| Synthesis to sg13g2_stdcell, typical 1.2 V 25 C | 3175 cells, 51329 um2, no latch | `make synth` in the clean-clone CI run at 382ee86 |
| Logic bench | 34 cases, 606 checks, 0 failures, 4 cases where calibration can't succeed caught | `signoff sim signoff/subfracsyn.toml logic` (model) |
| Outputs unknown after reset | 0 | reset test of the logic bench, Icarus |
| Enable to TRACK | about 19.1 us (19.5 us measured with the former 2 us START; BAND 8.35 us with the two 256-cycle recounts, TRIM 9.22 us) | logic bench, default word (model) |
| Enable to 10 ppm | 21.6 to 25.5 us | logic bench after START was cut to 1.6 us (model) |

The block models take their parameters from bench runs at tt on the schematic (the oscillator table from the vco bench, Icp from the cpf bench, the presets and settling from the bgr bench, the divider's sampling point from the div bench). Fitting them at ss and ff is not done yet.

## Not yet met

`signoff/pending` lists every row of the specification that is not met yet and every part not built yet: the pump's balance of the switching charge, the model bench and its fits at each corner, the noise budget, the drawn pump and filter, the logic's flow, and three of the four planted faults.
