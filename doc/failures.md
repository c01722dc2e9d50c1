# Design failures

Each note gives what failed, its cause and the fix. They are kept so that the same slip is not made twice.

## bgr

- **Corner sections inside `.if`.** A unit deck that chose its corner with `.lib` lines inside `.if` loaded every section and kept the first definition. The unit benches now run through `signoff sim`, which supplies the corner's models.
- **Supply sensitivity.** Without cascodes vbg moved 48 mV/V, from the drain-voltage difference between the PMOS and NMOS branches. Resistor-biased low-voltage cascodes on both sides brought it to 3 to 6 mV/V at tt.
- **False operating point.** The bench's operating point failed gmin and source stepping because of its disabled and unpowered copies, and ngspice's fallback left a false state (vbg 1.74 V, ib 50 to 73 uA) that later sweeps inherited. The bench adds rshunt of 1 TOhm, gives the ramped supplies a DC value, runs the DC analyses first and starts the transient with uic.
- **Start-up released too early.** With en high through a 10 us supply ramp, the core crept at about 30% of its current for 25 us, because the start-up sensed a node that looked alive at low current. It now senses a mirrored unit current into 120 kOhm, which trips near 60%.
- **Start-up kick too strong.** A 0.5/1 um kick overshot the ladder to 3.09 V and took 1.2 us to settle. A weaker 0.3/4 um kick with the current sense, shorter mirrors and a 160 uA ladder settle in 0.5 to 0.7 us.
- **Mismatch.** The first core had sigma(vbg) of 46 mV, because the imbalance of the two PMOS branches appears as offset of the NMOS pair, 14.6 mV of vbg per mV. An 8-unit core, a pair four times larger and 0.15 V of degeneration on every mirror brought it to 9.7 mV.
- **Ramp copies that did not start empty.** The bench's ramped copies had supply sources with a DC value, so ngspice started them powered. One copy now runs the DC analyses and then three starts in turn, each after 4 us with en or the supply off, with no rshunt and no uic.
- **Start-up release fold under source stepping.** With VDDA and en scaled together at ff, the start-up kick lets go between 0.670 and 0.675 of the supply going up and comes back between 0.655 and 0.650 going down, so both states exist over that span and source stepping cannot pass the fold. The kick weakens as the core current rises, a positive feedback through the current sense. A weaker kick or an earlier release (R2 doubled) only moved the fold, so both were dropped. The fold lies on a second branch of the core with both pnps off, whose current rises with the supply (up to 2.31 V at tt and 2.71 V at ff with the kick held off). A 0.1 uA leak from vb only narrowed it, and a shorter R2 removed it but left the kick node 0.08 V above ground at ff. Nothing is changed, because every block set is meant to converge by dynamic gmin, where bgr has no fold, and with en low the bad branch is gone at full supply.

## pfd

- **Switched starved source.** The PMOS current source of the reset delay was switched at its own source and kicked the shared bias gate up by 0.25 V, so the reset width grew to 1.33 ns. Every ramp source now stays on and steers its current between the ramp and ground, with MIM decoupling on the bias nodes.
- **Raw ramp as the reset.** The starved ramp fed straight into the output NAND gates started the reset before the set had finished, and up became a 0.14 V runt at tt, a dead zone. A trip inverter and a buffer square the ramp.
- **Deep stack on the sink.** A four-high stack pushed the sink out of saturation at ss and its switch-on kicked ib_pfd by 30 mV, so the width followed the logic speed (286 to 423 ps). A two-high stack on copy gates, with the idle current diverted to VDDD, holds the sink in saturation.
- **Logic delay in the width.** Gate delay in the reset loop set the width and spread it by 76 ps against a 60 ps window. Two matching inverters in the set path cancel the logic delay and cut the spread to about 35 ps.
- **Lost wide pulse.** The set pulse of wide, made from a slow ramp edge, was a 0.44 V runt that the clear pulse raced and beat for a 1.8 ns lead. The trip edge is squared, set wins over clear in the latch, and the clear is a 200 ps pulse.
- **Odd clear chain.** An odd-length inverter chain held the clear of wide for the whole half cycle while ref was high. The chain has four stages.
- **Gain step near zero phase.** The lagging side's NAND3 and splitter were still settling (time constant about 80 ps) when the reset arrived, so its pulse ended about 3 ps early at tt and 17 ps at ss, a gain step between 10 and 100 ps of phase. Coupling through the input inverters was suspected, but the rise delays were flat within 1 ps and separate inverters changed the error by 0.07 ps. The set path was shortened, the NAND3 pull-down widened, and the reset now acts on the output drivers first.
- **Upsizing alone.** Wider output gates kept the reset-to-output delay near 147 ps at tt because their loads grew with them, so a settled output and a 200 to 260 ps reset could not both be had. Moving the reset onto the drivers did it.
- **Reset width against linearity.** A faster ramp gave a 180 ps reset but left only about 100 ps for the outputs to settle, and the error at 470 ps rose to 4 ps. At least about 170 ps must pass at tt between an output rising and the reset.
- **Bench control language.** In ngspice's control language `let x = a > b` redirects output, so comparisons use `gt` and `lt`. A test of `length(v) = 0` on a missing vector is false, so a failed measure passed silently until every check was written as `length(v) > 0` with an explicit failure otherwise.
- **Operating point on the reset loop's balance.** At ff the plain op landed at up = dn = 1.13 V with wide high, the unstable balance point of the reset loop. Weak keepers (0.15/2 um LV PMOS, about 1 uA) on upbi, dnbi and wqb define the rest state and move the reset width by 1.5 ps. A first 0.15/8 um version added enough gate load to move it by 4 ps.
- **Stack nodes held by leakage.** Four NAND stack nodes with both devices off at rest (dump_s1, n2_s1, m2_s1 and the node under wqb) sat at 1.6e9 to 1.8e10 Ohm, and the pump set folded in gmin stepping in 4 of 10 mismatch samples at tt. 0.15/5 um leakers with their gates on VDDD give them a DC path, and all 10 samples converged in the next CI run. The ramp node ramp_s1 stays unmended, because every leaker there widened the reset by 10 to 32%.

## vco

- **Varactor body effect.** With the bulk of the sg13_hv_nmos varactors on VSS, the C-V transition moves from 0.75 V of gate-to-vtune at vtune 0.5 V to 1.2 V at 2.6 V, so the top segment would need a 3.5 V bias, above the oxide limit. Tying the bulk to vtune in an isolated p-well makes the C-V curve non-monotonic and Kvco negative at the top. The bulk stays on VSS, and Kvco is flat only to about 2.2 V in the first cut.
- **Amplitude at the hot corner.** With a 3.5 mA tail the output peak at ss in band 7 was 0.19 V, from the hot coil (Q 7.3) and the switch loss. The tail is 4.8 mA and the followers take 0.8 mA each instead of 1.0 mA.
- **Follower breakdown.** With their collectors on VDDA the output followers saw a Vbe plus the swing, about 1.45 V at ff. Their collectors sit on a rail 0.22 V below the centre tap, which gives 1.21 V at worst.
- **Frequency pulled by saturation.** The larger tail current pushed the core HBTs into saturation and pulled band 0 down by about 110 MHz. The fixed tank capacitor was cut from 0.855 pF to 0.807 pF to re-centre the bands.
- **Sub-cell symbols not found.** xschem did not find a bare `vco_bit.sym`, and the kit's xschemrc fails without PDK set. The symbols are referenced as `xschem/vco_*.sym`, and the netlist rule runs xschem from the repository root with PDK=ihp-sg13g2.
- **Slow bench.** The first vco bench started the bias in a 250 ns transient and stepped vtune every 40 ns, about 50 minutes a corner. en is now high from the operating point and a 10 fC kick starts the oscillator.

