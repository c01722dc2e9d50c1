# Pump balance

The integral pump of cpf must deliver zero net charge to C1 when up and dn are equal, because every femtocoulomb left over a cycle costs about 15 ps of static phase error (charge slope 0.068 fC/ps at tt). Like the pump in "A 27mW CMOS Fractional-N Synthesizer/Modulator IC" (ISSCC 1997, paper SP 22.2, the paragraph on the charge pump and loop filter with its Figure 5), ours sets its tail current by feedback and lets the filter opamp hold both outputs at one voltage.

These notes record a replica switched by the up pulse, what it gives at the three corners under mismatch, and why it is not yet in the schematic. Every figure below comes from the schematic. Runs named here are `signoff sim` runs of the pump bench or hand-run copies of its deck, with the cpf of d546694 (the tree) or a candidate cpf that is not in the tree, as each table says.

## Replica switched by up

In the candidate the replica is a steered copy of the integral pump. Its tails (MPRS, MPRT, MNRT) are those of the pump, and its four steering switches are driven by the up pulse through copies of the pump's own driver stages:

| Replica switch | Gate | Driven like |
|---|---|---|
| MPRO (to rep) | rp_on, from DU_j through DRpn/DRpp | MPIO from DD_j |
| MPRD (to rdump) | rp_off, from DUB_j through DRBpn/DRBpp | MPID from DDB_j |
| MNRO (to rep) | rn_on, from DU_i through DRnp/DRnn | MNIO from DU_i |
| MNRD (to rdump) | rn_off, from DUB_i through DRBnp/DRBnn | MNID from DUB_i |

Dummies on DD_i, DDB_i (DDx, DDBx) and on DD_j, DDB_j (DDy, DDBy, MUQD) give the up and dn paths equal loads, so the replica's PMOS edges from the up path match the pump's PMOS edges from the dn path. While up pulses, rdump is held at vcmb through MRH2 and its own 1 pF (CRD), as the pump's dump is.

The servo compares rep with cm. CREP (0.5 pF) sits between rep and cm, so rep follows the opamp's input and the servo reads only the replica's own charge. It nulls (I_p - I_n) T_up + Q, where Q is the switching charge, while the pump delivers I_n T_up - I_p T_dn - Q. With the servo settled the pump's charge is I_p (T_up - T_dn), which is zero exactly when the pulses are equal, whatever Q is at the corner. The replica follows up rather than dn because the pump bench's boost cycles and every offset read at or below the crossing lengthen dn and leave up at the reset width. With a dn-driven replica each boost cycle kicked the trim (run d_tt below).

The replica conducts for about 3% of the cycle, so the servo needs far more gain than the DC replica had. Its tail is 3 Icp/4 (MNRFT m=60), the pair is 20 um wide, RZR is 10 um of rhigh and CCR is 1 pF.

### Hold without up pulses

Without up pulses the replica carries no charge and the servo has no error signal. MUQA empties upq at every up pulse and MUQL refills it, so hold is asserted some cycles after the up pulses stop and released at the first or second pulse (runs q_ss, q_ff). While hold is asserted, MRH1 ties rdump to rep and MRH3 ties rep to cm. The replica's whole DC imbalance then flows through MRH3 and the servo balances DC currents, as the old replica did. The operating point and the cpf bench's dn trains see this state, and so does the cpf bench between its isolated up pulses.

MUQL was first 100 um long. upq then rested on leakage at the operating point, and tt sample 4 reached no operating point (run r1). In run r2 MUQL is 20 um, and the table under Operating point lists the other lengths tried. At 20 um the ripple on upq between up pulses was 0.36 V at ss and 1.11 V at ff against the inverter's threshold near half of VDDA (runs q_ss, q_ff).

These are the devices that the candidate adds to the cpf of d546694 or changes in it:

