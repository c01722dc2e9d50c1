Design review
=============

The plan was reviewed before design by reviewers who worked concrete cases through it by calculation. Each finding below held for the plan and changed it. The last column names the test or run that covers the finding in this repository, or says plainly that none does yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A plain three-step binary band search keeps the last band whose count at vt_mid is at or above the target. With 20% overlap a target 79 to 126 MHz below that band's centre needs vtune above 2.6 V, so the loop rails although the next band would lock near 1.4 V. About 40% of words fail.
     - serious
     - BAND also counts the neighbouring band and keeps the nearer one. The bands are planned with 40% overlap. The vtune window comparators move the band if the loop still rails.
     - Window comparators are in cpf (unit bench ``benches/cpf.sp``). Logic bench (``benches/logic_tb.sv``, bench ``logic``, row logic_bench) cases window_b1 to window_b4, a word in the failing window of each band whose window holds an accepted word (bands 0, 5 and 6 have none), and rail_high and rail_low, which must move the band. The model bench's 33-word sweep is not built yet.
   * - DR-2
     - A 64-cycle frequency count resolves 15600 ppm, so a loop railed 1.2% off reads as locked, and a new word written while locked is never recalibrated.
     - serious
     - Lock is judged by phase (``wide`` from the pfd) over 256 cycles and dropped on 4 in 64. The window comparators drop lock. Every word write recalibrates from BAND.
     - ``wide`` is in the pfd (unit bench ``benches/pfd.sp``, leads and lags). Logic bench cases rail_high and rail_low (a railed loop drops lock and recalibrates), jump_up and jump_down (a full-range word jump while locked relocks), and div_leads, div_leads_partly and div_lags (no lock claimed while wide fires).
   * - DR-3
     - The reference stops while locked. Logic on ref_clk freezes with lock high, the pump rails vtune within about 1 us, and a register read over a ref_clk bus stalls.
     - serious
     - A watchdog on div_clk clears lock after 16 cycles without a reference edge, sets ref_lost and holds vtune at vt_mid. Registers run on pclk.
     - Logic bench cases ref_stop_locked (lock clears within 20 div_clk cycles, ref_lost set, vt_sel at vt_mid, relock on return), which also reads STATUS over pclk while the reference is stopped.
   * - DR-4
     - The trim measures only Kvco, but loop gain also follows Icp Rsc, which the kit's corners move by 1.235 at ff and 0.826 at ss when Icp is resistor-defined.
     - serious
     - The pump's unit current comes from a switched-capacitor reference clocked at fref, so Icp Rsc is a capacitor ratio. The icp table is indexed by N_int as well.
     - ``benches/cpf.sp`` prints Icp and Icp Rsc at each corner. The bandwidth rows of the model bench are pending.
   * - DR-5
     - A single MOS varactor gives a local Kvco from 0.36 to 1.45 times the two-point slope, so bandwidth spans 0.55 to 1.48 MHz, and a two-point vco bench cannot see it.
     - serious
     - The varactor is split into segments at staggered gate biases. The vco bench prints f(vtune) in 0.1 V steps for every band. TRIM counts between vt_lo and vt_hi.
     - Bench ``vco`` (``benches/vco_bench.py``), its table and per-band Kvco. The model bench rows are pending.
   * - DR-6
     - At ss the inverter-chain reset path is 1.65 times slower than at ff, and the worst of ten mismatch samples gives 17 to 19 ps of static phase error against 15 ps.
     - serious
     - The reset delay is a stage starved from a bias current (200 to 260 ps over corners). Pump sources are sized for 1% sigma. The schematic budget is 12 ps at ss.
     - Bench ``pump`` (row static_phase_error, 10 mismatch samples a corner) and ``benches/pfd.sp`` (reset width at each corner).
   * - DR-7
     - A settling run with a behavioural oscillator driving a behavioural divider at 3.3 GHz needs 1.3 M time points, and a corner takes 34 minutes.
     - minor
     - The oscillator and divider of the settling run are one phase-domain element that emits only div_clk edges.
     - Bench ``loop``, settling run. Its wall time is recorded in the README.
   * - DR-8
     - TRACK from a lock point 0.84 V away needs 6.5 us to hold 10 ppm, and TRIM counts that start before vtune settles read Kvco low.
     - minor
     - The preset drives vtune through the opamp as a follower, and every count waits 0.3 us. TRACK is given 7 us.
     - Follower settling in ``benches/cpf.sp``. The lock_time row of the model bench is pending.
   * - DR-9
     - round(26.24 x 2^16) is 1719665, one above the accepted range, so a request for 3.28 GHz is refused.
     - minor
     - The register block accepts 1635778 to 1719665.
     - Logic bench cases low_end and high_end (1635778 and 1719665 accepted and locked) and below_low and above_high (one step outside, refused with PSLVERR, running word kept, word_error set).

