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

The whole top reaches its DC operating point from a plain op at tt, ss and ff. The loop locks at tt within 10 ppm in the settling run from the chip's own preset, and the ten reference cycles on transistors count right at tt and ff. At ss the divider gives no output edge in the loop's decks, so the loop rows have no figure there yet. The control logic passes its own bench around real-number block models. Every figure in this table comes from the schematic unless it says model, and nothing is drawn yet. `signoff/pending` lists every row that is not met.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Lock on transistors from bgr's vt_mid | 4.309 ppm at tt over the last 1 us, 3.46 us after closing (the table puts vt_mid 0.02 MHz from the lock point); at ss 3.332 ppm after pulling in 11.7 MHz, not judged because the bench stops on its ten-cycle step there; at ff 18.99 ppm after pulling in 12.6 MHz within the 4.5 us held after closing | 10 ppm | clean-clone CI run at 57a1bfe, bench `loop`, settling run (transistor bgr, pfd and cpf, phase-domain oscillator and divider fitted in the same run; tt band 3, lock point 1.552 V, 38.3 MHz/V) |
| Ten cycles on transistors | at tt counts equal to the moduli (count_error 0), correction ratio 0.8367, 52.62 mW, duty 45.82%, worst npn13G2 Vce 1.262 V; at ff 0, 1.156, 57.99 mW, 47.52%, 1.352 V; at ss no divider edge | Vce 1.4 V, 90 mW | clean-clone CI run at 57a1bfe, bench `loop`, ten-cycle run of the whole top started in lock |
| Whole-top power at the operating point | 50.32 mW tt (14.90 mA VDDA, 0.97 mA VDDD), 46.66 mW ss, 56.07 mW ff | 35 to 90 mW | `make op CORNER=X` with the divider's collector resistor |
| Static phase error, 10 mismatch samples | -17.2 to -49.6 ps at tt, -7.6 to -59.5 ps at ss, -12.7 to -39.9 ps at ff, every sample read | 15 ps | `signoff sim signoff/subfracsyn.toml pump --samples 10` at d546694 (schematic) |
| Oscillator range, all bands | 2.9925 to 3.3953 GHz tt, 2.8698 to 3.3197 GHz ss, 3.0600 to 3.4465 GHz ff | 3.12 to 3.28 GHz | `make vco CORNER=X` at 872e49d (bgr, oscillator, divider and output buffer) |
| Least band overlap | 47.0% tt, 43.2% ss, 50.9% ff | 20% | `make vco CORNER=X` at 872e49d |
| Local gain from 0.7 to 2.4 V | 40 to 52 MHz/V, within 15% of the band's mean in every band that holds 3.2 GHz | 15% | earlier own decks at 4 ps, tt, ss, ff; the vco bench's seven points are not settled (`signoff/pending`, figure/kvco_flat) |
| Worst npn13G2 Vce, oscillator | 1.186 V tt, 1.101 V ss, 1.263 V ff | 1.4 V | `make vco CORNER=X` at 872e49d |
| Varactor oxide, gate to well and gate to channel | 2.84 and 3.05 V tt, 2.66 and 2.83 V ss, 3.01 and 3.23 V ff | 3.3 V | `make vco CORNER=X` at 872e49d, from the end of the oscillator's start on |
| Divider moduli 16 to 31 at 3.45 GHz, from the operating point | all right at tt, ss, ff | | `make div CORNER=X` |
| Worst npn13G2 Vce, divider | 1.247 V tt, 1.262 V ss, 1.261 V ff, with a 400 Ohm collector resistor under the first cell's followers | 1.4 V | `make div CORNER=X` |
| Output duty into 100 fF, 3.0 to 3.45 GHz | 50.5 to 51.8% | 40 to 60% | `make obuf CORNER=X` |
| Pump unit-current reference, start to 1% | 0.185 us tt, 0.297 us ss, 0.329 us ff | 0.5 us | `make cpf CORNER=X` |
| pfd reset width | 234.7 ps tt, 258.5 ps ss, 220.9 ps ff | | `make pfd CORNER=X` |
| wide on a 4 ns lead and lag | set at tt, ss, ff | set | CI run, bench `pfd` (rows wide_lead, wide_lag) |
| Bandgap vbg | 1.2014 V tt, 1.1954 V ss, 1.2053 V ff | | `make bgr CORNER=X` |
| Logic bench | 34 cases, 606 checks, 0 failures, cal_fail caught in 4 cases, 0 outputs unknown after reset | 0 failures, 50 checks, 1 cal_fail case | clean-clone CI run at 57a1bfe, bench `logic` (model: sfs_ctrl around real-number block models in Icarus) |
| Enable to 10 ppm | 24.6 to 26.0 us | 30 us | bench `logic` (model; the model bench's word sweep is not built) |
| sfs_ctrl synthesis | 3189 cells, 51294 um2, no latch, lint clean | | `make lint`, `make synth` (typical 1.2 V Liberty) |

Jitter, phase noise, spurs and bandwidth have not been estimated yet. `doc/datasheet.md` has the block figures in full.

### Operating points

Every block is meant to reach its DC operating point from a plain op, with no held state, so that every bench starts from it. ngspice tries direct Newton, then dynamic gmin stepping, then true gmin and source stepping, and a set of blocks converges only when one rung suits every block in it. The blocks are therefore designed to converge by dynamic gmin. The divider's CML cells run from a rail mirrored from their bias, so they cannot latch before the bias exists, and a clock-absent detector clears every CMOS hold node while the oscillator is still. The detector's pump gate is held at VDDD by 10 kOhm, so the gmin steps cannot release the clears while the latches decide. cpf drives its preset switches and its non-overlap latch hard, and pfd and cpf give every node held only by leakage a DC path. The npn13G2 of the divider and the oscillator run with self-heating off, because the kit model's thermal node returns NaN in the gmin path. Every multi-block deck runs with the KLU solver, because Sparse met singular pivots in the last gmin step.

With the divider's collector resistor the whole top reaches its operating point by dynamic gmin at every corner (op bench in the clean-clone CI run at 57a1bfe: 50.32, 46.66 and 56.07 mW). The ten-cycle decks ramp the modulator's drivers and reset up over their first 1.5 ns, because a modulator clocked by div_clk and driving p during the op stopped gmin stepping at ss and ff. In two of the 30 pump samples (ss 3, ff 10) gmin and source stepping fail, and the operating point comes from ngspice's transient op, which the pump bench runs at a 5 ns step over 5 us.

### Settling run

The settling run joins transistor bgr, pfd and cpf with a phase-domain oscillator and divider, one element whose f(vtune) table is measured on the transistor oscillator in the same bench run, and the modulator co-simulated in Icarus. It starts from a plain op with cpf's preset on bgr's own vt_mid, closes the loop at the first suitable reference edge after 0.5 us with a 200 ps phase error, runs for the time at which model/loop.py has the pull-in and the step within 5 ppm (at most 8 us after closing), and reads lock from the element's phase over the last 1 us. In the clean-clone CI run at 57a1bfe it read 4.309 ppm at tt, 3.46 us after closing, in 1590 s of wall time on a loaded machine (139 accepted and 23 rejected points a reference cycle, 3.9 iterations a point, 2,445 equations), and at ss it pulled in 11.7 MHz and read 3.332 ppm in 2170 s. With the table of that run, bgr's vt_mid lies 0.02 MHz from the lock point at tt, so the tt run pulls in almost no frequency. With the integral pump's tail cut (`make loop-dead-pump`, on a copy of 682cb4e) the tt settling run read 40.72 ppm: the mean phase error over the lock window was 254.5 ps, and the output stayed 0.13 MHz off. Until Cs was reduced to 0.42 pF the loop's proportional path saw only 0.6 of its designed Icp Rsc, and the same run read 10.98 ppm (doc/failures.md). These figures come from the schematic.

The loop bench runs one ngspice at a time: step 1 (band survey and two f(vtune) tables), the ten cycles and the settling run took 12.2, 23.6 and 26.5 minutes at tt in that CI run, 62.2 minutes in all.

## Running it

Two commands do all the set-up on a fresh machine (Debian with the EDA tools and the IHP SG13G2 kit under `PDK_ROOT`, run as root):

```
make setup main     # the whole loop at typical on the default word (fcw 1677722, 3.2000008 GHz)
make setup test     # unit tests, then signoff run on each configuration in signoff/
```

`.ci/run` builds the netlists, lints and synthesises sfs_ctrl, runs the unit tests and then `signoff run` on each configuration in `signoff/`. The last whole run, on a clean clone of 57a1bfe with an empty HOME, took 6128 s (102 minutes) on 8 cores, above the 45-minute aim (`signoff/pending`, figure/ci_minutes). It ended SIGNOFF FAIL only because the vco bench stopped at ff with a time step too small in band 0. 872e49d runs that bench at a 7 ps largest step, and its runs at tt, ss and ff since meet every oscillator row, while every other failing item of that run is on `signoff/pending`. signoff schedules the vco bench (about 25 minutes a corner on the loaded machine) and the 30 pump samples (190 to 290 s each) first, so the loop bench started 20 minutes into the run and took 62 minutes at tt, 51 at ss and 80 at ff. The loop bench's limit is now 80 minutes a corner, so that the whole run ends within 120.

`make setup` installs make, python3-venv and pip from Debian, and numpy, scipy, matplotlib and pytest from PyPI into `build/venv`. `.ci/run` calls `make setup test`.

The project needs these tools on the machine: ngspice 45 with its XSPICE d_cosim and Icarus bridge, xschem, Icarus Verilog, Verilator, Yosys, the IHP SG13G2 kit, and `signoff`, the sign-off command. `signoff run signoff/subfracsyn.toml` runs every bench at the corners of the limits file and judges each figure. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on `signoff/pending`, which lists every figure not yet met and every part of the specification not built yet. `make test` prints that file at the end.

While designing, one bench runs at one corner with `make vco CORNER=tt` (also `pump`, `loop`, `op` and the block benches `bgr`, `pfd`, `pfd_slip`, `cpf`, `div` and `obuf`). `make logic` runs the logic bench, and `make lint` and `make synth` check and synthesise sfs_ctrl. `make loop-behav` closes the reference loop on behavioural blocks. `make loop-dead-pump` runs the loop bench at tt on a copy with a dead integral pump, which must miss lock, and `make pump-breakdown` breaks the static phase error down by the group of devices that carries mismatch. The schematics in `xschem/` and the decks in `benches/` are the sources and are edited directly.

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