| Devices | Size | Note |
|---|---|---|
| MPRO, MPRD | 17/0.45 um HV PMOS | gates rp_on, rp_off |
| MNRO, MNRD | 10/0.45 um HV NMOS | gates rn_on, rn_off |
| DRpn, DRBpn / DRpp, DRBpp | 0.85/0.13 LV NMOS / 0.42/0.13 LV PMOS | on DU_j, DUB_j |
| DRnp, DRBnp / DRnn, DRBnn | 3.3/0.13 LV PMOS / 0.3/0.5 LV NMOS | on DU_i, DUB_i |
| DDx, DDBx | as DRn | dummies on DD_i, DDB_i |
| DDy, DDBy | as DUp (0.5/0.13 PMOS, 2.0/0.13 NMOS) | dummies on DD_j, DDB_j |
| MUQA, MUQD | 8/0.45 um HV NMOS | gates DU_j, DD_j (MUQD a gate dummy) |
| MUQL, CUQ | 0.3/20 um HV PMOS, 2 by 2 um MIM | upq refill |
| MUHp/MUHn, MUGp/MUGn | 1/0.4 and 0.5/0.45 um HV | holdb, hold |
| MRH1n/p, MRH3n/p | 2/0.45 and 4/0.4 um HV | rdump to rep, rep to cm, under hold |
| MRH2n/p | 20/0.45 and 40/0.4 um HV | rdump to vcmb, while up pulses |
| CRD | 25.8 by 25.8 um MIM (1 pF) | on rdump |
| CREP | 18.2 by 18.2 um MIM (0.5 pF) | now between rep and cm |
| MNRFT | m=60 of 9/2 um | servo tail 3 Icp/4 |
| MNRFA, MNRFB | 20/1 um HV NMOS | MNRFB now reads cm |
| MPRLA, MPRLB | 24/1 um HV PMOS | |
| RZR, CCR | 10 um of rhigh, 25.8 by 25.8 um MIM (1 pF) | |
| DUnn, DUBnn / DDpp, DDBpp | 0.3/0.5 um / 0.42/0.13 um | slow edges twice as fast |

## Results without mismatch

Hand-run copies of the pump bench deck, with corner models and no mismatch. Each run changes the one before it. Runs a to d drive the replica with dn, the rest with up.

| Run | Change | spe_ps | drift_ps |
|---|---|---|---|
| tree, tt | DC replica (signoff run at d546694, run bd/none_seed0, typical passives) | -29.3 | |
| a_tt | replica on dn, CREP 0.4 pF to VSS, servo on cm, tail Icp/13 | -27.9 | 1.35 |
| b_tt | CREP to cp | -20.9 | 1.92 |
| c_tt | CREP 15 fF to cm, tail 3 Icp/20, pair 16 by 2 um | refused | 31.9 |
| d_tt | CREP 1.5 fF, tail Icp/4, pair 16 by 1 um, RZR 11 um, CCR 3.9 pF | refused | 3.45 |
| e_tt | replica on up, RZR 4.4 um, CCR 2.4 pF | -36.0 | 0.42 |
| f_tt | CREP 1 pF, RZR 44 um, 1 pF on rdump, MRH2 20 um | refused, -7.3 | 3.31 |
| g_tt | CREP 0.2 pF, tail Icp/2, pair 40 um, RZR 7.4 um, CCR 3.9 pF | -11.0 | 0.93 |
| j_tt | CREP 0.3 pF, tail 3 Icp/4, pair 60 um, CCR 1 pF | -7.8 | 0.33 |
| j_ss | same at ss | refused, -13.1 | 5.14 |
| l_tt, l_ss, l_ff | CREP 0.5 pF, pair 20 um, RZR 10 um, MUQA 8 um | -7.1, -10.8, -5.7 | 0.96, 1.13, 0.15 |
| m_tt, m_ss, m_ff | slow driver edges twice as fast | -1.5, -3.2, -4.0 | 1.06, 0.67, 0.59 |
| q_ss, q_ff | MUQL 20 um, the candidate of run r2 | -2.4, -3.8 | 0.85, 0.72 |

