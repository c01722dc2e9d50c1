# subfracsyn

subfracsyn is a fractional-N sampling-clock synthesizer IP for data converters on IHP SG13G2. It takes a 125 MHz reference and delivers 3.12 to 3.28 GHz in steps of 125 MHz / 2^16 (1907 Hz). The loop is a third-order type-II charge-pump loop with a bandwidth of 1 MHz. Its pump is a differential pump whose tail current is set by feedback for zero offset, and it feeds an opamp filter that integrates one pump current and adds a switched-capacitor first-order pole sampled at the reference rate. A second-order MASH 1-1 modulator sets the modulus of a chain of four divide-by-2/3 cells every reference cycle.

```
ref_in ──► pfd ──up/dn──► cpf ──vtune──► vco ◄── coil (pi model, Q 10)
            ▲                              │ divp/divn   │ outp/outn
            │                              ▼             ▼
            └──── div_clk ◄──────────── div            obuf ──► clk_out
                                            ▲ p[3:0]
     MASH 1-1 (SystemVerilog, on div_clk)          bgr: bandgap, bias currents, tuning presets
```

## Results

The loop is not yet locked on transistors in a bench run. bgr, pfd, obuf and the divider each reach their DC operating point from a plain op at tt, ss and ff, but cpf does not at ff, and no set of blocks that includes both the divider and the oscillator, or bgr, pfd and cpf together, reaches one at every corner (see below). Every figure in this table comes from the schematic unless it says otherwise, and nothing is drawn yet. `signoff/pending` lists every row that is not met.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Lock of the behavioural reference loop | 0.41 ppm | 10 ppm | `make loop-behav` (behavioural pfd, pump and filter, linear 45 MHz/V phase-domain oscillator and divider, co-simulated modulator; model, not transistors) |
| Lock on transistors at tt | not measured in a bench run | 10 ppm | bench `loop` (pending) |
| Oscillator range, all bands | 2.964 to 3.470 GHz at tt, 2.879 to 3.318 GHz at ss, 3.017 to 3.465 GHz at ff | 3.12 to 3.28 GHz | earlier vco bench script with a divider stand-in, outside signoff |
| Least band overlap | 32.5% tt, 30.0% ss, 53.6% ff | 20% | earlier vco bench script with a divider stand-in |
| Worst npn13G2 Vce, oscillator | 1.057 V tt, 0.954 V ss, 1.166 V ff | 1.4 V | earlier vco bench script with a divider stand-in |
| Divider moduli 16 to 31 at 3.45 GHz, from the operating point | all right at tt, ss, ff | | `make div CORNER=X` |
| Worst npn13G2 Vce, divider | 1.255 V tt, 1.187 V ss, 1.278 V ff | 1.4 V | `make div CORNER=X` |
| Output duty into 100 fF, 3.0 to 3.45 GHz | 50.5 to 51.8% | 40 to 60% | `make obuf CORNER=X` |
| Static phase error | not measured in a bench run | 15 ps | bench `pump` (pending) |
| Pump unit-current reference, start to 1% | 0.153 us tt, 0.137 us ss | 0.5 us | `make cpf CORNER=X` |
| Pump current at code 24, Icp Rsc | 195.3 uA, 2.091 V tt; 211.5 uA, 2.108 V ss | | `make cpf CORNER=X` |
| pfd reset width | 241.5 ps tt, 268.2 ps ss, 225.7 ps ff | | `make pfd CORNER=X` |
| wide on a 4 ns lead and lag | set at tt, ss, ff | set | `make pfd CORNER=X` (rows wide_lead, wide_lag) |
| Bandgap vbg | 1.2014 V tt, 1.1954 V ss, 1.2053 V ff | | `make bgr CORNER=X` |

The oscillator figures are from an earlier run with a divider stand-in, taken with the 115 fF bank unit at tt and ff and the present 100 fF unit at ss. Jitter, phase noise, spurs, bandwidth and lock time have not been estimated yet. `doc/datasheet.md` has the block figures in full.

### Operating points