- **Varactor oxide at ff.** The current-fed bias ladder's top tap came out 13% high at ff (2.78 V), and with about 0.6 V of gate swing the varactor saw 3.40 V from gate to bulk. A divider from VDDA with a 2.45 V top tap gives 3.15 V at ff, at the cost of moving the Kvco knee down to 1.4 to 1.7 V.
- **Time step too small at cold.** The fast-cold run stopped exactly at a breakpoint of the piecewise-linear vtune steps, in a core npn13G2's self-heating node. Gear integration ran but read 2.3% low in frequency. The bench drives vtune with smooth steps that have no breakpoints.
- **Tail current and temperature.** The tail mirrored from bgr rose only 9% from cold to hot, because the bgr current falls with temperature and the mirror's gate voltage takes part of the change. A lower tail raised the frequency by up to 7% and put the low end of the range at ff at risk, so the tail stays near 4.8 mA.
- **Band overlap at ss.** The lower varactor taps shrank Kvco at ss and the overlap fell to 16.8%. A 100 fF bank unit in place of 115 fF gives 30% at ss.
- **Gain collapse above 1.9 V.** Each NMOS segment switched near its tap less the threshold at the vtune level, so the five knees lay at vtune 0.4 to 1.55 V (measured with a 3.2 GHz C-V sweep of one segment) and the local gain fell to about 5 MHz/V above 1.9 V. The segments are now sg13_hv_pmos with the gate on vtune, the channel on the AC-coupled tap and the well on VDDA, so each knee sits at the tap less |Vth| and the taps (1.65 to 3.20 V) spread the knees over 0.5 to 2.6 V. A plain flip of the NMOS would have reversed the sign of the gain.
- **Narrow varactor fingers.** 32 um in 16 fingers of 2 um gave a Q of 5 to 6 at 3.2 GHz, because the model sends the channel charge through a well resistance that grows as the fingers narrow. 25.5 um in 4 fingers of 6.4 um keeps the tank swing of the NMOS design.
- **Gain read with coarse steps.** An 8 ps time step scatters the local gain by about 5 MHz/V a 0.1 V step, and 2.5 ns a vtune step does not let the biased channel nodes (8 kOhm, 0.4 pF) settle. The flatness was judged with 4 ps and 5 ns steps.
- **Oxide below the usable range at ff.** With the channel on a tap of up to 3.2 V, the top segment sees 3.23 V across its oxide at vtune 0.5 V at ff and more than 3.3 V below about 0.4 V. It stays listed until vtune is held above 0.4 V or the top tap comes down.
- **Level shifters held up by their loads only.** The high side of each band and enable shifter is held by a 0.5/1 um PMOS, which reaches only about 1.3 V against the 6e-6 S of a dynamic gmin step at ss. The shifter outputs then sit at their thresholds while the divider wakes, and the loop bench's survey at ss folds there. A 1/0.5 um load with 8 um pull-downs resolved the shifters but moved the fold into the divider, and with a stronger divider rest driver as well the fold moved to the whole top at ss, so neither is in.
- **Oxide read during the bench's start.** The oscillator bench read 3.99 V from a varactor gate to its well and 4.26 V to its channel at ff. Both came from the first nanosecond, in which the kick start at vtune 0.5 V pulls vtune through its 1 kOhm source to about -0.35 V. The product starts its oscillator with vtune preset to vt_mid, so the bench reads the oxide from the end of the start (8 ns) on, which gives 3.01 V and 3.24 V at ff. The whole run, start included, is still printed beside them (3.65 V and 3.88 V at tt, bench run of the schematic) and judged by no row.
- **Self-heating in Newton's first steps.** The thermal limiter of the core's npn13G2 returns NaN in direct Newton and in source stepping at ss. Dynamic gmin stepping is unaffected, so self-heating stays on in the oscillator.
- **Level shifters stop direct Newton.** The cross-coupled band and enable shifters stop direct Newton at tt, while the core alone converges directly. An imbalance of 0.6 um on one PMOS made it worse. Their inputs define their state, and dynamic gmin converges at every corner.

- **Stepped tuning read low.** A vtune step leaves the vk ladder moving for 15 to 20 ns, so points read 2.5 ns after a step came out 4 to 7 MHz low and band 3 spread 28% at tt. Each tuning point now runs in its own deck from its own operating point (2.9% at tt on the old taps, vco bench run b3_tt).
- **Several points in one ngspice process.** An operating point searched from the end of the previous transient failed in the divider, and the next run landed in a state drawing 15.6 mA instead of 8.3 mA, with `reset` no help. One deck a point.
- **Oxide at the rails.** At ff with vtune at 0.05 V the taps vk5 and vk4 (3.32 and 2.99 V) gave 3.69 and 3.36 V from gate to channel. The top tap is now 2.79 V and carries two segments, which gives 3.27 V at ff.
- **Lowering every tap tilted the gain.** Lower taps alone gave 59 against 37 MHz/V, a 23% spread (band 3, tt, own decks). Two segments on the top taps with taps at 1.65, 2.11, 2.37 and 2.79 V keep it within 15%.
- **Range margin short.** ss reached only 3.32 GHz and ff came down only to 3.06 GHz. A switched extension on each bank bit makes the steps about 30% larger, and the fixed tank capacitor falls to 0.81 pF.
- **Window opened too early.** A 3 ns start read band 7 at 0.5 V 2.8 MHz high at ff. Points are read from 3.5 ns.
- **Two segments on one tap node.** With x33 and x34 both on vk5 the whole top found no operating point at ff (NaN in the first Newton step, op bench), and the loop bench's alignment deck at ss none either. x33 sits on its own node vk4 again, one rppd square (0.26 kOhm) below vk5 and with its 0.5 pF, and the op bench then reaches 55.96, 50.24 and 46.60 mW at ff, tt and ss.
- **Top of the range at ss.** The taps follow VDDA, so at ss the top segment is depleted by 2.4 V and the gain from 2.4 to 2.6 V is only 0.6 to 4.3 MHz/V. A higher top tap would break the oxide limit at ff. Not mended.

## div and obuf

