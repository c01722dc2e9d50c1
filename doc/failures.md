# Design failures

Each note gives what failed, its cause and the fix. They are kept so that the same slip is not made twice.

## bgr

- **Corner sections inside `.if`.** A unit deck that chose its corner with `.lib` lines inside `.if` loaded every section and kept the first definition. The unit benches now run through `signoff sim`, which supplies the corner's models.
- **Supply sensitivity.** Without cascodes vbg moved 48 mV/V, from the drain-voltage difference between the PMOS and NMOS branches. Resistor-biased low-voltage cascodes on both sides brought it to 3 to 6 mV/V at tt.
- **False operating point.** The bench's operating point failed gmin and source stepping because of its disabled and unpowered copies, and ngspice's fallback left a false state (vbg 1.74 V, ib 50 to 73 uA) that later sweeps inherited. The bench adds rshunt of 1 TOhm, gives the ramped supplies a DC value, runs the DC analyses first and starts the transient with uic.
- **Start-up released too early.** With en high through a 10 us supply ramp, the core crept at about 30% of its current for 25 us, because the start-up sensed a node that looked alive at low current. It now senses a mirrored unit current into 120 kOhm, which trips near 60%.
- **Start-up kick too strong.** A 0.5/1 um kick overshot the ladder to 3.09 V and took 1.2 us to settle. A weaker 0.3/4 um kick with the current sense, shorter mirrors and a 160 uA ladder settle in 0.5 to 0.7 us.
- **Mismatch.** The first core had sigma(vbg) of 46 mV, because the imbalance of the two PMOS branches appears as offset of the NMOS pair, 14.6 mV of vbg per mV. An 8-unit core, a pair four times larger and 0.15 V of degeneration on every mirror brought it to 9.7 mV.

## pfd

- **Switched starved source.** The PMOS current source of the reset delay was switched at its own source and kicked the shared bias gate up by 0.25 V, so the reset width grew to 1.33 ns. Every ramp source now stays on and steers its current between the ramp and ground, with MIM decoupling on the bias nodes.
- **Raw ramp as the reset.** The starved ramp fed straight into the output NAND gates started the reset before the set had finished, and up became a 0.14 V runt at tt, a dead zone. A trip inverter and a buffer square the ramp.
- **Deep stack on the sink.** A four-high stack pushed the sink out of saturation at ss and its switch-on kicked ib_pfd by 30 mV, so the width followed the logic speed (286 to 423 ps). A two-high stack on copy gates, with the idle current diverted to VDDD, holds the sink in saturation.
- **Logic delay in the width.** Gate delay in the reset loop set the width and spread it by 76 ps against a 60 ps window. Two matching inverters in the set path cancel the logic delay and cut the spread to about 35 ps.
- **Lost wide pulse.** The set pulse of wide, made from a slow ramp edge, was a 0.44 V runt that the clear pulse raced and beat for a 1.8 ns lead. The trip edge is squared, set wins over clear in the latch, and the clear is a 200 ps pulse.
- **Odd clear chain.** An odd-length inverter chain held the clear of wide for the whole half cycle while ref was high. The chain has four stages.
- **Bench control language.** In ngspice's control language `let x = a > b` redirects output, so comparisons use `gt` and `lt`. A test of `length(v) = 0` on a missing vector is false, so a failed measure passed silently until every check was written as `length(v) > 0` with an explicit failure otherwise.

## vco

- **Varactor body effect.** With the bulk of the sg13_hv_nmos varactors on VSS, the C-V transition moves from 0.75 V of gate-to-vtune at vtune 0.5 V to 1.2 V at 2.6 V, so the top segment would need a 3.5 V bias, above the oxide limit. Tying the bulk to vtune in an isolated p-well makes the C-V curve non-monotonic and Kvco negative at the top. The bulk stays on VSS, and Kvco is flat only to about 2.2 V in the first cut.
- **Amplitude at the hot corner.** With a 3.5 mA tail the output peak at ss in band 7 was 0.19 V, from the hot coil (Q 7.3) and the switch loss. The tail is 4.8 mA and the followers take 0.8 mA each instead of 1.0 mA.
- **Follower breakdown.** With their collectors on VDDA the output followers saw a Vbe plus the swing, about 1.45 V at ff. Their collectors sit on a rail 0.22 V below the centre tap, which gives 1.21 V at worst.
- **Frequency pulled by saturation.** The larger tail current pushed the core HBTs into saturation and pulled band 0 down by about 110 MHz. The fixed tank capacitor was cut from 0.855 pF to 0.807 pF to re-centre the bands.
- **Sub-cell symbols not found.** xschem did not find a bare `vco_bit.sym`, and the kit's xschemrc fails without PDK set. The symbols are referenced as `xschem/vco_*.sym`, and the netlist rule runs xschem from the repository root with PDK=ihp-sg13g2.
- **Slow bench.** The first vco bench started the bias in a 250 ns transient and stepped vtune every 40 ns, about 50 minutes a corner. en is now high from the operating point and a 10 fC kick starts the oscillator.