In d_tt the trim alternated in sign every cycle, and in c_tt it rang with a period of about 5 cycles. In e_tt the replica's switching charge differed from the pump's by about 2.4 fC, with rdump a bare node behind a 2 um switch and rep on its parasitics alone. f_tt put 1 pF on each and most of the difference went. In j_ss hold was released only after 6 up pulses and the trim was still settling in the first offset's window. m made DUnn, DUBnn and their copies 0.3 um wide, and DDpp, DDBpp and their copies 0.42 um.

## Static phase error under mismatch

`signoff sim signoff/subfracsyn.toml pump --samples 10 -j 2` with the candidate in xschem/cpf.sch and MUQL 20 um (run r2). spe_ps of every sample, with drift_ps in brackets:

| Sample | tt | ss | ff |
|---|---|---|---|
| 1 | -3.3 (1.25) | 1.0 (1.39) | -11.4 (0.60) |
| 2 | 10.7 (0.97) | 11.4 (1.39) | 7.6 (0.19) |
| 3 | 2.3 (1.30) | -3.2 (0.95) | 1.9 (0.25) |
| 4 | -10.6 (1.20) | -9.1 (0.81) | -15.2 (0.99) |
| 5 | refused, -2.3 (2.34) | -1.8 (0.98) | -5.6 (1.09) |
| 6 | -11.9 (1.25) | -9.2 (0.88) | -16.7 (1.30) |
| 7 | 3.3 (1.41) | -1.5 (0.94) | 1.2 (0.64) |
| 8 | 4.3 (1.63) | 5.3 (0.83) | -0.7 (0.70) |
| 9 | refused, -12.5 (2.01) | -11.4 (0.66) | -15.9 (1.38) |
| 10 | -7.1 (1.07) | -6.6 (1.34) | -14.1 (0.62) |

Every sample reaches its operating point, ss sample 3 and ff sample 10 included. The row is still missed with the candidate. tt samples 5 and 9 are refused because their charge a cycle still moves by just over the 2 ps that the measurement allows, and ff samples 4, 6 and 9 lie below -15 ps. At d546694 the same row read -17.2 to -49.6 ps at tt, -7.6 to -59.5 ps at ss and -12.7 to -39.9 ps at ff. The means are now -1.5 ps at tt (8 samples), -2.5 ps at ss and -6.9 ps at ff, and the sigma is 8.0, 7.1 and 8.9 ps, so the systematic part is gone and the spread is as large as before at tt and ff.

The refused samples carry a slow tail of the trim. In tt sample 5 the charge a cycle of the first offset rises to 3.08 fC five cycles after the hold is released and falls to 2.47 fC by the end of the offset. A different CCR (0.5 or 2 pF) left this tail as it was. RZR 15 um cut it (drift 1.09 and 1.34 ps in tt samples 5 and 9, and 14 um about the same), but at 15 um other samples drifted (tt sample 8 by 6.6 ps and ss sample 1 by 16.9 ps, run r3, stopped after 12 samples), and at 13 um ss sample 1 read 2.13 ps.

## Mismatch by source

The kit applies mismatch per instance. Every MOS model of the mismatch sections draws its delvto, factuo, w and l with agauss and scales the draw by the instance parameter mm_ok, so mm_ok=0 on an instance leaves it at its typical values. The breakdown runs the pump bench at tt with the MOS mismatch sections, typical resistors, capacitors and bipolars, and mm_ok=0 on every MOS outside one group:

    python3 scripts/pump_breakdown.py --groups none,drivers,pfd,pump --samples 10

The groups are the pfd, the pump's LV drivers in cpf (every instance named D*) and the rest of cpf's MOS (sources, switches, servo, opamp, bias). It was run on the cpf of d546694, before the replica above (run bd):