- **2/3 cell logic.** The first latch arrangement of the 2/3 cell did not divide correctly. A search over four-latch structures in a small Python model of the chain found one that gives P = 16 + p from any start state.
- **Slow bias start.** About 190 tail-mirror units of 4/1 um took more than 40 ns to charge from 20 uA. Units of 2/0.5 um settle in about 6 ns.
- **Register race.** A modulus register clocked on the div_clk edge raced the cells' sampling windows, which span from 2 input cycles before to 5.5 after that edge, so p1 was lost at tt and p3 came a period late at ss. The register is clocked from the modulus output of cell 4, six input cycles before div_clk.
- **Clock-pair breakdown.** The idle side of the CML clock pair floated up and saw 1.53 to 1.58 V from collector to emitter. 47 kOhm bleeds and a 0.1 V higher clock bias hold it at 1.30 V at ff.
- **Output buffer duty.** A duty loop that averaged internal nodes read 44% at tt because the internal edges differ from the output's. Feeding back from clk_out reached 42% at ss, but the LV chain runs out of speed at 3.28 GHz.
- **Output buffer limit cycle at ss.** A 2/4.5 um input inverter driving two loads from a 0.6 Vpp input could not swing fully at ss, and the duty loop flipped clk_out between stuck high and stuck low. An HV differential input stage with 1 kOhm loads, a 4/9 um input inverter into an equal stage and a slower loop (2.5 uA amplifier, 4 pF) hold 49 to 52% at every corner.
- **Converter offset broke the count.** The CML-to-CMOS converter inputs were biased 29 mV apart to give the CMOS half a defined DC state. That made the clock 41/59 and moved the modulus input of cell 3 into cell 2 by about 100 ps, so cell 1 missed it and P = 28 counted as 29. The converter is biased at its replica's trip point with no offset.
- **Slow converter bias.** A 100 kOhm bias feed took about 40 ns to settle after a cold start, and P = 17 to 19 counted wrong. A 20 kOhm feed from the replica settles in about 2 ns.
- **Figure names with a dot.** The sign-off command did not read figure names such as `duty_pct_3.12`. Names carry the frequency in MHz (`duty_pct_3120`).
- **Vectors lost between runs.** Vectors defined in ngspice's control section disappear after each tran, so the first fmax loop lost its results. The bench keeps results in `set` variables.

- **Divider operating point, first attempts.** The div found no operating point at tt or ss. The npn13G2 thermal node received NaN in Newton's first steps, and with self-heating off the div converged only by source stepping while the oscillator needed gmin stepping, so the two found no common method. Bleeds on the bias diode, clock offsets of 40 and 100 mV, converter leaks and latch leaks did not help on their own. The current-fed bias diode M1 threw ib_div to tens of volts in the first Newton step.
- **Converter rests at its midpoint.** The CML-to-CMOS converter's weak cross-coupling has less than unity loop gain at DC, so its operating point sits at the symmetric midpoint (0.79 V on both sides at tt). A leak strong enough to resolve it (about 60 uA) would spoil the edges.
- **Bias diode fed from an ideal current.** With nothing but the diode-connected M1 on ib_div, Newton's first step threw ib_div to about 1e5 V and then NaN. A 1 MOhm rhigh across the diode bounds the step, and M1 is 4% narrower to give back the 0.9 uA that it takes.
- **Diode stack across VDDA.** Q1 was the device in trouble in every failed operating point, and the div bench found none at ff. R1 now drops 0.15 V above Q1 and Q2, so no junction sits straight across the rail.
- **Clock offset on the second cell.** A 50 mV clock offset on cell 2 lost its swallow at ff (P = 19, 23, 27 and 31 counted two low). Only cell 1 has the offset.
- **Weak pull on the converter.** A 0.15/5 um PMOS pull on the converter node broke source stepping and was dropped.
- **Self-heating in the divider.** With every circuit change above, the divider still found no operating point with self-heating on. Its npn13G2 carry selft=0, passed through the kit symbol's Nx field. With the divider started from held states in a test deck, self-heating on against off moved the oscillator by under 0.1 MHz and its swing by under 0.1 mV at tt and ss.
- **Short 4 GHz window.** From an operating-point start the third output edge at ss and ff fell after the 21 to 32 ns window. The window runs to 36 ns.
- **Gmin stepping with milliamp tails.** Dynamic gmin starts with 1 mS from every node to ground. That pulls ib_div and the clock bias to zero, and the shunts on the latch emitters then carry 0.5 to 1.5 mA each and act as tails. Every hold pair becomes a strong latch and flips as its inputs move, at 4.0e-4 to 1e-4 S, so the divider fails the rung that every other block passes. Load imbalance and weak lifts are far too small against those currents.
- **Converter at its midpoint.** With a balanced clock at DC, the CML-to-CMOS converter rests at 0.79 V on both outputs at tt, so cell 3 is clocked half-on and its latches, rck and the register flip at low gmin.
- **CML rail from VDDA.** A 100 Ohm rail under the CML loads let the CML half alone pass dynamic gmin at tt and ss, but it cost 0.37 V of headroom and the CMOS half still flipped, so it was dropped. A rail from a 1:20 PMOS mirror of the bias costs 0.14 to 0.19 V and keeps the CML from latching before its bias exists. With mirror ratios of 50 or 125 the shunt current at the mirror gate kept the CML alive and cell 2 folded at ss.
- **CML woke before the converter.** The converter settles only near 3e-6 S, because gmin loads its 20 kOhm feed, and the CML woke at the same time and folded. Gating the rail's reference from the converter's state fixed the order, but a 2 um switch in the reference's source starved the rail to 2.39 V and lifted vce_max to 1.67 V; a 20 um low-voltage switch does not.
- **Rest offsets.** A converter offset that is always on breaks the count, and 5 mV does not define its state (about 4 of DC gain a stage), so the rest offsets are switched by a clock-absent detector. An offset on the wrong side woke cell 3 in the wrong clock phase and folded at ss.
- **Rest state that never releases.** At ff the converter is a DC latch with more than 75 mV of hysteresis. Held by the 55 mV rest offset, it never toggles, so a detector clocked from it never releases and the divider never starts.
- **Cell 4 clock reversal.** The holding node of cell 3 wakes after its own inverters, so ck4 and ck4b briefly reverse while the CMOS half wakes, which folds the path in cell 4.
- **Rest detector that the rest state could stop.** A detector clocked from the converter's output never saw an edge at ff, where the converter held its rest offset. The detector now hears a copy of the converter's input stage on cva through a 20 fF kick capacitor, which passes no DC, and strong clears gated by its output give every CMOS hold latch a single DC state.
- **Half-settled latch after large gmin steps.** With only weak pull-downs, cell 3's hold latch ended at its balance point (0.66 V) at ff and cell 4's at 0.62 V at tt. The gated clears fixed both.
- **Divider at ss.** The divider bench still reaches its operating point at ss only by source stepping, cause not found; a 70 mV gated offset on ck1n did not help.
- **Oscillator self-heating in the joint path.** With the new divider, bgr, vco, div and obuf failed every rung at ss and most of ff with NaN from the core's thermal limiter, and the whole top failed at tt for the same reason. With selft=0 on the oscillator's npn13G2 the whole top converges by dynamic gmin at tt.
- **Rest detector released by the gmin steps.** The detector's pump gate pg was held at VDDD by 100 kOhm alone, so near 1e-5 S the gmin steps pulled it to 0.2 to 0.6 V. The detector then read a running clock and dropped the rest clears while the CMOS latches were still deciding, and the whole top folded in the divider at ss (1.09e-5 S) and ff (3.8e-6 S). 10 kOhm holds pg. With the 20 fF kick that left 0.26 ns pulses, too short to release the detector, so the kick is 200 fF behind a 2/4 um square-up.

