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

The whole top reaches its DC operating point from a plain op at tt, ss and ff. In the settling run from the chip's own preset the loop pulls in the 10 to 12 MHz that separate vt_mid from the lock point in the run's own f(vtune) table, and locks within 10 ppm at tt, ss and ff. The ten reference cycles on transistors count right at every corner, and every oscillator and divider row holds at every corner. The static phase error misses its 15 ps at every corner. The control logic passes its own bench around real-number block models. Every figure in this table comes from the schematic unless it says model, and nothing is drawn yet. `signoff/pending` lists every row that is not met.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Lock on transistors from bgr's vt_mid | 2.159 ppm at tt, 5.152 ppm at ss and 5.972 ppm at ff over the last 1 us, after pulling in 11.8, 12.3 and 10.5 MHz by the run's own f(vtune) table; the 1 us windows that end in the last 1.5 us span 0.7 to 22.2, 0.2 to 14.2 and 0.2 to 17.5 ppm (pending figure/lock_wander) | 10 ppm | clean-clone CI run at 382ee86, bench `loop`, settling run (transistor bgr, pfd and cpf, phase-domain oscillator and divider fitted in the same run; tt band 3, lock point 1.307 V and 47.6 MHz/V in that fitted table, a seven-point staircase that reads low against points started from their own operating point) |
| Ten cycles on transistors | counts equal to the moduli at tt, ss and ff (count_error 0); correction ratio 0.8127, 0.5863 and 1.183; duty 46.09, 48.66 and 47.55%; worst npn13G2 Vce 1.307, 1.197 and 1.353 V; 52.61 mW at tt | 0.5 to 2, 40 to 60%, 1.4 V, 90 mW | clean-clone CI run at 382ee86, bench `loop`, ten-cycle run of the whole top started in lock |
| Whole-top power at the operating point | 50.24 mW tt, 46.60 mW ss, 55.96 mW ff | 35 to 90 mW | clean-clone CI run at 382ee86, bench `op` |
| Static phase error, 10 mismatch samples | -17.2 to -49.6 ps at tt, -7.6 to -59.5 ps at ss, -12.7 to -39.9 ps at ff, every sample read | 15 ps | clean-clone CI run at 382ee86, bench `pump` |
| Oscillator range, all bands | 2.9533 to 3.4588 GHz tt, 2.8228 to 3.3862 GHz ss, 3.0244 to 3.5115 GHz ff | 3.12 to 3.28 GHz, and 3% past both ends (3.029 and 3.378 GHz) | clean-clone CI run at 382ee86, bench `vco` (bgr, oscillator, divider and output buffer) |
| Least band overlap | 38.1% tt, 31.8% ss, 44.0% ff | 20% | as above |
| Local gain, each point from its own operating point | 48 to 71 MHz/V from vt_lo to vt_hi, within 8.6% (tt), 12.4% (ss) and 7.6% (ff) of its band's mean; at least 7.1, 1.0 and 14.1 MHz/V from 0.5 to 2.6 V | 15%, above 0 | as above |
| Worst npn13G2 Vce, oscillator | 1.245 V tt, 1.162 V ss, 1.325 V ff | 1.4 V | as above |
| Varactor oxide, gate to channel, vtune 0.05 to 3.0 V | 3.105 V tt, 2.911 V ss, 3.273 V ff | 3.3 V | as above, from the end of the oscillator's start on |
| Supply pushing, bands 0 and 7 at vtune 0.5 and 2.6 V | -24.1 and -17.9 MHz/V tt, -21.5 and -8.8 ss, -24.5 and -34.7 ff (within about 5 MHz/V) | | as above |
| Divider moduli 16 to 31 at 3.45 GHz, biased from bgr | all right at tt, ss, ff | | clean-clone CI run at 382ee86, bench `div` |
| Divider rest detector, 0.25 V a side from a gradual start | released after 34, 54 and 16 input cycles at tt, ss and ff, never taken back | 80 cycles | as above |
| Worst npn13G2 Vce, divider | 1.248 V tt, 1.224 V ss, 1.280 V ff | 1.4 V | `make div CORNER=X` at 77c8dd5 |
| Output duty into 100 fF, 3.0 to 3.45 GHz | 50.5 to 51.8% | 40 to 60% | `make obuf CORNER=X` |
| Pump unit-current reference, start to 1% | 0.185 us tt, 0.297 us ss, 0.329 us ff | 0.5 us | `make cpf CORNER=X` |
| pfd reset width, biased from bgr | 234.7 ps tt, 279.4 ps ss, 202.4 ps ff | | `make pfd CORNER=X` at 77c8dd5 |
| wide on a 4 ns lead and lag | set at tt, ss, ff | set | clean-clone CI run at 382ee86, bench `pfd` (rows wide_lead, wide_lag) |
| Bandgap vbg | 1.2014 V tt, 1.1954 V ss, 1.2053 V ff | | `make bgr CORNER=X` |
| Start-up from en, supplies ramped from zero, tank free | bgr within 1% after 0.42 us at ss and 0.31 us at tt; tank swing at 90% after 0.82 and 0.54 us; oscillator tail at 90% after 1.08 and 0.78 us (final value extrapolated); vtune averages within 3 and 11 mV of vt_mid but carries 104 mV of pump ripple at ss, and a bias line still moves at 1.25 us; ff not run | START 1.6 us | deck benches/startup.sp at aa26d6b run by ngspice on the deck signoff wrote, ss with the final read-out, tt with an earlier point-by-point read-out of the same simulation (schematic) |
| Logic bench | 606 checks, 0 failures, cal_fail caught in 4 cases, 0 outputs unknown after reset | 0 failures, 50 checks, 1 cal_fail case | clean-clone CI run at 382ee86, bench `logic` (model: sfs_ctrl around real-number block models in Icarus) |
| Enable to 10 ppm | 21.6 to 25.5 us | 30 us | `make logic` after START was cut to 1.6 us (model; the model bench's word sweep is not built) |
| sfs_ctrl synthesis | 3175 cells, 51329 um2, no latch, lint clean | | `make lint`, `make synth` (typical 1.2 V Liberty) in the CI run at 382ee86 |

Jitter, phase noise, spurs and bandwidth have not been estimated yet. `doc/datasheet.md` has the block figures in full.

### Operating points

Every block is meant to reach its DC operating point from a plain op, with no held state, so that every bench starts from it. ngspice tries direct Newton, then dynamic gmin stepping, then true gmin and source stepping, and a set of blocks converges only when one rung suits every block in it. The blocks are therefore designed to converge by dynamic gmin. The divider's CML cells run from a rail mirrored from their bias, so they cannot latch before the bias exists, and a clock-absent detector clears every CMOS hold node while the oscillator is still. The detector's pump gate is held at VDDD by 10 kOhm, so the gmin steps cannot release the clears while the latches decide. cpf drives its preset switches and its non-overlap latch hard, and pfd and cpf give every node held only by leakage a DC path. The npn13G2 of the divider and the oscillator run with self-heating off, because the kit model's thermal node returns NaN in the gmin path. Every multi-block deck runs with the KLU solver, because Sparse met singular pivots in the last gmin step.

The whole top reaches its operating point by dynamic gmin at every corner (op bench, 50.24, 46.60 and 55.96 mW at tt, ss and ff in the clean-clone CI run at 382ee86). The ten-cycle decks hold p at 0 through the op with the modulator's drivers on VDDD and its reset low for the first 1.5 ns. Their op was on a knife edge: every set-up tried with the default pivot threshold failed at one corner or another, with either solver, so they run KLU with pivots of at least 1% of their column (pivrel 1e-2) and converge by dynamic gmin at tt, ss and ff. Their 3.97 ps step divides none of the deck's source times, because a 4 ps step put a time point a few 1e-17 s short of a reference breakpoint at ff and the remainder step failed. In two of the 30 pump samples (ss 3, ff 10) gmin and source stepping fail, and the operating point comes from ngspice's transient op, which the pump bench runs at a 5 ns step over 5 us.

### Settling run

The settling run joins transistor bgr, pfd and cpf with a phase-domain oscillator and divider, one element whose f(vtune) table is measured on the transistor oscillator in the same bench run, and the modulator co-simulated in Icarus. It starts from a plain op with cpf's preset on bgr's own vt_mid, closes the loop at the first suitable reference edge after 0.5 us with a 200 ps phase error, runs for the time at which model/loop.py has the pull-in and the step within 2.5 ppm (at most 8 us after closing), and reads lock from the element's phase over the last 1 us. In the run's own f(vtune) table vt_mid lies 10 to 12 MHz from the lock point at every corner, so every run pulls in frequency. That table is a seven-point vtune staircase, which reads low against points started from their own operating point (doc/failures.md, Unsettled tuning points in the oscillator bench), so the oscillator itself starts further from the word than the run's table says. Its largest step is 50 ps, because a divider edge that comes before the reference edge has nothing to shorten the step ahead of it. At 100 ps such edges scattered by 13.3 ps rms and the last window read 11.37 ppm at ss and 10.6 ppm at ff, although vtune sat within 0.25 MHz of the lock point. At 50 ps they scatter by 3.4 ps rms, and the runs read 2.159, 5.152 and 5.972 ppm at tt, ss and ff (clean-clone CI run at 382ee86). The loop still settles with the filter zero's 1 us time constant and the output phase wanders by 5 to 8 ps over a quarter microsecond at ss and ff, so the 1 us windows that end in the last 1.5 us of the runs span 0.7 to 22.2 ppm at tt, 0.2 to 14.2 ppm at ss and 0.2 to 17.5 ppm at ff (work copies of the bench at 382ee86, pending figure/lock_wander). The settling run keeps icp at its reset code 24. Trimmed to the code that sfs_ctrl would set from the table (19 at tt, 16 at ss) it read 11.02 and 8.18 ppm at the 100 ps step, so the trim does not decide the figure. With the integral pump's tail cut (`make loop-dead-pump`, on a copy of c3fd8c9) the tt settling run read 31.08 ppm: the proportional path still pulled in 11.85 MHz by the run's table, but the mean phase error over the lock window was 267.5 ps. These figures come from the schematic.

The loop bench runs one ngspice at a time: step 1 (band survey and two f(vtune) tables), the ten cycles and the settling run. In the clean-clone CI run at 5d6f777 it took 33.4 minutes at tt (step 1 3.9, ten cycles 10.3, settling run 19.2), 31.9 at ss and 38.8 at ff (5.4, 12.8 and 20.6). signoff starts the benches in the order of the rows in the limits file, which lists the loop bench's rows first, so the loop bench starts at once and the vco bench and the 30 pump samples run beside it.

## Running it

Two commands do all the set-up on a fresh machine (Debian with the EDA tools and the IHP SG13G2 kit under `PDK_ROOT`, run as root):

```
make setup main     # the whole loop at typical on the default word (fcw 1677722, 3.2000008 GHz)
make setup test     # unit tests, then signoff run on each configuration in signoff/
```

`.ci/run` builds the netlists, lints and synthesises sfs_ctrl, runs the unit tests and then `signoff run` on each configuration in `signoff/`. The last whole run, on a clean clone of 5d6f777 with an empty HOME and `shared/` beside it, took 2394 s (40 minutes) on 8 cores and ended SIGNOFF OPEN (exit 0), 27 of 40 rows met: every failing item is on `signoff/pending`. The loop bench at ff, which started with signoff and took 38.8 minutes, set its length. Every worst, least and greatest figure in signoff's table of that run equals the run at 382ee86's; the middle corner's figures were not compared, because the run's build folder was emptied by a later signoff run before they were read. The aim is 30 minutes (`signoff/pending`, figure/ci_minutes).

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
