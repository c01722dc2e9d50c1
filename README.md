# subfracsyn

subfracsyn is a fractional-N sampling-clock synthesizer IP for data converters on IHP SG13G2. It takes a 125 MHz reference and delivers 3.12 to 3.28 GHz in steps of 125 MHz / 2^16 (1907 Hz). The loop is a third-order type-II charge-pump loop with a bandwidth of 1 MHz. Its pump is a differential pump whose tail current is set by feedback for zero offset, and it feeds an opamp filter that integrates one pump current and adds a switched-capacitor first-order pole sampled at the reference rate. A second-order MASH 1-1 modulator sets the modulus of a chain of four divide-by-2/3 cells every reference cycle. The control logic sfs_ctrl starts the synthesizer, searches the band, trims the pump current against the oscillator's gain, detects lock and its loss, watches the reference and takes the frequency word over APB3.

```
ref_in ──► pfd ──up/dn──► cpf ──vtune──► vco ◄── coil (pi model, Q 10)
            ▲                              │ divp/divn   │ outp/outn
            │                              ▼             ▼
            └──── div_clk ◄──────────── div            obuf ──► clk_out
                                            ▲ p[3:0]
     sfs_ctrl (SystemVerilog): MASH 1-1, sequencer, band search, pump trim, lock detect, registers
     bgr: bandgap, bias currents, tuning presets
```

## Results