## cpf

- **Slow start of the unit-current reference.** A 1 uA servo charging 6 pF slewed at 0.17 V/us, so the reference took about 6 us to start. A degenerated 4 uA servo with a PI network (28 kOhm, 3 pF) starts it in well under the 2 us start-up budget.
- **Charge from the switch sources.** The PMOS steering switches run in triode, so their common source jumped by the 85 mV between the dump and the output at every switch and injected 1.8 fC a cycle, about 33 ps of phase error. An integrating replica loop holds the dump within 1 mV of the output.
- **Pump current 10% low.** The DAC and tail mirrors worked at different drain voltages. A vbg-biased cascode at matched density and 2 um length brought Icp within 2.6% of its design value at tt.
- **Pump reversal under a long imbalance.** With up on for 19% of every cycle and dn off, as in acquisition, the dump node could not be balanced and rose to about 2.2 V, where the gated-off PMOS to the output began to conduct and the integral path weakened or reversed. The loop slipped instead of locking in the first pump bench.
- **Wrong early/late read-out.** Reading vtune 3.5 ns after the pump pulse saw the opamp's lag and gave 9.5 and 1.6 mV/pC for early and late charge. The gains are read on the pump node at 3.5 ns and on vtune after 100 ns (ratio 1.004 at ss).

- **Dump node under imbalance, second look.** Each dump had its own replica loop, which cannot balance a non-zero average duty. Both pumps now dump into a two-stage follower of vcm, and a separate replica branch with both switches on is servoed onto it, trimming both pumps' tails in a 4:1 ratio.
- **NMOS steering starved its tail.** With complementary 1.2 V gates crossing near mid-rail and an HV threshold near 0.7 V, the tail left saturation at every edge, worth -195 ps on the integral path and +259 ps on the proportional path with 160 um switches. 40 um switches and drivers whose NMOS gates rise about ten times faster than they fall brought it within 16 ps at tt and ss with ideal pulses.
- **Complement lag as pulse-width error.** A lag of upb and dnb behind up and dn widened the NMOS pair's pulse and narrowed the PMOS pair's. The PMOS gates are driven from the opposite input through one more inversion (-4.9 ps with a 50 ps skew). With the real pfd the integral pump still gives a net charge worth -77 ps a cycle at zero phase, cause not found yet.
- **Feedback edges stepped over.** The behavioural feedback edge of the pump bench fell between large time steps and moved by up to 100 ps. Breakpoint pulses every 50 ps around each reference edge hold it.
- **Measures run twice.** `.meas param` lines failed when the deck also had a control block with `run`, because the measures ran twice. The decks have no control block.
- **No operating point at ff.** The unit-current servo has no DC path until Cref switches, so the operating point at ff gave NaN. `.nodeset` values from the tt operating point start it. The ff transients still stop with a time step too small at vbg.

- **Open-loop pump bench, largest step.** With a 1 ns or 100 ps largest step the net charge a cycle at zero offset was off by up to 0.6 fC (about 10 ps), and at 50 ps it moved with reltol and trtol. A 25 ps largest step agrees with 20 ps at reltol 2e-4 within 0.05 fC.
- **Settling after an offset step.** The pump node cp settles through the switched-capacitor resistor and the trim loop with a time constant of about 8 cycles, so the first cycles after each offset read up to 0.5 fC low. The bench leaves out 6 cycles and fits the next 8, and refuses a run whose two halves drift apart by more than 2 ps.
- **Refused samples at ss and ff.** With 14 cycles an offset, 7 of the 10 samples at ss and 3 at ff still drifted by 2.1 to 4.7 ps between the two halves of the read window and were refused. 20 cycles an offset leave 12 to settle, and the worst samples then drifted by 1.3 ps (ss sample 6) and 0.3 ps (ff sample 6).
- **Breakpoint windows.** A 200 ps step with a 25 to 50 ps breakpoint grid over the pump pulses was off by 0.2 to 0.4 fC and saved only 11 to 35%, so the bench keeps a plain 25 ps largest step.
- **cp starts away from vcmb.** The proportional node cp has no DC path through the switched-capacitor resistor, so it starts at 1.107 V against 1.50 V and relaxes with Rsc (C1 + C2), about 0.31 us, during the preset. vtune followed it after closing, a 460 to 500 ps phase excursion in the settling run.
- **Unit-current servo with no DC path.** The servo's gate vgp is only defined once Cref switches, so the static operating point put it at 3.27 V and the reference took 1.2 us to start. A bleed from scx to vbg was exact but left vgp near MPREF's threshold, with the pump dead at DC. A clock-absent detector (run, runb) now closes a resistor of about 1/(fref Cref) from scx to VSS only while the reference is stopped, so the operating point sits at the clocked value (vgp 2.342 V at the op against 2.338 V clocked at tt) and the reference settles in 0.15 us.
- **No DC state for cp and the integrator.** cp sees the switched-capacitor resistor and the loop integrator sees C1, so neither has a DC path. While the reference is stopped, cp is tied to vcmb and the preset is forced.
- **Pump kill in preset.** Turning the pump off in preset left the replica trim servo and the pump tails with no DC state. The pump now stays biased in preset, which costs about 4 mW on VDDA and leaves the trim settled when the loop closes.
- **Loosened tolerances.** The cpf bench's reltol of 2e-3 and trtol of 15 stopped with a time step too small at 0.56 us at ss and 1.02 us at tt. The bench runs at default tolerances.
- **Operating point still open.** cpf alone converges only by source stepping at tt and ss and not at ff, and bgr, pfd and cpf together fail at every corner. Source stepping stops at 0.18 to 0.31 of the supply in the cross-coupled level shifters, the p1/p2 latch and the flag comparators, and a uic start showed internal bulk nodes of HV PMOS models at 26 to 50 V.
- **Time step too small in the cpf bench.** The cpf bench stopped with a time step too small about 0.5 to 0.9 ns after a reference edge, at 8.19 us at ff and at 0.24 us or 0.89 us at tt, naming vbg or vcm while no node moved fast. The solver had taken steps of 180 to 250 ps across the edge of the reference level shifter and the non-overlap latch, after which no step size converged. Five `.meas ... find par(...)` lines, which ngspice solves as behavioural sources with the circuit, moved the stop but were not the cause. The differences are now taken from plain find measures, the largest step is 100 ps, and the bench runs with KLU, because with Sparse its tt operating point failed in the last gmin step.
- **vcm follower on a knife edge at ff.** The ff operating point of cpf was first blamed on the vt_low and vt_high comparators, because cpf converged without them. A 100 MOhm resistor on vtune or vcmb, or two resistors touching no cpf node, loses it just as well, and a simpler comparator with no latch did not help. With vcmb held by a source in place of the follower's output stage, cpf converges at ff, so the follower that drives vcmb is the weak spot and is still to be mended.
- **Preset switches half on in gmin stepping.** The preset level shifter's 0.6/1 um pull-up held pre_h near 1.2 V while the stepping conductance was large. All six transmission gates then conducted, which closed a positive loop from vtune through the opamp's inputs and folded the path at 6.5e-6 S. pre_h and pre_hb are now driven by an inverter pair from the shifter.
- **Non-overlap latch at mid-rail.** Driven by the raw rhb at about 1.5 V during stepping, the p1/p2 latch sat symmetric and folded at 9e-6 S. A full-swing inverse of rh now drives it.
- **Nodes held by leakage.** Between the two series PMOS of each NOR (NP1_x, NP2_x) and under the preset shifter (lsp_s), nodes were held only by leakage and moved by up to 2.7 V between gmin 1e-12 and 1e-15. Long leakers tie them to a driven node.
- **Sparse pivots.** With the Sparse solver the settling set and cpf alone failed in the last gmin step with singular pivots at rppd ladder nodes, and the outcome changed with node order. KLU converges on the same decks, so every multi-block deck runs with KLU.

