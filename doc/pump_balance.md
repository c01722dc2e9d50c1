# Pump balance

The integral pump of cpf must deliver zero net charge to C1 when up and dn are equal, because every femtocoulomb left over a cycle costs about 15 ps of static phase error (charge slope 0.068 fC/ps at tt). Like the pump in "A 27mW CMOS Fractional-N Synthesizer/Modulator IC" (ISSCC 1997, paper SP 22.2, the paragraph on the charge pump and loop filter with its Figure 5), ours sets its tail current by feedback and lets the filter opamp hold both outputs at one voltage.

These notes record a replica scheme that nulls the switching charge, what it gives at tt and the corners, and why it is not yet in the schematic. Every figure below comes from the schematic. Runs named `bal*` use a candidate cpf schematic that is not in the tree, and `base_*` runs use the cpf of the tree.

## Where the systematic error comes from

The replica branch has both switches held on, so the trim servo matches the DC currents of the PMOS and NMOS sources and nothing else. Equal pulses still leave +1.88 fC a cycle on C1 (run base_tt), which is -28.7 ps. Most of it comes from the switching. At zero offset the NMOS switch steers its current about 35 ps before the PMOS switch at both edges, because the PMOS gates are driven through one more inversion, and the tails share charge with the output when they are steered. The charge also changes by roughly 40 fC per volt between the output and the dump, and the integral pump's output cm sits 12 to 15 mV above vcmb at tt, set by the proportional pump's charge on the switched-capacitor resistor.

## Replica driven by the dn pulse

In the candidate the replica is a steered copy of the integral pump, switched by the dn pulse on both sides:

- MPRO and a new dump MPRD are driven by copies of the last PMOS driver stage (DRpn/DRpp, DRBpn/DRBpp) from the same DD_j and DDB_j nodes as MPIO and MPID.
- MNRO and a new dump MNRD are driven by copies of the up driver's output stage (DRnp/DRnn, DRBnp/DRBnn) from DD_i and DDB_i. Dummies on DU_i and DUB_i give both first stages the same load.
- The servo compares rep with cm instead of vcmb, so the replica works at the pump's own output voltage.

The servo then nulls I_p T_dn - I_n T_dn + Q, where Q is the switching charge, while the pump delivers I_p T_dn - I_n T_up + Q. The difference is I_n (T_dn - T_up), so the pump's charge is zero exactly when the pulses are equal, whatever Q is at the corner. When div_clk leads, the replica sees the longer dn pulse and the trim follows it. This lowers the charge slope left of zero from 0.066 to about 0.038 fC/ps in the open-loop bench but does not move the lock point.

The replica carries current for only the 240 ps reset width of each 8 ns cycle, which cuts the servo's loop gain by about 30. It was taken back with a smaller replica node (CREP 0.4 pF), a servo tail of Icp/13 and the zero moved to the new crossover (RZR 75 kOhm, CCR 1 pF), and the trim then settles within about 30 cycles of the first dn pulse. The servo's input pair and mirror were made 64 and 32 um2 so that its offset, which moves the replica's output voltage against cm, stays under 1 mV sigma.

## Results without mismatch

Short open-loop decks of the pump bench were used while designing, with 30 lead cycles and two offsets (0 and -30 ps) of 20 cycles each, read over the last 8 cycles of each offset. q0 is the charge a cycle at zero offset, and spe_ps is the crossing between the two offsets.

| Run | Corner | cpf | q0 (fC) | spe_ps |
|---|---|---|---|---|
| base_tt | tt | tree | +1.883 | -28.7 |
| bal1_tt | tt | replica on dn, servo on vcmb, helpers inside the replica for DC | -14.9 | servo slewing |
| bal2_tt | tt | rep tied to vcmb and ptrim to rf_a without a clock | +0.882 | -16.3 |
| bal3_tt | tt | servo on cm, CCR 1 pF, RZR 28 kOhm | +0.575 | -13.5 |
| bal4_tt | tt | CREP 0.6 pF, DU_i dummies as DDnp/DDnn | +0.147 | -4.4 |
| bal5_tt | tt | RZR 75 kOhm | +0.100 | -3.3 |
| bal8_tt | tt | larger servo pair and mirror, CREP 0.4 pF, dn-absent ties | +0.138 | -4.1 |
| bal9_tt | tt | candidate with the dn-absent hold | +0.137 | -4.1 |
| bal11_ff | ff | candidate without the hold | +0.149 | -5.6 |
| bal11_ss | ss | candidate without the hold | +0.352 | -6.9 |