| Mismatch in | Samples | spe_ps mean | Sigma |
|---|---|---|---|
| nothing | 1 | -29.3 | |
| drivers | 10 | -29.4 | 5.3 |
| pfd | 10 | -29.6 | 3.8 |
| pump | 9 | -31.7 | 8.7 |

Seed 4 of the pump group read no crossing between -60 and +30 ps. In quadrature the three groups give 10.9 ps, against the 9.1 ps sigma of the tt row at d546694. The pfd's share can't be taken out in cpf, because an up/dn skew in the pfd is a real phase offset to the pump. The drivers' slow edges turn threshold mismatch, their own and that of the steering switches, into timing, so m made them twice as fast. The breakdown of the candidate was not run, so that change is not separated from the rest.

## Operating point

The cpf operating point is fragile, and any change to the hold decides which decks reach one. These are op-only runs of the pump bench deck (all 30 samples), of the cpf bench deck and of the whole-top op deck at ff, with the candidate of run r2 except for the one change named:

| Change | Pump samples with no operating point | cpf bench | Whole top at ff |
|---|---|---|---|
| MUQL 10 um (CUQ 2 to 4 um) | tt 4, tt 10 | reached | reached |
| MUQL 17 um | tt 9 | reached | reached |
| MUQL 18 um | none | reached | failed |
| none (MUQL 20 um) | none | ff failed | failed |
| MUQL 22 um | tt 5 | reached | failed |
| MUQL 26 um | tt 6 | reached | reached |
| MUQL 28 um | none, but tt 10 with hold low | reached | reached |
| MUQL 30 um | tt 3, ff 10 | reached | reached |
| MUQL 40 um | tt 9, tt 10 | reached | reached |
| MUQL 100 um | tt 4 | | |
| RZR 12 or 14 um | ff 10 | | |
| MNRFT m=80 | tt 9, ff 10 | | |
| hold ties rep to vcmb and the servo reads vcmb | tt 1 | | |

In tt sample 4 with MUQL 100 um, dynamic and true gmin stepping and source stepping failed, and the transient operating point then stopped with a time step too small at bgr's pnp (xbgr.xq1). The other failures took the same path. RZR and the capacitors carry no DC current, but they change the gmin path and the transient fallback. With MUQL 28 um tt sample 10 reached its operating point through the transient fallback with hold low, so the replica started unbalanced with rep and cm near 2.3 V. Its first offset read 415 fC in the first cycle and the sample was refused at 18.0 ps with a drift of 17.3 ps (run r4, stopped after 18 samples). An operating point reached is therefore not enough, and hold must be checked as well.

## Why the candidate is not in the schematic

No length of MUQL tried passes every deck. At 20 um the pump row's 30 samples reach their operating points, but the cpf bench and the whole top at ff do not (runs cpf_ff and op_ff with the candidate, and the op-only runs above). The cpf bench at tt and ss read Icp Rsc 3.26 and 3.21 V, iref_settle 0.185 and 0.297 us, and the whole top 50.7 mW at tt and 47.0 mW at ss. The tree's cpf reads 3.25 V of Icp Rsc in the same cpf bench at tt (hand-run copy, run tree_tt), so the bench's figure has moved away from 2.05 V without the replica. The hold's leak must either be set with margin on all three decks at once, or the hold must get a state that does not rest on a weak device at the operating point.

## Earlier candidate, switched by dn

Before the replica above, a candidate that was never in the schematic switched the replica with the dn pulse on both sides and compared rep with cm, with CREP 0.4 pF to VSS, RZR 75 kOhm and CCR 1 pF. In short decks (30 lead cycles, two offsets of 20 cycles) it read -4.1 ps at tt, -5.6 ps at ff and -6.9 ps at ss (runs bal9_tt, bal11_ff, bal11_ss). It had no defined state without dn pulses. In the cpf bench ptrim ran to its rail and Icp Rsc read 12.2 V against 2.05 V (run cpf_tt of that candidate), a timer that tied ptrim to rf_a still left 2.58 V (run cpf8_tt), and a hold that opened the servo's output lost the operating point at ff (run bal9_ff). In the present bench, which reads each offset after 8 cycles, the same scheme with the servo on cm lagged cm by up to 20 mV and read -27.9 ps (run a_tt).