- **Pump samples without an operating point, third attempt.** ss sample 3 and ff sample 10 still fold near 5e-6 to 8e-6 S. At the fold the trim servo's output ptrim and the unit-current servo's gate vgp are starved by the gmin of the many gates they drive (4.6 uA and 3.8 uA tails), vcmb sits 0.4 V above vcm with the follower's mirror nearly off, and a positive loop runs from ptrim through the dump trims into vcmb. Moving the trim servo's input to vcm, stronger servo tails, stronger pfd keepers, inverter pairs after the select shifters and a clock-absent clear in the pfd each passed some of the 30 samples and lost others. The result also depends on the gmin step factor (28, 26 and 24 of 30 pass at factors 10, 5 and 3 with the present schematics), so the DAC reference chain (vgp to dref), the trim servo's output and the thinly fed bias nets need a state of their own during the homotopy, which is a redesign.

- **Pump bench numerics.** A 25 ps largest step at default truncation tolerances misread the charge a cycle by up to 0.41 fC against a 10 ps run at reltol 1e-4 (about 2 ps of spe at tt). A 100 ps step was off by 0.98 fC and no cheaper. chgtol 1e-16 and trtol 4 with a 200 ps largest step agree within 0.03 fC, at about 1.6 times the iterations a cycle.
- **cp after an offset step.** C2 settles through the switched-capacitor resistor with an 8.6-cycle time constant. A boost cycle that moves div_clk C2/Cs times the step for one cycle settles it at once at tt; at ss about 30% of the step is left above -30 ps, where the proportional pump's up and down currents differ.
- **Pump start-up sets the bench's cost.** After the operating point the unit-current reference node scx drops 60 to 90 mV while the clock-absent detector releases, and the replica servo rings with a period of about 46 cycles at tt, 60 at ss and 36 at ff. It settles after 60 to 75 cycles at tt and ff and after more than 100 at ss, so a sample cannot cost much under 300 s of CPU without reading an unsettled pump, and the shortened bench refuses some samples as still drifting. Not mended in the circuit yet.
- **Replica servo rang for about 100 cycles.** Its zero (RZR about 7 kOhm with CCR 3.9 pF) sat near the natural frequency of its two integrators, CCR and CREP (2 pF), so the loop had little damping. A 0.5 uA step into rep with the clock stopped settled ptrim to 2% in 98, 115 and 54 cycles at tt, ss and ff. CREP is now 0.15 pF, and the same step settles in 11.8, 15.1 and 8.7 cycles. A longer RZR damped the servo too but changed which pump samples reach an operating point, although it carries no DC current, so only the capacitor changed. The pump bench now runs 26 cycles (three offsets after 5 lead cycles) in place of 54.
- **Replica helpers inside the replica.** A replica switched by dn with its DC helpers inside it put ptrim at its rail at the operating point, and the servo slewed 30 mV a cycle. Tying rep to vcmb and ptrim to the mirror gate rf_a while the clock is absent gave it a start (not in the schematic, doc/pump_balance.md).
- **Servo on vcmb.** The servo compared the replica with vcmb while the integral pump works at cm, 12 to 15 mV higher, at about 40 fC/V of output voltage. The candidate servo reads cm.
- **Pulsed replica.** A replica that conducts only during dn cut the servo's loop gain about 30 times, and the trim crept for over 40 cycles. A 0.4 to 0.6 pF replica node, a servo tail three times larger and the zero at 75 kOhm brought it back. A 0.2 pF node swung 10 mV inside each pulse and moved the replica's turn-off by 7 ps.
- **Replica without pulses in the cpf bench.** The cpf bench has no dn pulses, so the candidate's trim ran to its rail (Icp Rsc read 12.2 V), and with ptrim tied to rf_a while dn is absent it read 2.58 V against 2.05 V. Holding the trim by opening the servo output lost the operating point at tt and, with a further switch, at ff. The candidate (-4.1 ps at tt, -5.6 ps at ff, -6.9 ps at ss with no mismatch) is therefore not in the schematic.

- **cm where leakage put it.** The pump bench started with vt_sel at 0, so C1 was open at the operating point and cm sat where the switches' leakage left it, 2.2 V against 1.50 V of vcmb in tt samples 5 and 7. The integrator then took over 40 cycles to pull it back, and those samples were refused or crossed below -60 ps. The bench now holds the preset for 1.5 us before the clocks start, which ties cm to cp and lets the clock-absent switch pull cp to vcmb (a time constant of about 0.12 us at tt and 0.34 us at ss through the 1 um switch). With the preset already on at the operating point, 5 of the 30 samples lost their op, and an 8 um tie switch lost 9 (runs p30a and p30c).
- **pfd at a mid-rail operating point.** In tt sample 5 the op put the pfd's latches and reset chain at mid-rail (n1 0.77 V, rst 0.62 V, upb and dnb 0.29 V). The state resolves within a nanosecond of transient, but the pump's drivers came out of it with the pump on, so cp and cm started near 2.2 V. The preset window above returns them.
- **Transient operating point.** In ss sample 3 and ff sample 10 gmin and source stepping fail. ngspice's transient op at its default 100 ns step over 10 us stopped with a time step too small in ff sample 10, and 2 ns over 10 us left cp at 0.78 V in ss sample 3 with the drivers settled pump on. 5 ns over 5 us puts cm and cp within 1 mV of vcmb in both. Sparse 1.3 reached ff sample 10 but lost 10 other samples.
- **Largest step with the tighter tolerances.** With chgtol 1e-16 and trtol 4, a 1 ns largest step moved spe_ps by under 0.1 ps against 200 ps in four samples at tt and ss, and cut a sample's time points by about a third. The 0.6 fC error noted above was at default tolerances.
- **A wider offset range drifts at ss.** A third offset at -90 ps (a -690 ps boost cycle) raised the drift at ss above the 2 ps check in samples 3 and 4. The bench keeps -60 ps, and 8 cycles an offset (the boost cycle and 3 more left out) bring the drift at ss to 0.6 to 1.7 ps.