The balance cuts the systematic part from -28.7 to -4.1 ps at tt, and to -5.6 and -6.9 ps at ff and ss. A residual of +0.14 to +0.35 fC is left because the replica's NMOS pulse is about 2 ps wider than the pump's at tt. About 1 ps of it is the pfd itself, whose dn rises 1 ps before up at zero offset, and the rest is the load of the added driver stages, which grows with the slower edges at ss.

## Why the candidate is not in the schematic

Without dn pulses the replica gets no charge and the servo has no error signal. In the cpf bench, whose isolated up pulses come with no dn, ptrim ran to its rail and Icp Rsc read 12.2 V against 2.05 V (run cpf_tt). A timer that ties ptrim to the servo's mirror gate rf_a and rep to cm when dn has not pulsed for about 0.1 us fixed the rail, but Icp Rsc still read 2.58 V (run cpf8_tt), most likely because rf_a is not the working trim of the cpf bench. Holding ptrim on CCR by opening the servo's output while dn is absent lost the operating point at ff (run bal9_ff), although the same schematic without the hold converges (run bal11_ff).

The hold must keep every node of the servo defined at DC. Turning the servo's tail off while dn is absent, with a parallel switch that keeps it on without a clock, is the next thing to try.

## Mismatch by source

The kit applies mismatch per instance. Every MOS model of the mismatch sections draws its delvto, factuo, w and l with agauss and scales the draw by the instance parameter mm_ok, so mm_ok=0 on an instance leaves it at its typical values. signoff applies a sample by including the mos, res, cap and hbt mismatch sections of the corner and `.option seed=N`. The breakdown runs the pump bench at tt with the MOS mismatch sections, typical resistors, capacitors and bipolars, and mm_ok=0 on every MOS outside one group:

    python3 scripts/pump_breakdown.py --groups none,pfd,drivers,pump --samples 3

The groups are the pfd, the pump's LV drivers in cpf (the D* inverters) and the rest of cpf's MOS (sources, switches, servo, opamp and bias). Only a first check of the tree's cpf was run, with the pump bench as it stood:

| Mismatch in | Run | spe_ps |
|---|---|---|
| nothing | bd/none_seed0 | -29.3 |
| pfd only, seed 1 | bd/pfd_seed1 | -36.5 |

The pfd alone moves the error by 7 ps in its first sample. The pfd's path from ref to up is about 270 ps long and built mostly of 0.13 um devices, so if its sigma is of this size it cannot be taken out in cpf. A replica switched by one pulse cannot null it either, because an up/dn skew in the pfd is a real phase offset to the pump.

## Start-up and the bench's length