## Start-up and the bench's length

These notes were taken with the DC replica of d546694 and before it, and they set the bench's length.

The pump bench starts from a plain operating point, at which the clock-absent detector holds RST in place of the switched-capacitor resistor on scx. When ref starts, the bias is already settled: vbg and ib_opa did not move in a 1.2 us run at tt with typical models and zero offset (run diag, tree's cpf, looser step control than the bench). Three things move:

- scx falls from 1.2016 V to 1.141 V within 3 cycles, because Cref first takes its charge, and returns to its clocked level (1.1875 V, sampled 1 ns before the ref edge) in about 25 cycles.
- vgp follows, from 2.3419 V at the operating point to 2.3245 V and back to 2.3370 V, within 0.5 mV after about 27 cycles. In tt mismatch sample 1 RST and Cref differ more, and vgp falls from 2.350 V to 2.328 V and creeps back to 2.333 V over about 50 cycles (run new22_tt).
- The replica servo rings. In run diag ptrim fell by 22 mV and rep swung between 1.478 and 1.519 V with a period of about 45 cycles, and in tt sample 1 the charge a cycle of the first offset swung between -1.30 and -2.17 fC between cycles 8 and 25 (run base_tt), which is 12 ps.

The ringing is a fault of the servo and not of the bench. Its zero (RZR 2.6 um of rhigh, about 7 kOhm, with CCR 3.9 pF) sat near the natural frequency of its two integrators, CCR and CREP (2 pF), so the loop had little damping. A step of 0.5 uA into rep, with the clock stopped so that nothing else moves, settled ptrim to 2% in 98 cycles at tt, 115 at ss and 54 at ff (step runs, schematic with corner models and no mismatch). CREP was then made 0.15 pF. With the same zero this raises the natural frequency and the damping together, and the same step settles in 11.8 cycles at tt, 15.1 at ss and 8.7 at ff.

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


The bench has since changed again (d546694). The operating point leaves cm where the switches' leakage puts it, which was 2.2 V against 1.50 V of vcmb in some samples, so the preset now holds for 1.5 us before the clocks start and ties cm to cp, which the clock-absent switch pulls to vcmb. Each offset has 8 cycles, of which the boost cycle and the next 3 are left out. The largest step is 1 ns, which moved spe_ps by under 0.1 ps against 200 ps in four samples. In ss sample 3 and ff sample 10 the operating point comes from ngspice's transient op at 5 ns over 5 us. Every one of the 30 samples then gives a figure, at 33 to 43 s of analysis each with seven samples running at once on an 8-core machine (run p30h, schematic).

## Open points

- A hold whose operating point does not rest on a weak refill device, checked on the pump row's 30 samples, the cpf bench and the whole top at every corner, with hold read at each operating point.
- The slow tail of the trim in tt samples 5 and 9, which the measurement refuses by 0.34 and 0.01 ps. A faster proportional path cut it but drifted elsewhere, so the servo's two time constants need to be set together, probably with less parasitic capacitance on rep.
- The spread (sigma 7 to 9 ps with the candidate). The breakdown of the candidate, ten samples a group, comes first, then the devices that lead it.
- In the loop the replica sees the up pulse, so when div_clk lags the trim follows the up width for a few cycles, as the dn-driven candidate followed dn.
- A planted fault for the pump row waits for the balance. With the servo's input labels swapped in the candidate, the pump bench read no crossing between -60 and +30 ps in both samples run at tt, ss and ff (copy of the tree with the candidate of run r2 and the swap, run fault).
- vgp still creeps back for about 50 cycles after the clock starts, because RST and the switched-capacitor resistor differ by several percent in a mismatch sample.