- **Pulsed replica with CREP to ground, servo on cm.** cm moves about 20 mV within an offset in the open-loop bench, and the servo chased it (-27.9 ps, run a_tt). CREP now sits between rep and cm in the candidate.
- **Replica output and dump nodes too light.** The replica's switching charge was about 2.4 fC off the pump's (-36.0 ps, run e_tt). 1 pF on the replica's dump node, a 20/40 um dump switch and CREP 0.5 pF match them.
- **dn-driven replica kicked by the boost cycles.** The bench's boost cycles lengthen dn but leave up at the reset width, and the trim alternated in sign every cycle (run d_tt, refused). The candidate's replica is switched by up.
- **Hold released late at ss.** With a 4 um pull-down and 24 fF the hold released only after 6 up pulses, and the trim was still settling in the first offset's window (drift 5.1 ps, run j_ss). MUQA 8 um and CUQ 2 um release it sooner.
- **Hold node on a weak leak.** Every length of the hold's refill device MUQL from 10 to 100 um lost an operating point somewhere: a pump sample at 100 um, the cpf bench and the whole top at ff at 18 to 22 um, and at 28 um tt sample 10 came out of the transient op with the hold low and was refused. The candidate (-1.5, -2.5 and -6.9 ps mean at tt, ss and ff, run r2) is therefore not in cpf.sch. Still open.
- **Faster trim tail.** RZR at 15 um drifted in other samples (tt 8 by 6.6 ps, ss 1 by 16.9 ps, run r3), and 13 um left ss 1 at 2.13 ps, so RZR stays at 10 um, which leaves tt samples 5 and 9 just over the 2 ps drift limit.
- **Detector on up and dn together.** Two series NMOS left their middle node floating at DC, and the cpf bench lost its operating point at tt. Not used.

## Loop bench and modulator

- **Modulator clocked twice a cycle.** An adc_bridge with in_low below in_high passes through X, and Verilog takes both 0 to X and X to 1 as rising edges, so the co-simulated modulator stepped twice per div_clk cycle. Every bridge has in_low equal to in_high at vddd/2.
- **Modulator stuck at X.** rst_n rose before the first div_clk edge in co-simulation, so no reset edge was ever seen. The d_cosim shell loads the reset state at time zero and holds rst_n high.
- **Operating point per band.** Sweeping the bands with alter and tran redid the operating point for each band, and one did not converge. The band survey is one transient through all eight codes from a single operating point.
- **Parameter expressions split as nodes.** The bench's netlist parser split brace expressions such as `{ ( 2u + 5u ) * 2 }` into node names, so the end-of-run state measures failed. Brace and quote expressions are removed before splitting.
- **Oscillator decks stopped at the operating point.** With the divider's netlist every oscillator deck failed its operating point (NaN in the temperature limiting, then a time step too small), because the divider's latches have no converging DC state. A divider-alone run from ramped supplies gives a start state that `.ic` holds through the operating point.
- **Cold start left bgr off.** uic with 1 ns supply ramps on the oscillator deck left the bandgap in its zero state and the oscillator died within 5 ns. The deck keeps the operating point and holds only the divider.
- **No joint operating point.** bgr, pfd and cpf found no operating point together, although bgr with either alone did. bgr and pfd are held at their own operating points and cpf gets the pump bench's start values and `.nodeset` lines.
- **Band nearest the target could not reach it.** Band 5's f(vtune) flattens at 3.185 GHz above 1.9 V, so the band with the nearest centre never reached 3.2 GHz. The bench measures the tables of the bands on both sides and keeps the one that reaches the target nearest mid-range.
- **Table read during the oscillator's start.** Split table runs read the first 3 ns of the oscillator's start in their first hold and gave a non-monotonic table. Each run has a 3.5 ns lead-in.
- **Runaway after closing.** Closing the loop at 0.2 us moved vtune by 0.29 V in 80 ns, because the pump reference's gate starts at 3.27 V (the reference is static in the operating point) and settles at about 1 V/us to 2.34 V. The loop closes at 1.2 us, which costs about 12 minutes of every settling run.
- **Slow settling run.** The cpf's HV MOS internal nodes force steps of about 30 ps everywhere, about 176 points a reference cycle. Gear integration made it worse (1152 against 882 points in a 40 ns window), and reltol of 3e-3 saved 35%.
- **ngspice cut trtol for the whole circuit.** The modulator's d_cosim elements make ngspice drop trtol from 7 to 1 everywhere, which nearly doubled the points a cycle (257 against 139). The settling deck sets xtrtol back to 7 with a 100 ps largest step. Against trtol 1 over 0.2 us the divider edges moved by at most 24 ps (9.5 ps rms), the phase by 1.2 ps and vtune by 0.6 mV.
- **Edges stepped over.** With a 1 ns largest step at trtol 7 a divider edge moved by up to 195 ps. The largest step is 100 ps, and the phase-domain edge is shaped on 20 pF behind its 1 kOhm output.
- **Phase tolerance.** The phase integrator ran up to about 5e4 cycles, so its relative tolerance allowed picosecond errors. The phase is held relative to the target, in millicycles.
- **Divider edge high at the operating point.** The edge threshold is zero at DC, so the phase-domain divider started with its edge high. The edge is held low for the first 2.5 ns.
- **Closing edge moved by the modulator.** The modulator's phase steps move the closing edge by up to about 200 ps. The loop closes on whichever of eight reference edges has the modulator offset nearest the mean.
- **Band survey too short.** At 3 ns a band the survey read the bands 30 to 65 MHz off, because the bank switches' bias had not settled. Each band now gets 6 ns.
- **Behavioural pfd jitter.** The bridges of the behavioural pfd move an edge by up to one time step, 24 to 44 ppm at trtol 7, so the behavioural reference loop keeps trtol 1.