A second review of the plan found the cases below by reading the plan and the specification, with no simulation. Each held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - wide was timed from the reference edge, so div_clk leading by up to 6.5 ns ended both pulses before the 1.5 ns check. An oscillator 1600 ppm fast would read as locked.
     - serious
     - wide is timed from each pulse's own rising edge and held to the next reference edge.
     - Rows wide_lead, wide_lag and wide_quiet of bench ``pfd`` at every corner. Logic bench cases div_leads and div_lags, and the planted fault ``tests/faults/logic_clean_run.patch`` (a lock detector that does not clear its run on wide), which the logic bench catches in case div_leads_partly.
   * - R2-2
     - No bench switched en on with bgr on transistors, so the 2 us START budget was assumed. A slow or stuck bandgap would let BAND and TRIM count on moving presets.
     - serious
     - bgr's settling from en is measured at each corner (0.50 to 0.68 us). A start-up deck ramps both supplies from zero and steps en on the whole top in START's codes; the oscillator's tail current is the slowest part (90% 1.08 us after en at ss), so START is now 1.6 us.
     - Bench ``bgr`` (settle_us) and bench ``startup`` (schematic): bgr within 1% 0.43, 0.31 and 0.30 us after en at ss, tt and ff, vtune on vt_mid 0.37, 0.79 and 0.66 us, tail at 90% 1.08, 0.78 and 0.60 us. The swing itself is bounded by the tail current and not read, because a running tank stops the power-up with a time step too small.
   * - R2-3
     - Had Cs left C2 at ref's rising edge, early and late pump charge would see gains 1.125 apart, an in-band beat of up to 2.7 ps rms at N = 25 + 1/256.
     - serious
     - Cs is connected to C2 while ref is high and reset while ref is low, away from the pulses.
     - Bench ``cpf`` prints both gains, but its read-out is not trusted yet (pending ``case/cs_phase``).
   * - R2-4
     - A reference gap during TRIM adds about 400 edges to a count whose Kvco difference is about 30, so cal_fail is set for good although the reference returns.
     - serious
     - A returning reference discards any count in progress and restarts from BAND in every state.
     - Logic bench cases ref_stop_band and ref_stop_trim: the reference stops during calibration, no cal_fail is set, and calibration restarts from BAND and locks.
   * - R2-5
     - A 64-cycle band count resolves 15.6 MHz, so a band up to 44 MHz away can be kept and vtune lands near 0.57 or 2.53 V, outside the varactor's linear range.
     - serious
     - The two final candidate bands are recounted over 256 reference cycles each (about 4 us more).
     - Logic bench: every locking case checks that the kept band is the nearest at vt_mid, and cases window_b1 to window_b4 put the target between two bands.

