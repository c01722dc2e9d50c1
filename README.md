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

The loop reaches its operating point and locks on transistors at tt in the CI bench run, and the whole top reaches its DC operating point from a plain op at tt. At ss and ff the whole top, the oscillator bench in band 0 and a few pump mismatch samples still find no operating point (see below). Every figure in this table comes from the schematic unless it says otherwise, and nothing is drawn yet. `signoff/pending` lists every row that is not met.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Lock on transistors at tt | 2.268 ppm over the last 1 us | 10 ppm | CI run, bench `loop`, settling run (transistor bgr, pfd and cpf, phase-domain oscillator and divider fitted in the same run, band 3, lock point 1.522 V, 41.4 MHz/V) |
| Ten cycles on transistors at tt | counts equal to the moduli (count_error 0), correction ratio 0.7173, 52.58 mW, duty 45.82%, worst npn13G2 Vce 1.321 V | | CI run, bench `loop`, ten-cycle run of the whole top started in lock |
| Whole-top power at the operating point, tt | 50.29 mW (14.90 mA VDDA, 0.94 mA VDDD) | 35 to 90 mW | CI run, bench `op` (ss and ff: no operating point) |
| Static phase error, 10 mismatch samples | -14.2 to -50.4 ps at tt; 3 of 10 accepted at ss (-5.5 to -26.8 ps) and 6 of 10 at ff (-12.4 to -24.2 ps) | 15 ps | CI run, bench `pump` (the other samples failed the bench's settling check or, in one sample at ss and one at ff, the operating point) |
| Oscillator range, all bands | 3.0583 to 3.4504 GHz at ff; 2.995 to 3.408 GHz tt, 2.872 to 3.327 GHz ss | 3.12 to 3.28 GHz | ff: CI run, bench `vco`; tt and ss: the oscillator's own transient decks with a passive divider load, outside signoff |
| Least band overlap | 53.3% ff; 49.6% tt, 44.9% ss | 20% | as above |
| Local gain from 0.7 to 2.4 V | 40 to 52 MHz/V, within 15% of the band's mean in every band that holds 3.2 GHz | 15% | the oscillator's own decks at 4 ps, tt, ss, ff |
| Worst npn13G2 Vce, oscillator | 1.250 V ff; 1.091 V tt, 0.958 V ss | 1.4 V | as the range |
| Divider moduli 16 to 31 at 3.45 GHz, from the operating point | all right at tt, ss, ff | | `make div CORNER=X` |
| Worst npn13G2 Vce, divider | 1.253 V tt, 1.233 V ss, 1.279 V ff | 1.4 V | `make div CORNER=X` |
| Output duty into 100 fF, 3.0 to 3.45 GHz | 50.5 to 51.8% | 40 to 60% | `make obuf CORNER=X` |
| Pump unit-current reference, start to 1% | 0.185 us tt, 0.297 us ss | 0.5 us | `make cpf CORNER=X` (tt from the same deck with a 1e-12 S shunt, because the cpf bench alone has no tt operating point) |
| pfd reset width | 234.7 ps tt | | `make pfd CORNER=tt` |
| wide on a 4 ns lead and lag | set at tt, ss, ff | set | CI run, bench `pfd` (rows wide_lead, wide_lag) |
| Bandgap vbg | 1.2014 V tt, 1.1954 V ss, 1.2053 V ff | | `make bgr CORNER=X` |

Jitter, phase noise, spurs, bandwidth and lock time have not been estimated yet. `doc/datasheet.md` has the earlier block figures in full.

### Operating points

Every block is meant to reach its DC operating point from a plain op, with no held state, so that every bench starts from it. ngspice tries direct Newton, then dynamic gmin stepping, then true gmin and source stepping, and a set of blocks converges only when one rung suits every block in it. The blocks are therefore designed to converge by dynamic gmin. The divider's CML cells run from a rail mirrored from their bias, so they cannot latch before the bias exists, and a clock-absent detector clears every CMOS hold node while the oscillator is still. cpf drives its preset switches and its non-overlap latch hard, and pfd and cpf give every node held only by leakage a DC path. The npn13G2 of the divider and the oscillator run with self-heating off, because the kit model's thermal node returns NaN in the gmin path. Every multi-block deck runs with the KLU solver, because Sparse met singular pivots in the last gmin step.

In the CI run the whole top, the loop bench's oscillator decks and the settling run reached their operating points by dynamic gmin at tt, and so did the oscillator bench in every band at ff and the pump bench in 28 of 30 samples. The whole top at ss and ff stops at singular pivots in cpf, the oscillator bench at tt and ss fails in band 0 in the divider and obuf, and the divider alone converges only by source stepping at ss.

### Settling run

The settling run joins transistor bgr, pfd and cpf with a phase-domain oscillator and divider, one element whose f(vtune) table is measured on the transistor oscillator in the same bench run, and the modulator co-simulated in Icarus. It starts from a plain op with the preset at the lock voltage, closes the loop at the first suitable reference edge after 0.5 us with a 200 ps phase error, and reads lock from the element's phase over the last 1 us. In the CI run it reached its operating point by dynamic gmin in 2 s and ran 3.87 us in 1052 s of wall time on a loaded machine (139 accepted and 23 rejected points a reference cycle, 3.9 iterations a point, 2,448 equations); the same deck alone on a quieter machine took 739 s for 3.66 us. These figures come from the schematic.

## Running it

Two commands do all the set-up on a fresh machine (Debian with the EDA tools and the IHP SG13G2 kit under `PDK_ROOT`, run as root):

```
make setup main     # the whole loop at typical on the default word (fcw 1677722, 3.2000008 GHz)
make setup test     # unit tests, then signoff run on each configuration in signoff/
```

`.ci/run` builds the netlists, runs the unit tests and then `signoff run` on each configuration in `signoff/`. Its last whole run, on a clean clone with an empty HOME, took 2590 s (43.2 minutes) on 8 cores, while other simulations shared the machine, and ended SIGNOFF OPEN: 113 tests passed, and the rows lock_typical, power, wide_lead, wide_lag and wide_quiet passed; every other row is on `signoff/pending`. The loop bench took 1376 s at tt.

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
