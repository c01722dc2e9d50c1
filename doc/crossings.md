# Crossings

The corners tt, ss and ff move process, supply, temperature and passives together. The specification's ranges also allow them to move apart, so we ran each block's shortest unit bench and the startup deck once at four crossings, outside CI. Every figure here comes from the schematic.

| Crossing | Devices | VDDA | VDDD | Temperature | Resistors, capacitors, bipolars |
|---|---|---|---|---|---|
| ss_cold | ss | 3.135 V | 1.14 V | -40 C | wcs |
| ff_hot_low | ff | 3.135 V | 1.14 V | 125 C | bcs |
| tt_wcs | tt | 3.3 V | 1.2 V | 27 C | wcs, bipolars typical |
| tt_bcs | tt | 3.3 V | 1.2 V | 27 C | bcs, bipolars typical |

signoff sets passives only by corner, so `make crossings` writes a copy of the configuration with these four corners to `build/crossings/subfracsyn.toml` and runs every bench at every crossing, one at a time:

```
signoff sim build/crossings/subfracsyn.toml BENCH --corner CROSSING --out build/crossings/BENCH-CROSSING -j 1
```

All blocks first ran at commit ab09aa5. By 7c6e03f the divider, the oscillator and the div, pfd and vco benches had changed, so div, pfd, vco and the startup deck ran again there, and vco once more at 59c348c, with the same command and the tt, ss and ff runs of the same benches beside them. bgr, cpf and obuf and their benches are the same at both commits. A figure holds when it stays inside the spread of tt, ss and ff, meets its row, or for start-up ends inside the 1.6 us of START.

## Results

| Block | Figure | Commit | tt / ss / ff | ss_cold | ff_hot_low | tt_wcs | tt_bcs |
|---|---|---|---|---|---|---|---|
| bgr | vbg | ab09aa5 | 1.2014 / 1.1954 / 1.2053 V | 1.1969 V | 1.2003 V | 1.1981 V | 1.2051 V |
| bgr | each bias current | ab09aa5 | 20.03 / 17.82 / 22.46 uA | 18.32 uA | 21.79 uA | 18.19 uA | 22.28 uA |
| bgr | en to 1% | ab09aa5 | 0.55 / 0.68 / 0.50 us | 0.57 us | 0.57 us | 0.58 us | 0.51 us |
| pfd | rows wide_lead, wide_lag, wide_quiet | 7c6e03f | met | met | met | met | met |
| pfd | reset width | 7c6e03f | 234.7 / 279.4 / 202.4 ps | 257.7 ps | 211.0 ps | 254.0 ps | 215.3 ps |
| pfd | worst gain error, 3 to 470 ps | 7c6e03f | 7.1 / 11.5 / 6.4% | **14.7%** | 7.2% | 5.8% | 9.1% |
| cpf | Icp at code 24 | ab09aa5 | 196.4 / 213.6 / 178.7 uA | 206.6 uA | 180.9 uA | **215.1 uA** | **177.5 uA** |
| cpf | Icp over Iu at code 24 (40 by design) | ab09aa5 | | **37.5** | 40.0 | 39.0 | 39.2 |
| cpf | unit-current reference, start to 1% | ab09aa5 | 0.185 / 0.297 / 0.329 us | 0.153 us | **0.681 us** | 0.329 us | 0.377 us |
| cpf | vtune after 1.4 us of 2 ns up pulses from vt_hi, and after 1.3 us of dn pulses from vt_lo | ab09aa5 | 0.09 to 2.96 / 0.14 to 2.90 / 0.05 to 3.00 V | 0.03 to 2.90 V | 0.04 to 2.91 V | 0.03 to 2.96 V | 0.03 to 2.95 V |
| cpf | worst preset error | ab09aa5 | | 3.5 mV | 2.5 mV | 2.8 mV | 2.8 mV |
| div | moduli 16 to 31 and 23/28, biased from bgr | 7c6e03f | all right | **held at rest** | all right | all right | all right |
| div | reference cycles to leave rest | 7c6e03f | 34 / 54 / 16 | | 62 | 33 | 35 |
| div | worst npn13G2 Vce | 7c6e03f | 1.248 / 1.224 / 1.280 V | | 1.196 V | 1.228 V | 1.276 V |
| obuf | duty at 3.0 to 3.45 GHz | ab09aa5 | 50.5 to 51.2 / 51.7 to 51.8 / 50.7 to 50.8% | 48.9 to 51.8% | 51.1 to 51.3% | 49.5 to 50.3% | 51.0 to 51.3% |
| vco | bench runs | 7c6e03f, 59c348c | tt runs at 7c6e03f | **no operating point** | **no operating point** | **no operating point** | **no operating point** |
| vco | range over all bands | ab09aa5 | 2.9925 to 3.3953 / 2.8698 to 3.3197 / 3.0600 to 3.4465 GHz | **no operating point** | 3.0955 to 3.5060 GHz | 2.8898 to 3.3012 GHz | 3.0958 to 3.4986 GHz |
| vco | least band overlap | ab09aa5 | 47.0 / 43.2 / 50.9% | | 56.7% | 41.8% | 52.5% |
| vco | worst npn13G2 Vce | ab09aa5 | 1.186 / 1.101 / 1.263 V | | 1.103 V | 1.184 V | 1.188 V |
| startup | en to bgr's outputs within 1% | both | 0.31 / 0.43 / 0.30 us | 0.32 us | 0.38 us | 0.33 us | 0.31 us |
| startup | en to vtune within 1% of vt_mid | both | 0.79 / 0.37 / 0.66 us | 1.08 us | 0.89 us | 0.89 us | 0.70 us |
| startup | en to the tank's tail current at 90% | both | 0.78 / 1.08 / 0.60 us | 0.81 us | 0.81 us | 0.88 us | 0.69 us |