## div and obuf

- **2/3 cell logic.** The first latch arrangement of the 2/3 cell did not divide correctly. A search over four-latch structures in a small Python model of the chain found one that gives P = 16 + p from any start state.
- **Slow bias start.** About 190 tail-mirror units of 4/1 um took more than 40 ns to charge from 20 uA. Units of 2/0.5 um settle in about 6 ns.
- **Register race.** A modulus register clocked on the div_clk edge raced the cells' sampling windows, which span from 2 input cycles before to 5.5 after that edge, so p1 was lost at tt and p3 came a period late at ss. The register is clocked from the modulus output of cell 4, six input cycles before div_clk.
- **Clock-pair breakdown.** The idle side of the CML clock pair floated up and saw 1.53 to 1.58 V from collector to emitter. 47 kOhm bleeds and a 0.1 V higher clock bias hold it at 1.30 V at ff.
- **Output buffer duty.** A duty loop that averaged internal nodes read 44% at tt because the internal edges differ from the output's. Feeding back from clk_out reached 42% at ss, but the LV chain runs out of speed at 3.28 GHz.
- **Vectors lost between runs.** Vectors defined in ngspice's control section disappear after each tran, so the first fmax loop lost its results. The bench keeps results in `set` variables.

## cpf

- **Slow start of the unit-current reference.** A 1 uA servo charging 6 pF slewed at 0.17 V/us, so the reference took about 6 us to start. A degenerated 4 uA servo with a PI network (28 kOhm, 3 pF) starts it in well under the 2 us start-up budget.
- **Charge from the switch sources.** The PMOS steering switches run in triode, so their common source jumped by the 85 mV between the dump and the output at every switch and injected 1.8 fC a cycle, about 33 ps of phase error. An integrating replica loop holds the dump within 1 mV of the output.
- **Pump current 10% low.** The DAC and tail mirrors worked at different drain voltages. A vbg-biased cascode at matched density and 2 um length brought Icp within 2.6% of its design value at tt.
- **Pump reversal under a long imbalance.** With up on for 19% of every cycle and dn off, as in acquisition, the dump node could not be balanced and rose to about 2.2 V, where the gated-off PMOS to the output began to conduct and the integral path weakened or reversed. The loop slipped instead of locking in the first pump bench.
- **Wrong early/late read-out.** Reading vtune 3.5 ns after the pump pulse saw the opamp's lag and gave 9.5 and 1.6 mV/pC for early and late charge. The gains are read on the pump node at 3.5 ns and on vtune after 100 ns (ratio 1.004 at ss).

## Loop bench and modulator

- **Modulator clocked twice a cycle.** An adc_bridge with in_low below in_high passes through X, and Verilog takes both 0 to X and X to 1 as rising edges, so the co-simulated modulator stepped twice per div_clk cycle. Every bridge has in_low equal to in_high at vddd/2.
- **Modulator stuck at X.** rst_n rose before the first div_clk edge in co-simulation, so no reset edge was ever seen. The d_cosim shell loads the reset state at time zero and holds rst_n high.
- **Operating point per band.** Sweeping the bands with alter and tran redid the operating point for each band, and one did not converge. The band survey is one transient through all eight codes from a single operating point.
- **Parameter expressions split as nodes.** The bench's netlist parser split brace expressions such as `{ ( 2u + 5u ) * 2 }` into node names, so the end-of-run state measures failed. Brace and quote expressions are removed before splitting.
- **Slow settling run.** The cpf's HV MOS internal nodes force steps of about 30 ps everywhere, about 176 points a reference cycle. Gear integration made it worse (1152 against 882 points in a 40 ns window), and reltol of 3e-3 saved 35%.