A third review read what had been built and measured it. Its cases are below, each measured on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - The settling deck at tt spent 178 s in its operating point (9,600 Newton iterations from held inner states) and 600 s a simulated microsecond, with 188 accepted and 52 rejected points a reference cycle. Its 100 ps step was also its largest step. With the loop closing at 1.2 us and 4.5 us after it, a corner needed over an hour against the bench's 30 minutes.
     - serious
     - The settling deck holds no inner state and has an explicit largest step, now 50 ps, because a divider edge that comes before the reference edge has nothing to shorten the step ahead of it (13.3 ps rms scatter at 100 ps, 3.4 ps at 50 ps). Its d_cosim modulator had cut trtol to 1 for the whole circuit, and the deck sets it back to 7. The loop closes at the first suitable reference edge after 0.5 us, and the run length comes from the linear model with the measured gain.
     - Bench ``loop`` prints its points and rejected points a reference cycle and its wall time. In the clean-clone CI run at 382ee86 the settling run at tt reached its operating point by dynamic gmin in 2 s and took 1,148 s of wall time for 6.33 us, with 195 accepted and 15 rejected points a reference cycle, 3.4 iterations a point and 2,445 equations, and read 2.159 ppm over the last 1 us; ss and ff read 5.152 and 5.972 ppm in 1,179 s and 1,317 s.
   * - R3-2
     - No block set had a DC operating point. div failed in a plain op (the self-heating limiter of an npn13G2 returned NaN, and a diode stack sat across VDDA), bgr, pfd and cpf had none together, and the unit-current servo had none at ff. Every bench held inner nodes with .ic or .nodeset values, and in CI the loop and vco benches stopped at their operating points.
     - serious
     - Fixed at tt, ss and ff for the whole top, the oscillator bench and the divider bench. The divider's bias stack is fed from a current. Its CML cells run from a rail mirrored from the bias, so they cannot latch before the bias exists, and a clock-absent detector clears every CMOS hold node and sets the converter and the second cell to a rest state while the oscillator is still. The detector's pump gate is held at VDDD by 10 kOhm, so the gmin steps cannot release the clears while the latches decide. pfd has weak keepers for its rest state. cpf has a DC start for its unit-current servo, drives its preset switches and non-overlap latch hard, and gives its leakage-held nodes a DC path. The npn13G2 of the divider and the oscillator run with selft=0 (pending ``figure/hbt_selft``). Every bench is free of .ic, .nodeset and uic, and every multi-block deck runs with KLU. The loop bench's ten-cycle decks, whose op failed at one corner or another with every set-up tried, run with pivots of at least 1% of their column (pivrel 1e-2) and the modulator's drivers on VDDD, and converge by dynamic gmin at tt, ss and ff. Two of the 30 pump samples still need ngspice's transient op.
     - Bench ``op`` (row op_power) met at every corner in the clean-clone CI run at 382ee86 (50.24, 46.60 and 55.96 mW at tt, ss and ff), and the loop bench's ten-cycle decks reached their operating points at every corner there, and bench ``vco`` reached its operating point in all eight bands at every corner. Bench ``div`` divides by every modulus 16 to 31 at tt, ss and ff from its operating point, reached by dynamic gmin. An op-only set of 39 decks (whole top, oscillator bands, divider, loop survey, alignment and ten-cycle decks at the three corners) converges in 36; the pump bench reached its operating point in 29 of 30 samples.
   * - R3-3
     - The replica branch of the pump has its switches held on, so the tail feedback matches DC currents and not the switching charge of equal up and dn pulses. With the real pfd the integral pump gave a net charge worth -77 ps a cycle at zero phase. The closed-loop pump bench took 286 s a sample and did not settle in its 0.8 us.
     - serious
     - The pump bench is now open-loop (fixed offsets around zero, net charge a cycle on C1, the static phase error where it crosses zero). The balance of the switching charge is left to the corners work.
     - Bench ``pump``, open-loop, 10 mismatch samples a corner: at d546694 every sample reads, -17.2 to -49.6 ps at tt, -7.6 to -59.5 ps at ss and -12.7 to -39.9 ps at ff. An up-driven replica with a DC hold (doc/pump_balance.md) cut the systematic part to a few ps but lost operating points and is not in the schematic. Pending ``static_phase_error``.
   * - R3-4
     - The unit-current reference started with its gate at 3.27 V from the static operating point and settled at about 1 V/us to 2.34 V, so the loop waited 1.2 us before it could close and most of the 2 us START budget went to it.
     - serious
     - A clock-absent detector in cpf closes a resistor of about 1/(fref Cref) across the servo's capacitor while the reference is stopped, so the operating point sits at the clocked value. It opens at the first clock phase.
     - Bench ``cpf`` prints iref_settle_us: 0.185 us at tt, 0.297 us at ss and 0.329 us at ff. The bench runs with KLU and a 100 ps largest step, without which its transients stopped with a time step too small after a reference edge.
   * - R3-5
     - The oscillator's gain collapses in the upper half of the tuning range (band 3 at tt: 67 MHz/V from 0.5 to 1.55 V, 10 MHz/V from 1.9 to 2.25 V), against 15% of its mean from 0.7 to 2.4 V. A lock point above 1.9 V has a fifth of the gain, so bandwidth after trim cannot hold 25%.
     - serious
     - Fixed in the schematic ahead of the corners work. The NMOS segments switched near their tap less the threshold, so every knee lay below 1.55 V. The segments are now PMOS with the gate on vtune and the well on VDDA, and their taps spread the knees over 0.5 to 2.6 V. Over 0.7 to 2.4 V the local gain is within 15% of its mean in every band that holds 3.2 GHz (40 to 52 MHz/V), from transient decks at tt, ss and ff with the divider input as a passive load.
     - The vco bench runs every tuning point from its own operating point and row kvco_flat judges the spread from vt_lo to vt_hi (8.6% tt, 12.4% ss, 7.6% ff), row kvco_positive the least gain from 0.5 to 2.6 V (7.1, 1.0 and 14.1 MHz/V), vco bench runs at 59c348c (schematic). The top of the range at ss is thin (pending ``figure/kvco_top_ss``).
   * - R3-6
     - The leaf schematics were written by Python from device lists and two benches by generators, with tests that compared the committed files to their output, so a schematic edited in xschem was overwritten. Many device notes were one generic phrase. The loop bench carried its own netlist parser to move inner states between runs.
     - style
     - The .sch and .sp files are the sources, and the generators and their tests are gone. Every device note gives its own reason. The loop bench holds no inner state and parses no netlist.
     - The generators and their tests are removed. Nothing checks the wording of device notes.