Figures in bold break and the others hold. The startup figures at tt, ff, ff_hot_low, tt_wcs and tt_bcs come from the same deck at ab09aa5, and at ss and ss_cold it gave the same figures at both commits within 0.001 us.

## What breaks

- **div at ss_cold.** With bgr's 18.3 uA of ib_div the clock-absent detector never releases the rest offsets, and the bench stops ("rest offsets held after 12 ns"). At ss the same bench leaves rest after 54 reference cycles on 17.8 uA, so the cold crossing, not the current, holds it. At ab09aa5 the bench fed an ideal 20 uA and the divider gave no div_clk edge there either.
- **vco at every crossing, 7c6e03f and 59c348c.** The bench stops in band 0 at 0.5 V, where a deck loses its operating point (dynamic and true gmin, source stepping and the transient op fail, then a time step too small in npn13G2 xvco.xq1). At tt the bench runs at 7c6e03f (2.9533 to 3.4588 GHz). At ab09aa5 only ss_cold lost its operating point, so whether the oscillator itself fails at the other three is not known.
- **vco with a higher pivot threshold.** With pivots of at least 1% of their column (pivrel 1e-2, as the loop bench's ten-cycle decks now use) in a work copy of the vco bench at edc41ad, ss_cold passed band 0 at 0.5 V and stopped at a later band 0 deck, and ff_hot_low still stopped at band 0 at 0.5 V, with singular matrices named in the divider's nodes (`signoff sim build/crossings/subfracsyn.toml vco --corner X`). The vco bench was left as it is.
- **pfd gain error at ss_cold.** 14.7% near zero phase, 3.2 points worse than at ss.
- **cpf pump current with passives against devices.** Icp follows the MIM capacitors through Iu = vbg fref Cu / 8, so tt_wcs gives 215.1 uA and tt_bcs 177.5 uA, 0.7% beyond ss and ff on either side. Icp Rsc is a ratio of capacitors and does not move with it, except for the 0.3 pF of the pump's tail nodes beside Cs.
- **cpf current ratio at ss_cold.** Icp over Iu at code 24 is 37.5 against 40, 6.2% low, and code 63 gives 0.953 of its ideal ratio. The trim table sees this as a pump-current error.
- **cpf unit-current reference at ff_hot_low.** It takes 0.681 us to settle, twice as long as at any corner. It settles well inside START and BAND, before the loop closes.
- **vco range margin at ab09aa5.** range_low and range_high were met wherever the bench ran, but with less margin than the band plan's 3% at both ends. With wcs capacitors at tt the top of the range was 3.3012 GHz, 0.6% above 3.28 GHz and 18.5 MHz below ss, so the capacitors rather than the devices set the high end. With bcs capacitors, and at ff_hot_low, the bottom was 3.0958 and 3.0955 GHz, 0.8% below 3.12 GHz. The oscillator has been retuned for 3% since, and nothing at 7c6e03f shows whether the crossings now hold it.

The start-up figures all end inside START. The slowest is vtune at ss_cold, 1.08 us after en.

## Not run

No block was changed, and the failing cases were not diagnosed beyond the logs above. `make crossings` ends with an error while div and vco fail.