- **Solver retry voided by sign-off.** The ten-cycle decks converged with KLU at tt and only with Sparse 1.3 at ss, and at ff the 4 ps run stopped with a time step too small with KLU only, so the bench ran each deck with KLU and again with Sparse after a failure. signoff voids every figure of a run whose log shows an ngspice failure, so the ff figures got no value in the clean-clone CI run at bf4ee02 although the second attempt ran through. The retry is gone, and the two causes below are mended, so one KLU run a deck serves at tt, ss and ff.
- **Ten-cycle step on a breakpoint.** The ff stop came at 52.7192 ns, exactly the start of a reference fall, with a time step of 5e-24 s. The 4 ps step divides the reference's 3.9 ns high time, so a time point fell a few 1e-17 s short of the breakpoint and Newton failed on the remainder. Moving the reference by 0.74 ps or 1 ps let the same run through (hand-run copies, schematic). The step is now 3.97 ps, which divides none of the deck's source times.
- **Ten-cycle operating point on a knife edge.** Op-only copies of the alignment deck converged at one corner or another whichever set-up was taken: KLU at tt and ff but not ss with the drivers unpowered, KLU at ss and ff but not tt with them on VDDD, Sparse never at tt, and a 1 kOhm source for p or the dac bridge driving p directly each lost another corner. The failures were NaN in the gmin path, with singular pivots named in cpf's transmission gates. With pivots of at least 1% of their column (pivrel 1e-2) and the drivers on VDDD, as sfs_ctrl's outputs are, the deck converges by dynamic gmin at tt, ss and ff. The same option in the vco bench let ss_cold past band 0 at 0.5 V but not ff_hot_low, where the divider's nodes went singular, so the vco bench was left as it is.
- **Lock figure set by edge timing at ss and ff.** With a 100 ps largest step the settling run read 11.37 ppm at ss and 10.6 ppm at ff, while vtune sat within 0.25 MHz of the lock point. The phase of the divider edges, taken from the element's own phase, strayed from whole moduli by 13.3 ps rms, because an edge that comes before the reference edge has nothing to shorten the step ahead of it. At trtol 1 the same run at tt strayed by 0.33 ps and took 2,043 s against 1,079 s, and trimming icp to the code that sfs_ctrl would set read 8.18 ppm at ss but 11.02 ppm at tt, so the figure was a draw of that scatter. The largest step is now 50 ps (3.4 ps rms), and the runs read 2.16, 5.15 and 5.97 ppm at tt, ss and ff (work copies of the bench, schematic). The settling run takes about 20% longer.

## Start-up deck

- **Twin netlist of the top.** The deck held a flat copy of the top with a 0 V source in each bias line. It now instantiates subfracsyn from spice/subfracsyn.sp and reads each bias line as the gate voltage of its diode-connected mirror.
- **Power-up with a running tank.** The deck stopped with a time step too small about 0.3 us after en once the tank started (1 ns largest step), and a 7 ps run at ss stopped 1.12 us after en, so the tank was held at rest with 5 Ohm across it. Both steps divided source times of that deck exactly (the 0.25 and 0.4 us starts, the 8 ns period), which the ten-cycle decks showed can leave a remainder step that ngspice rejects; the old decks were not rerun to confirm it. The hold is gone, and the source times are off multiples of a 7.97 ps step.
- **Time step too small at 19.97 ps.** At ss the run stopped in the core's npn13G2 0.447 us after en, 20 ns after the tank started and away from any breakpoint. itl4 of 50 gave the same run, and 7.97 ps ran through.
- **Cost of a free tank.** One transient keeps one largest step, so the power-up takes about 172,000 points at ss, 52.7 minutes of analysis on a shared machine, and 67 minutes at tt. The bench has a 90-minute limit.
- **Pump ripple in the preset.** With the tank free the divider runs during the preset and the pump fires. At ss vtune carries 104 mV peak to peak while its average sits 3 mV below vt_mid, and a bias line still moves 13 mV per 0.1 us at 1.25 us after en. Not mended.
- **End of run read as a start-up time.** A quantity still outside its band at the end of the run gave the run's own end as its time, so startup_us read 1.25 us at ss, inside the 1.6 us START budget, while vtune and a bias line were still moving. The deck now prints startup_settled, and startup_us only when every quantity stayed inside its band over the last 0.1 us (checked on a 0.2 us copy of the deck at ss, which printed startup_settled = 0 and no startup_us).
- **Second analysis from the operating point at ss.** With en high, band 0 and vt_sel 1, gmin stepping, source stepping and the transient op all failed (singular matrix at a cpf transmission gate), so the tank-growth run was dropped from the deck.
- **Slow oscillator tail.** The tail mirror's gate follows ib_vco with a time constant of about 0.29 us at ss, so the tail takes 1.08 us to 90% and 1.71 us to 1%, against 0.43 us for bgr. The old 2 us START came from bgr alone. START is now 1.6 us, and the band search's first count starts 0.3 us later.
- **Preset ripple with no div_clk.** With the tank held there is no div_clk, so the pfd holds up high and the pump drives cm from 1.13 to 2.31 V while the pump reference slews, and vtune goes 1.13% off vt_mid at tt during that climb. A ripple of 0.48% at the reference rate stays on vtune in preset.

## Control logic and its bench

- **div_clk side stuck at X.** With rst_n low from time zero and no div_clk while en is low, the div_clk flops saw no reset edge in simulation and stayed X. The benches now drive rst_n high and then low after time zero.
- **Check blind to the kit's cells.** Yosys `check -assert` reported every mapped flop output as undriven because it did not know the kit's cells. The script reads the Liberty with `read_liberty -lib` first.
- **Incomplete always_comb as a loop.** read_slang turns an incomplete always_comb into a combinational loop rather than a latch cell, so the latch-cell check missed it on a planted copy. The script runs `proc`, `flatten` and `check -assert` before synthesis.
- **Kit path in the synthesis script.** Yosys does not expand `$PDK_ROOT` inside a script, and a first version piped a filled copy into yosys, so a missing tool would have ended with exit 0 and no netlist. `make synth` writes the filled copy to build/ and runs it, so any failing step stops the target.
- **Bench waiting on a stopped oscillator.** The logic bench hung waiting for div_clk while en was low. Every wait is also bounded in reference periods.
- **Lock judged too early.** The model's output was still 40 to 120 ppm off when lock was asserted, because the detector judges phase (wide at 1.5 ns), and the frequency reaches 10 ppm 2 to 4 us later. The bench judges 1 us averages from lock onward, within 30 us of the enable.
- **Watchdog counted from the wrong edge.** The bench read 21 div_clk cycles to the loss of lock because it counted from the last rising reference edge, while the watchdog's flop toggles on the falling edge. The bench counts from the last edge of either polarity.

## Unit benches