A fourth review read the netlists, benches and documents after the loop first locked on transistors at tt and ff, and reran the whole CI. Its cases are below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-1
     - Static phase error in the pump bench read -14.0 to -52.2 ps at tt, -4.3 to -56.8 ps at ss and -12.7 to -31.3 ps at ff. A systematic part near -30 ps comes from the replica's switches being held on, and a spread of about 40 ps over ten samples has no known source.
     - serious
     - Left to the corners work: the replica is to be driven by the same up and dn pulses, and the spread broken down by family of devices at tt.
     - Bench ``pump`` prints spe_ps for every sample. Nothing covers the balance yet (pending ``static_phase_error``).
   * - R4-2
     - A divider npn13G2 (xtop.xdiv.xq45) sees 1.433 V from collector to emitter at ff in the ten-cycle run, above the least BVCEO of 1.4 V. The divider's own bench is biased from an ideal 20 uA, while bgr gives 22.46 uA at ff.
     - serious
     - A shared 400 Ohm rppd with 1.35 pF feeds the collectors of the first cell's six followers from vcml. The div and pfd unit benches are biased from transistor bgr as in the top.
     - Bench ``div`` from bgr: 1.248, 1.224 and 1.280 V at tt, ss and ff with every modulus right (77c8dd5). Row loop_vce of bench ``loop``: 1.309, 1.198 and 1.352 V (loop bench runs at 5a2815e, schematic).
   * - R4-3
     - The specification names an sg13_hv accumulation-mode varactor, while the oscillator uses sg13_hv_pmos segments with the well on VDDA (an inversion-mode varactor), and the pending list and a test said sg13_hv_nmos.
     - serious
     - Every record now says what the netlist holds. The pending row kit/svaricap states the deviation and its measured cause (sg13_hv_svaricap stops every transient above 50 C, so ss at 125 C can't run), and the datasheet says it too.
     - ``tests/test_kit_svaricap.py`` shows the stop at 60 C and the run at room temperature. Pending ``kit/svaricap``.
   * - R4-4
     - After 1.4 us of 2 ns up pulses from vt_hi and 1.3 us of dn pulses from vt_lo the cpf bench reads vtune at 3.00 and 0.05 V at ff, still moving, and below about 0.4 V the top varactor segment sees more than 3.3 V across its oxide. vtune rails whenever the loop is out of lock.
     - serious
     - The oscillator's top tap came down from 3.20 to 2.79 V and carries two segments, and the vco bench reads the oxide with vtune at 0.05 and 3.0 V, where the cpf bench's pulse trains end at ff.
     - Row var_oxide: gate to channel 3.105, 2.911 and 3.273 V at tt, ss and ff (vco bench at 59c348c, schematic).
   * - R4-5
     - The README's gain figure (within 15% from 0.7 to 2.4 V) came from decks outside the repository, while the vco bench read spreads of 32 to 64% at ff with 2.5 ns vtune steps.
     - serious
     - The vco bench runs every tuning point in its own deck from its own operating point and prints the least and largest local gain and the spread.
     - Rows kvco_flat and kvco_positive (see R3-5).
   * - R4-6
     - The varactor taps divide VDDA, so the oscillator moves by -22 to -42 MHz/V of VDDA against a Kvco near 43 MHz/V, and no bench reports supply pushing.
     - moderate
     - The vco bench prints pushing from VDDA +0.1 V in bands 0 and 7. The taps stay on VDDA, because a ladder fed from a current source would need about 0.3 mA to keep the tuning response fast.
     - Printed, judged by no row: -24.1/-17.9, -21.5/-8.8 and -24.5/-34.7 MHz/V at vtune 0.5/2.6 V at tt, ss and ff (vco bench at 59c348c). Pending ``figure/vco_pushing``.
   * - R4-7
     - The settling run preset vtune to the lock voltage of its own table, so the phase-domain oscillator started on frequency and lock_ppm read near zero even with the pump dead.
     - serious
     - The settling run now starts from the chip's own preset, bgr's vt_mid into cpf, so the loop must pull in whatever frequency separates vt_mid from the lock point, and it closes with a 200 ps phase step. In the run's own f(vtune) table vt_mid lies 10 to 12 MHz from the lock point at every corner, so every run pulls in frequency; that staircase table reads low against points started from their own operating point, so the oscillator itself starts further from the word. A planted dead pump (``tests/faults/dead_pump.patch``, the integral pump's tail gate on VSS) shows lock_ppm failing at tt all the same. The model's lock time and step comparison are still to come with the model.
     - Bench ``loop`` (row lock_typical at tt, row lock at every corner): 2.159, 5.152 and 5.972 ppm at tt, ss and ff in the clean-clone CI run at 382ee86 (schematic). ``make loop-dead-pump`` on a copy of c3fd8c9 read 31.08 ppm at tt, with a mean phase error of 267.5 ps over the lock window (schematic).
   * - R4-8
     - The divider's clock-absent detector, its kick capacitor, switched rest offsets, the 10 kOhm hold on its pump gate and the mirrored CML rail were added for the operating point, and no bench checks that the detector stays released on a weak running clock.
     - moderate
     - No circuitry was added for the simulator. The divider's cell 2 rest pull R51 is 40 kOhm, so the detector releases at ss on bgr's current, and the div bench reads the detector's release after a gradual start at the least swing (0.25 V a side) and its hold while the input runs.
     - Rows div_rest_release (34, 54 and 16 cycles at tt, ss and ff) and div_rest_hold (0), div bench at 77c8dd5. The release margin at ss is about 5% of ib_div, and at ss and -40 C the detector does not release (pending ``figure/div_rest_margin``).
   * - R4-9
     - The clean-clone CI took 87 minutes (536 CPU-minutes), 333 of them in the pump bench's 30 samples, and the vco bench started four ngspice runs of its own at each corner.
     - serious
     - Every bench runs one ngspice at a time, the loop bench too (step 1, then the ten cycles, then the settling run). The pump bench holds its preset 1.5 us at a 1 ns largest step before three offsets of 8 cycles, about 35 s a sample on a quiet core, and the vco bench runs 54 one-point decks a corner.
     - The clean-clone CI run at 5d6f777 took 40 minutes on 8 cores; the limits file lists the loop bench's rows first, so it started with signoff and took 33.4, 31.9 and 38.8 minutes at tt, ss and ff. The README records the whole run's minutes. The 30-minute aim is not met (pending ``figure/ci_minutes``).
   * - R4-10
     - The pfd and div benches read as generator output (a 40-line PWL with time going back, about 170 unrolled measures), xschem/div.sch carried 441 notes of templated phrases, and README and datasheet gave two pfd reset widths at tt.
     - style
     - Both benches drive from a few pulse sources and measure in loops. The divider's notes say what is particular to each device. One reset width is given.
     - Benches ``pfd``, ``pfd_slip`` and ``div`` at tt before and after the change gave the same figures, except wide_trip_dn_ps (-1.34 ps). The rewrite also found that the old pfd bench read wide_lead_4000_high while wide was still held from the previous case, so that row could not fail. Each lead case now follows a clearing cycle.
   * - R4-11
     - range_high read 3.3194 GHz at ss, 1.2% above 3.28 GHz, before any wiring between coil, bank and core.
     - moderate
     - A switched extension on each bank bit makes the bank steps about 30% larger and the fixed tank capacitor falls to 0.81 pF.
     - Rows range_low_margin and range_high_margin: 2.9533 to 3.4588 GHz at tt, 2.8228 to 3.3862 GHz at ss, 3.0244 to 3.5115 GHz at ff (vco bench at 59c348c, schematic). At the crossings the vco bench does not reach an operating point (pending ``figure/crossings``).
   * - R4-12
     - The README gave the settling run's table distance, 10 to 12 MHz, as the oscillator's; the datasheet called the cpf bench's pulse-train ends the vtune range.
     - style
     - Both now name their run.
     - None; documents only.