The pump bench starts from a plain operating point, at which the clock-absent detector holds RST in place of the switched-capacitor resistor on scx. When ref starts, the bias is already settled: vbg and ib_opa did not move in a 1.2 us run at tt with typical models and zero offset (run diag, tree's cpf, looser step control than the bench). Three things move:

- scx falls from 1.2016 V to 1.141 V within 3 cycles, because Cref first takes its charge, and returns to its clocked level (1.1875 V, sampled 1 ns before the ref edge) in about 25 cycles.
- vgp follows, from 2.3419 V at the operating point to 2.3245 V and back to 2.3370 V, within 0.5 mV after about 27 cycles. In tt mismatch sample 1 RST and Cref differ more, and vgp falls from 2.350 V to 2.328 V and creeps back to 2.333 V over about 50 cycles (run new22_tt).
- The replica servo rings. In run diag ptrim fell by 22 mV and rep swung between 1.478 and 1.519 V with a period of about 45 cycles, and in tt sample 1 the charge a cycle of the first offset swung between -1.30 and -2.17 fC between cycles 8 and 25 (run base_tt), which is 12 ps.

The ringing is a fault of the servo and not of the bench. Its zero (RZR 2.6 um of rhigh, about 7 kOhm, with CCR 3.9 pF) sat near the natural frequency of its two integrators, CCR and CREP (2 pF), so the loop had little damping. A step of 0.5 uA into rep, with the clock stopped so that nothing else moves, settled ptrim to 2% in 98 cycles at tt, 115 at ss and 54 at ff (step runs, schematic with corner models and no mismatch). CREP is now 0.15 pF. With the same zero this raises the natural frequency and the damping together, and the same step settles in 11.8 cycles at tt, 15.1 at ss and 8.7 at ff.

Only a capacitor changed, so the operating point and its convergence are those of the tree. A longer RZR (10 or 11 um, about 30 kOhm, with CCR 0.94 pF and CREP 1 pF) damped the servo as well, but it changed which samples reach an operating point, although RZR carries no DC current. With 11 um, 24 of the 30 pump samples reached one in op-only runs of the bench deck, against 28 with the tree's cpf (tt 7 of 10 against 10, ss 10 against 9, ff 7 against 9), and 9 and 10 um lost the op bench at tt.

With the replica settled, what is left of the start-up is the slow return of vgp, which moved the charge a cycle by about 0.15 fC (2 ps) between cycles 9 and 30 in tt sample 1 (run new22_tt, with the 10 um variant). The bench therefore runs three offsets (+30, -15 and -60 ps) in falling order. The first offset holds 5 more cycles and carries what is left of the start-up, but it lies on the far side of the present crossing and counts only for a crossing above -15 ps, where the drift check guards it. Each offset opens with its boost cycle and is read over its last 4 cycles after 2 settling cycles. Reading 4 cycles instead of 5 moved spe_ps by under 0.04 ps on the runs base_tt and new_tt. The run is 26 cycles (210 ns) against 54 (434 ns), and the accepted and rejected time points at tt fall from 26,031 to about 12,800 (runs base_tt and cap_tt), which puts a sample near 150 s on a quiet core. That is an estimate from the time points, since no run was made on a quiet machine.

| Run | cpf | Bench | Corner, sample | spe_ps | drift_ps | Analysis time |
|---|---|---|---|---|---|---|
| base_tt | tree | 4 offsets, 22 lead cycles | tt 1 | -31.60 | 0.34 | 487 s |
| base_tt | tree | 4 offsets, 22 lead cycles | tt 2 | -31.61 | 0.56 | 452 s |
| new22_tt | RZR 10 um variant | 4 offsets, 22 lead cycles | tt 1 | -32.34 | 0.15 | 583 s |
| new_tt | RZR 10 um variant | 3 offsets, 8 cycles each | tt 1 | -31.96 | 0.14 | 346 s |
| new_ss | RZR 10 um variant | final bench | ss 1 | -28.42 | 0.66 | 265 s |
| new_ss | RZR 10 um variant | final bench | ss 2 | -31.58 | 0.42 | 276 s |
| fin_tt | RZR 11 um variant | final bench | tt 1 | -31.83 | 0.16 | 201 s |
| fin_tt | RZR 11 um variant | final bench | tt 2 | no operating point | | |
| fin_ss | RZR 11 um variant | final bench | ss 1 | -28.67 | 0.90 | 212 s |
| fin_ss | RZR 11 um variant | final bench | ss 2 | -31.79 | 0.48 | 249 s |
| fin_ss | RZR 11 um variant | final bench | ss 3 | refused, -48.00 | 6.32 | 174 s |
| fin_ff | RZR 11 um variant | final bench | ff 1 | no operating point | | |
| fin_ff | RZR 11 um variant | final bench | ff 2 | -22.71 | 0.69 | 208 s |
| cap_tt | CREP 0.15 pF | final bench | tt 1 | -31.57 | 0.62 | 205 s |
| cap_tt | CREP 0.15 pF | final bench | tt 2 | -30.59 | 0.82 | 295 s |
| cap_ff | CREP 0.15 pF | final bench | ff 1 | -25.14 | 1.00 | 316 s |
| cap_ff | CREP 0.15 pF | final bench | ff 2 | -22.77 | 1.26 | 322 s |

Every run above is a schematic run of `signoff sim signoff/subfracsyn.toml pump` or a hand-run copy of its deck, on a machine shared with other ngspice runs (load average 2 to 7). The analysis times are therefore well above those of a quiet core, where the 434 ns bench took about 300 s.

## Open points

- The dn-absent hold of the trim, with a DC state at every corner.
- The residual of +0.14 to +0.35 fC, which needs the replica's NMOS edges matched to the pump's at ss.
- The trim follows the dn width when div_clk leads and settles in about 30 cycles. A pump bench that reads an offset after a few cycles sees it still moving on the leading side.
- vgp still creeps back for about 50 cycles after the clock starts, because RST and the switched-capacitor resistor differ by several percent in a mismatch sample (vgp moved by 17 mV in tt sample 1). A faster unit-current servo would let the first offset of the pump bench be read settled as well.
- The mismatch breakdown of the candidate, and the ten samples of the static phase error row at tt, ss and ff.