- **PWL going back in time.** The pfd bench's feedback PWL went back in time at 245 ns (ngspice warned of non-increasing time points). The feedback edges are now built from a list of phase steps with a check that time keeps increasing.
- **wide read while still held.** A tripped lead keeps wide set through the clear at the next reference edge, so the old pfd bench read wide_lead_4000_high while wide was still held from the 1800 ps lead, and that row could not fail. Each lead case now follows one cycle at a 500 ps lead, which trips nothing and lets wide clear (waveform of the new bench at tt: wide falls at 173.4 ns and is set again by the 4000 ps lead at 178.8 ns).
- **Reset width with less history.** Running each pfd case as its own transient from the operating point read the reset width 0.8 ps low, because the bias had less switching history. The bench stays one transient in the original order of cases.
- **Coarse numbers in the control language.** `$&` prints only six significant digits, too coarse for a PWL built in the control section past about 100 ns. The slip bench uses pulse sources with a pulse count.
- **Oscillator bench one deck at a time.** Run serially, the eight band decks ran past signoff's default 30 minutes at tt (about 35 minutes). The bench has its own limit of 60 minutes. A 2.0 ns tuning step in place of 2.5 ns shifted frequencies by up to 1.9 MHz and band 3's local-gain extremes by 4 to 6 MHz/V, so it was not taken.
- **Alignment deck after the divider's collector resistor.** With the 400 Ohm resistor under the first cell's followers, the loop bench's survey and tables reach their operating points at ss, but the alignment deck of the ten-cycle step (the whole top with vt_sel at the preset and no reference) failed dynamic and true gmin stepping at ss and ff, with singular pivots named in cpf and bgr. Op-only decks at ff converged with the modulator's clock tied low, or with p from fixed sources, so the cause was the co-simulated modulator clocked by div_clk and driving p during the op. The modulator's drivers and reset now come up on their own supply over the first 1.5 ns, so p stays low through the op, and the deck converges at tt, ss and ff. The tt figures moved by under 0.1% (correction ratio 0.7191 against 0.7192).
- **10 ps largest step in the ten-cycle run.** Trapezoidal integration read the oscillator 0.27% low (3.200170 against 3.208769 GHz at tt), which changed the word and moved the correction ratio by 6%, and it saved only a quarter of the iterations. The run keeps 5 ps.
- **Divider held by its own rest state at ss.** At ss div_clk has no edge in the loop bench's survey, table and alignment decks, although divp and divn swing 0.75 V peak to peak a side. The second CML cell's rest pull (R51) and rest clock offset (R49) are fixed currents through rhigh, and with bgr's 17.0 to 17.8 uA of ib_div at ss the cell's clock reaches only -0.13 V on its low side, so the cell cannot leave its held state. The clock-absent detector hears only that cell's output, so it never releases the offsets (pg dips to 0.92 V against the 0.6 V its note expects). With run tied high on a copy the divider divided at 17.0 uA. The divider needs 19 to 20 uA to leave rest at ss, and the div bench hid it with an ideal 20 uA. Doubling R51 (10 to 20 um) and R49 (93 to 186 um) released it at 17.0 and 15.3 uA, and the div bench biased from transistor bgr then divided with every modulus right at tt, ss and ff (diagnosis runs on a copy at 57a1bfe, schematic). Halving R51 alone, removing R49 or halving cell 1's rest pull (R50) did not serve. That mend was not kept (next note).
- **Doubled rest pulls lost the operating point.** Doubling R49 and R51 released the divider at ss, but the whole top then lost its operating point at ss and ff, and so did the oscillator bench's band 0 deck at ss. R51 alone at 55 kOhm lost the oscillator decks at ss and tt. R51 is now 40 kOhm with R49 unchanged: the op is reached at every corner and the detector releases at ss.
- **Detector too weak at ss, not the cell.** With the rest offsets on, cell 2 divided at 17 uA, but the detector's input stage gave cvd1 only 0.47 V at 860 MHz, so run never rose. With an ideal ib_div the detector releases down to 16.5 to 17.0 uA at ss, about 5% below bgr's 17.8 uA. A halved square-up with a 4 um pump released at 17.0 uA but not at 16.0 uA and is not in. A detector with more gain at ss is still needed.
- **`>` in an ngspice `let`.** It is taken as output redirection, so it wrote a file named `0.6` and left the figure at the measured value. The comparison is written `gt`.
- **Ten-cycle run stopped once the divider divided at ss.** With a 5 ps step the loop bench's ten-cycle run stopped with a time step too small in the oscillator's core at 30.26 ns, just after div_clk started. It runs at 4 ps.
- **Unsettled tuning points in the oscillator bench.** A vtune step pushes charge through the varactor gates into their channel nodes and the vk bias ladder, which takes 15 to 20 ns to recover, so every point after a step reads low. The old 0.1 V staircase at 2.5 ns a step read up to 3.1 MHz low, and the seven-point staircase that replaced it to fit CI reads up to 7.4 MHz low (band 3 at tt, against decks started from their own operating point), so its local gains and spreads carry this error. The range and overlap rows read exactly at 0.5 V and on the safe side elsewhere. Settled points need one deck a point from its operating point, about 30 minutes a corner.
- **Oscillator bench stopped at ff.** With the seven-point staircase and an 8 ps largest step, band 0 at ff stopped with a time step too small in the oscillator's npn13G2 (xvco.xq1) at 22.2 ns, 1.7 ns after the step from 2.2 to 2.4 V, in a clean-clone CI run at 57a1bfe, so the oscillator rows had no figure at ff. The same deck ran through with a 7 ps largest step, and also with edges twice as slow. The bench now runs at 7 ps, which also reads frequencies about 1.6 MHz closer to those of a 6 ps run, and leaves the edges alone because the loop bench's tables share them.
- **Step edge inside the measuring window.** The oscillator bench's tanh edges used a time scale of a quarter of the edge, so an edge had reached about 1.8% of its step inside the end of the previous window, and the test looked only at window starts. The scale is now an eighth of the edge, and the test checks the whole window.
- **Lock window in the loop's slow tail.** Started from bgr's vt_mid, the settling run at tt read 12.53 ppm, and 10.98 ppm at 5d60193, over the last 1 us. A stretch of moduli spread over 24 to 27 near the end was first blamed, with the pfd and pump working around their -57 ps operating point. A linear loop with no modulator, fitted to the run's phase from 1.5 us on, reproduced the whole trajectory within 1.5 ps rms and gave 11.0 ppm for the same window, with the integral gain 1.03 and the proportional gain 0.61 of model/loop.py's (the same fit on the behavioural loop gives 1.03 and 1.005). The cause was cpf's proportional path: in lock the loop saw Icp Rsc of 1.30 V against 2.26 V, because cp lost 15.8% of its deviation each cycle against the 11% of the drawn Cs and C2, as if about 0.3 pF more were switched between cp and vcmb, most likely the proportional pump's tail nodes, which move between cp and vcmb at every pulse. The loop crossed over near 0.42 MHz against 0.62 MHz, and model/loop.py's run length put the window on the tail's overshoot. With the pump's offset removed on a copy the same window still read 6.10 ppm, so the offset is secondary. Cs is now 0.42 pF in place of 0.71 pF, and the settling run at tt reads 8.74 ppm with the run's own table (run lock_verify at 4d5367c's cpf with the new Cs, seven-point table of the loop bench run at fcfe7de, schematic). The cpf bench, which fires one isolated pulse, does not see the extra switched charge.
- **Divider drift before closing.** Started from bgr's preset, the phase-domain divider drifted by about 2.5 ns at ff before the loop closed, and the closing step was lost. The element's phase now starts at the closing reference edge.
- **Dead pump without an operating point.** Tying off the pump DAC's cascode left the trim servo and the tails with no DC state, so the planted bug could only stop the runs. The planted bug ties off the integral pump's tail instead, and the bench then reads 61.22 ppm at tt.