Every leaf block is meant to reach its DC operating point from a plain op, with no held state, so that every bench starts from it. Today bgr, pfd and obuf do at tt, ss and ff, and so does the divider alone, by source or true gmin stepping, with self-heating off in its npn13G2 because the kit model's thermal node returns NaN in Newton's first steps. cpf converges by source stepping at tt and ss and not at ff, where the follower that drives vcmb has no well-defined DC solution (any small extra load on vcmb or vtune loses the op there, and with vcmb held the op converges). bgr with the oscillator converges only by dynamic gmin stepping, so no set that holds both the divider and the oscillator, or bgr, pfd and cpf together, converges at every corner, and the vco, pump, loop and op benches stop at their operating points. These runs were made with plain decks in the work folders and with `make BENCH CORNER=X`.

### Settling run

The settling run joins transistor bgr, pfd and cpf with a phase-domain oscillator and divider, one element whose f(vtune) table is measured on the transistor oscillator in the same bench run, and the modulator co-simulated in Icarus. It starts from a plain op with the preset at the lock voltage, closes the loop at the first suitable reference edge after 0.5 us with a 200 ps phase error, and reads lock from the element's phase over the last 1 us. The bench itself has not completed a run, because of the operating points above. One run outside the bench at tt, started from .nodeset values of a ramped-supply run and with a linear 45 MHz/V table, read 6.67 ppm after 3.75 us. It took 843 s on a shared machine, with 137 accepted and 23 rejected points a reference cycle, 4.0 iterations a point and 2,370 equations. These figures come from the schematic.

## Running it

Two commands do all the set-up on a fresh machine (Debian with the EDA tools and the IHP SG13G2 kit under `PDK_ROOT`, run as root):

```
make setup main     # the whole loop at typical on the default word (fcw 1677722, 3.2000008 GHz)
make setup test     # unit tests, then signoff run on each configuration in signoff/
```

`.ci/run` builds the netlists, runs the unit tests and then `signoff run` on each configuration in `signoff/`. Its last whole run, on a clean clone with an empty HOME, took 876 s (14.6 minutes) on 8 cores and ended SIGNOFF OPEN: 113 tests passed, the rows wide_lead, wide_lag and wide_quiet passed at every corner, and every other row is on `signoff/pending`. In that run the vco, loop and op benches stopped at their operating points at every corner. The pump bench reached an operating point only at ss, through ngspice's transient fallback, in 9 of 10 mismatch samples, and 4 of them passed its settling check with a static phase error of -10.2 to -29.5 ps.

`make setup` installs make, python3-venv and pip from Debian, and numpy, scipy, matplotlib and pytest from PyPI into `build/venv`. `.ci/run` calls `make setup test`.

The project needs these tools on the machine: ngspice 45 with its XSPICE d_cosim and Icarus bridge, xschem, Icarus Verilog, the IHP SG13G2 kit, and `signoff`, the sign-off command. `signoff run signoff/subfracsyn.toml` runs every bench at the corners of the limits file and judges each figure. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on `signoff/pending`, which lists every figure not yet met and every part of the specification not built yet. `make test` prints that file at the end.

While designing, one bench runs at one corner with `make vco CORNER=tt` (also `pump`, `loop`, `op` and the block benches `bgr`, `pfd`, `pfd_slip`, `cpf`, `div` and `obuf`). `make loop-behav` closes the reference loop on behavioural blocks. The schematics in `xschem/` and the decks in `benches/` are the sources and are edited directly.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf blocks as xschem schematics (bgr, pfd, cpf, vco, div, obuf) |
| spice/ | the coil's pi model and the top level that joins the blocks |
| rtl/ | the MASH 1-1 modulator |
| benches/ | ngspice decks and bench scripts |
| scripts/ | waveform measurements used by the benches |
| model/ | the loop's linear model |
| signoff/ | sign-off configuration, locked limits, pending list |
| doc/ | block interfaces, datasheet, design review, design failures |
| tests/ | unit tests; tests/cases holds inputs written here |
