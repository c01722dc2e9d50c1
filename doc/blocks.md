# Block interfaces

Every leaf block is an xschem schematic in `xschem/`, netlisted to `build/netlist/NAME.spice` as a subcircuit of the same name. The ports below are in subcircuit order. The coil model and the top level that joins the blocks are SPICE in `spice/`.

## Supplies and levels

| Net | Value | Notes |
|---|---|---|
| VDDA | 3.3 V ±5% (deck parameter `vdd`) | bgr, cpf, vco, div CML cells, obuf input stage |
| VDDD | 1.2 V ±5% (deck parameter `vddd`) | pfd, CMOS divider cells, obuf output, logic levels of every code input |
| VSS | 0 V | one ground for both supplies |

Every code input (en, band, icp, vt_sel, p) is a 1.2 V CMOS level from the logic. A block that needs the code on VDDA shifts the level itself. Every bias current (ib_*) is 20 uA sourced by bgr from VDDA into the consumer, which sinks it with a diode-connected NMOS to VSS (compliance 0.3 V to 2.5 V).

## bgr

Ports: `en vbg vcm vt_lo vt_mid vt_hi ib_pfd ib_opa ib_vco ib_var ib_div ib_buf VDDA VSS`

| Port | Dir | Value |
|---|---|---|
| en | in | 1.2 V logic, high enables every output |
| vbg | out | 1.2 V bandgap voltage, loaded by gates and up to 2 pF |
| vcm | out | 1.5 V, common mode of the pump outputs, loaded by gates |
| vt_lo, vt_mid, vt_hi | out | 0.9, 1.55 and 2.2 V tuning presets, loaded by gates and up to 2 pF |
| ib_pfd, ib_opa, ib_vco, ib_var, ib_div, ib_buf | out | 20 uA each, sourced |

## pfd

Ports: `ref fb ib_pfd up upb dn dnb wide VDDD VSS`

up is high while ref leads fb, dn while fb leads. Both pulses are always at least the reset width long, so there is no dead zone. wide is set when either pulse has lasted more than 1.5 ns from its own rising edge, and is held until the next rising edge of ref, so that the logic samples it on ref_clk in either direction of error.

## cpf

Ports: `up upb dn dnb ref icp0 icp1 icp2 icp3 icp4 icp5 vt_sel0 vt_sel1 vt_lo vt_mid vt_hi vcm vbg ib_opa vtune vt_low vt_high VDDA VDDD VSS`

| Port | Dir | Value |
|---|---|---|
| up, upb, dn, dnb | in | pfd outputs, 1.2 V |
| ref | in | 125 MHz reference, 1.2 V, clocks the switched-capacitor resistor and unit-current reference |
| icp[5:0] | in | pump current Icp = Iu (16 + icp), Iu = vbg fref Cu (about 5 uA), reset value 24 |
| vt_sel[1:0] | in | 0 closes the loop; 1, 2, 3 force vtune to vt_mid, vt_lo, vt_hi |
| vtune | out | 0.5 to 2.6 V usable at every corner, into the varactor load of vco |
| vt_low, vt_high | out | 1.2 V flags, vtune below 0.6 V or above 2.5 V |

Raising up raises vtune, which raises the oscillator frequency.

While the reference is stopped, a clock-absent detector forces the preset, ties the proportional node to vcm and holds the unit-current reference at its clocked value, so the block has a defined DC state and the reference settles within 0.15 us of the first clock edge. The pump stays biased in preset, so its replica trim is settled when the loop closes.

## vco

Ports: `vtune band0 band1 band2 en ib_vco ib_var lp ln lc divp divn outp outn VDDA VDDD VSS`

| Port | Dir | Value |
|---|---|---|
| vtune | in | 0.5 to 2.6 V, positive gain (frequency rises with vtune) |
| band[2:0] | in | 1.2 V code, band 0 is the highest frequency |
| lp, ln, lc | inout | coil ends and centre tap, to the pi model of `spice/coil.sp` |
| divp, divn | out | to the divider, emitter-follower outputs, common mode 2.0 to 2.5 V, at least 0.25 V peak each side at every corner |
| outp, outn | out | to obuf, same levels as divp and divn |

## div

Ports: `inp inn p0 p1 p2 p3 ib_div div_clk VDDA VDDD VSS`

Modulus P = 16 + p (P = 16 to 31), from two CML 2/3 cells on VDDA, a CML-to-CMOS converter and two CMOS 2/3 cells on VDDD. p changes within 2 ns after the rising edge of div_clk, and every cell samples its bit near the end of the next output cycle. div_clk is a 1.2 V CMOS clock loading the pfd input and the logic.

## obuf

Ports: `inp inn ib_buf clk_out VDDA VDDD VSS`

clk_out is a 1.2 V CMOS clock with a duty cycle of 40 to 60% into 100 fF.