The whole top reaches its DC operating point from a plain op at tt, ss and ff. In the settling run from the chip's own preset the loop pulls in 10 to 12 MHz and locks within 10 ppm at tt, while at ss it is still drifting at the end of the run. The ten reference cycles on transistors count right at every corner (at ff only in the bench's second attempt, see below), and every oscillator and divider row holds at every corner. The static phase error misses its 15 ps at every corner. The control logic passes its own bench around real-number block models. Every figure in this table comes from the schematic unless it says model, and nothing is drawn yet. `signoff/pending` lists every row that is not met.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Lock on transistors from bgr's vt_mid | 0.3199 ppm at tt over the last 1 us, 5.80 us after closing, after pulling in 11.8 MHz; 11.37 ppm at ss after pulling in 12.1 MHz, still drifting (pending); 10.6 ppm at ff after pulling in about 10 MHz, in a run that signoff voided (pending) | 10 ppm | clean-clone CI run at bf4ee02, bench `loop`, settling run (transistor bgr, pfd and cpf, phase-domain oscillator and divider fitted in the same run; tt band 3, lock point 1.307 V, 47.6 MHz/V) |
| Ten cycles on transistors | counts equal to the moduli at tt, ss and ff (count_error 0); correction ratio 0.8123, 0.5861 and 1.181; duty 46.09, 48.66 and 47.55%; worst npn13G2 Vce 1.309, 1.198 and 1.352 V; 52.61 mW at tt | 0.5 to 2, 40 to 60%, 1.4 V, 90 mW | clean-clone CI run at bf4ee02, bench `loop`, ten-cycle run of the whole top started in lock |
| Whole-top power at the operating point | 50.24 mW tt, 46.60 mW ss, 55.96 mW ff | 35 to 90 mW | clean-clone CI run at bf4ee02, bench `op` |
| Static phase error, 10 mismatch samples | -17.2 to -49.6 ps at tt, -7.6 to -59.5 ps at ss, -12.7 to -39.9 ps at ff, every sample read | 15 ps | clean-clone CI run at bf4ee02, bench `pump` |
| Oscillator range, all bands | 2.9533 to 3.4588 GHz tt, 2.8228 to 3.3862 GHz ss, 3.0244 to 3.5115 GHz ff | 3.12 to 3.28 GHz, and 3% past both ends (3.029 and 3.378 GHz) | clean-clone CI run at bf4ee02, bench `vco` (bgr, oscillator, divider and output buffer) |
| Least band overlap | 38.1% tt, 31.8% ss, 44.0% ff | 20% | as above |
| Local gain, each point from its own operating point | 48 to 71 MHz/V from vt_lo to vt_hi, within 8.6% (tt), 12.4% (ss) and 7.6% (ff) of its band's mean; at least 7.1, 1.0 and 14.1 MHz/V from 0.5 to 2.6 V | 15%, above 0 | as above |
| Worst npn13G2 Vce, oscillator | 1.245 V tt, 1.162 V ss, 1.325 V ff | 1.4 V | as above |
| Varactor oxide, gate to channel, vtune 0.05 to 3.0 V | 3.105 V tt, 2.911 V ss, 3.273 V ff | 3.3 V | as above, from the end of the oscillator's start on |
| Supply pushing, bands 0 and 7 at vtune 0.5 and 2.6 V | -24.1 and -17.9 MHz/V tt, -21.5 and -8.8 ss, -24.5 and -34.7 ff (within about 5 MHz/V) | | as above |
| Divider moduli 16 to 31 at 3.45 GHz, biased from bgr | all right at tt, ss, ff | | clean-clone CI run at bf4ee02, bench `div` |
| Divider rest detector, 0.25 V a side from a gradual start | released after 34, 54 and 16 input cycles at tt, ss and ff, never taken back | 80 cycles | as above |
| Worst npn13G2 Vce, divider | 1.248 V tt, 1.224 V ss, 1.280 V ff | 1.4 V | `make div CORNER=X` at 77c8dd5 |
| Output duty into 100 fF, 3.0 to 3.45 GHz | 50.5 to 51.8% | 40 to 60% | `make obuf CORNER=X` |
| Pump unit-current reference, start to 1% | 0.185 us tt, 0.297 us ss, 0.329 us ff | 0.5 us | `make cpf CORNER=X` |
| pfd reset width, biased from bgr | 234.7 ps tt, 279.4 ps ss, 202.4 ps ff | | `make pfd CORNER=X` at 77c8dd5 |
| wide on a 4 ns lead and lag | set at tt, ss, ff | set | clean-clone CI run at bf4ee02, bench `pfd` (rows wide_lead, wide_lag) |
| Bandgap vbg | 1.2014 V tt, 1.1954 V ss, 1.2053 V ff | | `make bgr CORNER=X` |
| Start-up from en, supplies ramped from zero | bgr within 1% after 0.43, 0.31 and 0.30 us at ss, tt and ff; vtune on vt_mid after 0.37, 0.79 and 0.66 us; oscillator tail current at 90% after 1.08, 0.78 and 0.60 us | START 1.6 us | `make startup CORNER=X` at ab09aa5 (ss again at 5a2815e: 1.080 us) |
| Logic bench | 606 checks, 0 failures, cal_fail caught in 4 cases, 0 outputs unknown after reset | 0 failures, 50 checks, 1 cal_fail case | clean-clone CI run at bf4ee02, bench `logic` (model: sfs_ctrl around real-number block models in Icarus) |
| Enable to 10 ppm | 21.6 to 25.5 us | 30 us | `make logic` after START was cut to 1.6 us (model; the model bench's word sweep is not built) |
| sfs_ctrl synthesis | 3175 cells, 51329 um2, no latch, lint clean | | `make lint`, `make synth` (typical 1.2 V Liberty) in the CI run at bf4ee02 |

Jitter, phase noise, spurs and bandwidth have not been estimated yet. `doc/datasheet.md` has the block figures in full.

### Operating points

Every block is meant to reach its DC operating point from a plain op, with no held state, so that every bench starts from it. ngspice tries direct Newton, then dynamic gmin stepping, then true gmin and source stepping, and a set of blocks converges only when one rung suits every block in it. The blocks are therefore designed to converge by dynamic gmin. The divider's CML cells run from a rail mirrored from their bias, so they cannot latch before the bias exists, and a clock-absent detector clears every CMOS hold node while the oscillator is still. The detector's pump gate is held at VDDD by 10 kOhm, so the gmin steps cannot release the clears while the latches decide. cpf drives its preset switches and its non-overlap latch hard, and pfd and cpf give every node held only by leakage a DC path. The npn13G2 of the divider and the oscillator run with self-heating off, because the kit model's thermal node returns NaN in the gmin path. Every multi-block deck runs with the KLU solver, because Sparse met singular pivots in the last gmin step.

The whole top reaches its operating point by dynamic gmin at every corner (op bench, 50.24, 46.60 and 55.96 mW at tt, ss and ff in the clean-clone CI run at bf4ee02). The ten-cycle decks ramp the modulator's drivers and reset up over their first 1.5 ns, because a modulator clocked by div_clk and driving p during the op stopped gmin stepping at ss and ff. The two solvers do not converge on the same decks: the ten-cycle alignment deck at ss reaches its operating point only with Sparse 1.3 and the one at tt only with KLU, and the 4 ps ten-cycle run at ff stops with a time step too small only with KLU. The loop bench therefore runs each ten-cycle deck with KLU and once more with Sparse when ngspice fails, and says so in its log. In two of the 30 pump samples (ss 3, ff 10) gmin and source stepping fail, and the operating point comes from ngspice's transient op, which the pump bench runs at a 5 ns step over 5 us.

### Settling run

The settling run joins transistor bgr, pfd and cpf with a phase-domain oscillator and divider, one element whose f(vtune) table is measured on the transistor oscillator in the same bench run, and the modulator co-simulated in Icarus. It starts from a plain op with cpf's preset on bgr's own vt_mid, closes the loop at the first suitable reference edge after 0.5 us with a 200 ps phase error, runs for the time at which model/loop.py has the pull-in and the step within 2.5 ppm (at most 8 us after closing), and reads lock from the element's phase over the last 1 us. With the present band plan vt_mid lies 10 to 12 MHz from the lock point at every corner, so every run pulls in frequency. In the clean-clone CI run at bf4ee02 it read 0.3199 ppm at tt, 5.80 us after closing (139 accepted and 23 rejected points a reference cycle, 3.9 iterations a point, 2,445 equations). At ss it read 11.37 ppm 5.87 us after closing: vtune was still drifting, and a shorter bench run at 5a2815e that stopped 5.29 us after closing read 3.022 ppm, so the transistor loop at ss has a slow mode that the linear model lacks (pending). The settling run keeps icp at its reset code 24, while the chip's trim would lower it where Kvco is high (57.3 MHz/V at ss against the 45 MHz/V the filter was sized for). With the integral pump's tail cut (`make loop-dead-pump`, on a copy of 682cb4e) the tt settling run read 40.72 ppm: the mean phase error over the lock window was 254.5 ps, and the output stayed 0.13 MHz off. These figures come from the schematic.

The loop bench runs one ngspice at a time: step 1 (band survey and two f(vtune) tables), the ten cycles and the settling run. In the CI run at bf4ee02 it took 30.4 minutes at tt, 29.9 at ss and 44.0 at ff, on a machine that ran at less than half the speed it had earlier the same day (a fixed Python loop took 1.54 s against 0.72 s), when the same bench took 7 to 10 minutes a corner.

## Running it

Two commands do all the set-up on a fresh machine (Debian with the EDA tools and the IHP SG13G2 kit under `PDK_ROOT`, run as root):

```
make setup main     # the whole loop at typical on the default word (fcw 1677722, 3.2000008 GHz)
make setup test     # unit tests, then signoff run on each configuration in signoff/
```

`.ci/run` builds the netlists, lints and synthesises sfs_ctrl, runs the unit tests and then `signoff run` on each configuration in `signoff/`. The last whole run, on a clean clone of bf4ee02 with an empty HOME and `shared/` beside it, took 3315 s (55 minutes) on 8 cores and ended SIGNOFF FAIL (exit 2). At ff the loop bench's ten-cycle run with KLU stopped with a time step too small and its second attempt with Sparse 1.3 ran through (count_error 0, correction 1.181, duty 47.55%, Vce 1.352 V), but signoff voids every figure of a run whose log shows an ngspice failure, so count, correction, loop_vce, out_duty and lock got no value at ff. Those four rows now stand on `signoff/pending` with that reason, and every other failing item of the run was on it already. The run was not repeated. The machine ran at less than half its earlier speed during that run; the loop bench, which signoff starts after the vco bench and the 30 pump samples, set its length. The aim is 45 minutes (`signoff/pending`, figure/ci_minutes).

`make setup` installs make, python3-venv and pip from Debian, and numpy, scipy, matplotlib and pytest from PyPI into `build/venv`. `.ci/run` calls `make setup test`.

The project needs these tools on the machine: ngspice 45 with its XSPICE d_cosim and Icarus bridge, xschem, Icarus Verilog, Verilator, Yosys, the IHP SG13G2 kit, and `signoff`, the sign-off command. `signoff run signoff/subfracsyn.toml` runs every bench at the corners of the limits file and judges each figure. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on `signoff/pending`, which lists every figure not yet met and every part of the specification not built yet. `make test` prints that file at the end.

While designing, one bench runs at one corner with `make vco CORNER=tt` (also `pump`, `loop`, `op`, `startup` and the block benches `bgr`, `pfd`, `pfd_slip`, `cpf`, `div` and `obuf`). `make crossings` runs the block benches and the startup deck at the crossings of the specification's ranges, outside CI, and doc/crossings.md records what holds and what breaks there. `make logic` runs the logic bench, and `make lint` and `make synth` check and synthesise sfs_ctrl. `make loop-behav` closes the reference loop on behavioural blocks. `make loop-dead-pump` runs the loop bench at tt on a copy with a dead integral pump, which must miss lock, and `make pump-breakdown` breaks the static phase error down by the group of devices that carries mismatch. The schematics in `xschem/` and the decks in `benches/` are the sources and are edited directly.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf blocks as xschem schematics (bgr, pfd, cpf, vco, div, obuf) |
| spice/ | the coil's pi model and the top level that joins the blocks |
| rtl/ | the control logic sfs_ctrl, the MASH 1-1 modulator among its modules |
| benches/ | ngspice decks and bench scripts |
| scripts/ | waveform measurements used by the benches |
| model/ | the loop's linear model and the real-number block models of the logic bench |
| signoff/ | sign-off configuration, locked limits, pending list |
| doc/ | block interfaces, datasheet, design review, design failures |
| tests/ | unit tests; tests/cases holds inputs written here |
