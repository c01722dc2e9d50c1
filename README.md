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

The loop is not yet locked on transistors: no settling run with transistor pfd, cpf and bgr has completed, because one takes 65 to 70 minutes a corner here (see below). Every figure in this table comes from the schematic unless it says otherwise; nothing is drawn yet. `signoff/pending` lists every row that is not met.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Lock of the behavioural reference loop | 0.7 ppm | 10 ppm | `make loop-behav` (behavioural pfd, pump and filter, phase-domain oscillator and divider, real modulator; model, not transistors) |
| Lock on transistors at tt | not measured | 10 ppm | bench `loop` (pending) |
| Oscillator range, all bands | 2.964 to 3.470 GHz at tt, 2.879 to 3.318 GHz at ss, 3.017 to 3.465 GHz at ff | 3.12 to 3.28 GHz | vco bench script with a divider stand-in, outside signoff |
| Least band overlap | 32.5% tt, 30.0% ss, 53.6% ff | 20% | vco bench script with a divider stand-in |
| Worst npn13G2 Vce, oscillator | 1.057 V tt, 0.954 V ss, 1.166 V ff | 1.4 V | vco bench script with a divider stand-in |
| Worst npn13G2 Vce, divider | 1.260 V tt, 1.270 V ss, 1.303 V ff | 1.4 V | `make div CORNER=X` |
| Divider moduli 16 to 31 at 3.45 GHz | all right at tt, ss, ff | | `make div CORNER=X` |
| Output duty into 100 fF, 3.0 to 3.45 GHz | 50.5 to 51.8% | 40 to 60% | `make obuf CORNER=X` |
| Static phase error | not settled (-85 ps tt, +211 ps ss after 0.8 us) | 15 ps | bench `pump` (pending) |
| Pump current at code 24, Icp Rsc | 194 uA, 2.093 V tt; 213 uA, 2.100 V ss | | `make cpf CORNER=X` |
| pfd reset width | 243 ps tt, 270 ps ss, 227 ps ff | | `make pfd CORNER=X` |
| wide on a 4 ns lead and lag | set at tt, ss, ff | set | `make pfd CORNER=X` (rows wide_lead, wide_lag) |
| Bandgap vbg | 1.2014 V tt, 1.1954 V ss, 1.2053 V ff | | `make bgr CORNER=X` |
| Sum of the blocks' power at tt | 51.5 mW | 90 mW | each block's own bench, not the loop |

The oscillator figures were taken with the 115 fF bank unit at tt and ff and the present 100 fF unit at ss. Jitter, phase noise, spurs, bandwidth and lock time have not been estimated yet. `doc/datasheet.md` has the block figures in full.

The settling run with transistor pfd, cpf and bgr needs 170 to 186 time points a reference cycle and 11 to 12 minutes a simulated microsecond on this machine, so a corner of the loop bench takes 65 to 70 minutes. A settling run with every block on transistors would need about seven times as many points and does not fit 30 minutes a corner.

## Running it

Two commands do all the set-up on a fresh machine (Debian with the EDA tools and the IHP SG13G2 kit under `PDK_ROOT`, run as root):

```
make setup main     # the whole loop at typical on the default word (fcw 1677722, 3.2000008 GHz)
make setup test     # unit tests, then signoff run on each configuration in signoff/
```

The last whole run of `.ci/run` on a clean clone with an empty HOME took 46 minutes on 8 cores and ended SIGNOFF OPEN: the rows wide_lead, wide_lag and wide_quiet passed at every corner, and every other row is on `signoff/pending`. In that run the loop bench stopped at its preset operating point at every corner and the vco bench at its operating point, because the divider has none.

`make setup` installs make, python3-venv and pip from Debian, and numpy, scipy, matplotlib and pytest from PyPI into `build/venv`. `.ci/run` calls `make setup test`.

The project needs these tools on the machine: ngspice 45 with its XSPICE d_cosim and Icarus bridge, xschem, Icarus Verilog, the IHP SG13G2 kit, and `signoff`, the sign-off command. `signoff run signoff/subfracsyn.toml` runs every bench at the corners of the limits file and judges each figure. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on `signoff/pending`, which lists every figure not yet met and every part of the specification not built yet. `make test` prints that file at the end.

While designing, one bench runs at one corner with `make vco CORNER=tt` (also `pump`, `loop` and the block benches `bgr`, `pfd`, `pfd_slip`, `cpf`, `div` and `obuf`). `make loop-behav` closes the reference loop on behavioural blocks. The schematics are drawn by the scripts in `xschem/draw` (`make schematics`), and the pfd and div benches are written by the scripts in `benches/gen` (`make benches`); tests check that the committed files are current.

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
