# Control logic (sfs_ctrl)

sfs_ctrl is the synthesisable SystemVerilog that starts the synthesizer, calibrates the oscillator band and the pump current, closes the loop and watches it. It runs in three clock domains. The host reaches it over APB3 on pclk, the sequencer and lock detector run on ref_clk (125 MHz), and the modulator, the calibration counters and the reference watchdog run on div_clk, which keeps running from the oscillator while the reference is gone.

| File | Module | Clock | Contents |
|---|---|---|---|
| rtl/sfs_ctrl.sv | sfs_ctrl | all | top level, reset synchronisers, output overrides |
| rtl/sfs_regs.sv | sfs_regs | pclk | APB3 registers, sticky status bits |
| rtl/sfs_seq.sv | sfs_seq | ref_clk | state machine, band search, trim, reach check |
| rtl/sfs_icp.sv | sfs_icp | none | icp table built by a constant function |
| rtl/sfs_lockdet.sv | sfs_lockdet | ref_clk | lock detector on wide |
| rtl/sfs_count.sv | sfs_count | ref_clk, div_clk | count of both div_clk edges in a reference window |
| rtl/sfs_watchdog.sv | sfs_watchdog | ref_clk, div_clk | missing reference detector |
| rtl/sfs_handshake.sv | sfs_handshake | any two | request and acknowledge crossing of a word |
| rtl/sfs_sync.sv | sfs_sync | any | two-flop synchroniser |
| rtl/sfs_rst_sync.sv | sfs_rst_sync | any | reset synchroniser |
| rtl/sfs_mash.sv | sfs_mash | div_clk | MASH 1-1 modulator, shared with the co-simulation shell |

## Ports

| Port | Dir | Width | Clock | Function |
|---|---|---|---|---|
| rst_n | in | 1 | async | reset, active low |
| pclk | in | 1 | | APB3 clock |
| psel, penable, pwrite | in | 1 | pclk | APB3 control |
| paddr | in | 8 | pclk | byte address |
| pwdata | in | 32 | pclk | write data |
| prdata | out | 32 | pclk | read data |
| pready | out | 1 | | tied high |
| pslverr | out | 1 | pclk | error response |
| ref_clk | in | 1 | | 125 MHz reference |
| div_clk | in | 1 | | divider output, fvco / (16 + p) |
| wide | in | 1 | async | pfd pulse still high 1.5 ns after its rising edge |
| vt_low, vt_high | in | 1 | async | vtune below 0.6 V, above 2.5 V |
| en | out | 1 | ref_clk | bgr and oscillator enable |
| band | out | 3 | ref_clk | capacitor bank, 0 is the highest frequency |
| icp | out | 6 | ref_clk | pump current code, Icp = Iu (16 + icp) |
| vt_sel | out | 2 | ref_clk, div_clk | 0 loop closed, 1 vt_mid, 2 vt_lo, 3 vt_hi |
| p | out | 4 | div_clk | divider modulus less 16 |
| lock | out | 1 | ref_clk, div_clk | loop locked |

wide, vt_low and vt_high enter through two-flop synchronisers on ref_clk, so every decision on them is two reference cycles late.

## Registers

| Address | Name | Access | Bits |
|---|---|---|---|
| 0x00 | FREQ | RW | [20:0] fcw, reset 1677722 (3.2000008 GHz) |
| 0x04 | CTRL | RW | [0] enable, reset 0. [1] dither, reset 1 |
| 0x08 | STATUS | RO, bits 2 and 3 write 1 to clear | [0] lock, [1] cal_fail, [2] ref_lost, [3] word_error, [6:4] state, [10:8] band, [21:16] icp |
| 0x0C | KVCO | RO | [15:0] count at vt_hi less count at vt_lo from the last trim, two's complement |

- A FREQ write outside 1635778 to 1719665 (the whole 32-bit value is compared) answers PSLVERR, keeps the running word and sets word_error. Every accepted FREQ write, even of the same word, restarts calibration from BAND while enabled.
- The state field reads OFF 0, START 1, BAND 2, TRIM 3, TRACK 4, LOCKED 5. A failed calibration stays at TRIM with cal_fail set.
- Any other address, unaligned ones included, answers PSLVERR and reads 0. A write to KVCO, or to the read-only bits of STATUS, is ignored without an error.
- prdata and pslverr are registered in the setup cycle, so a transfer takes the two APB cycles with pready high.
- STATUS and KVCO reach pclk through a handshake and lag the sequencer by a few cycles of each clock. The lock bit is also masked by the watchdog, so it reads 0 while the reference is missing even though the frozen ref_clk side still holds LOCKED.

## Sequence

| State | Outputs | Action | Reference cycles | Time |
|---|---|---|---|---|
| OFF | en 0, vt_sel 1, icp 24, band 0, p 9, lock 0 | wait for enable | | |
| START | en 1, vt_sel 1, p 9 | bgr and oscillator start | 200 | 1.6 us |
| BAND | vt_sel 1, p 0 | three search counts and a neighbour count of 64 cycles, two choice counts of 256 cycles, 38 cycles of settling before each | 996, and about 8 for each count to return | 8.35 us measured |
| TRIM | vt_sel 2, then 3, then 1, p 0 | counts of 512 cycles at vt_lo and vt_hi after 38 cycles each, table, reach check, 38 cycles at vt_mid | 1139, and about 7 for each count to return | 9.22 us measured |
| TRACK | vt_sel 0, p from sfs_mash | loop settles, lock detector armed | | 7 us budget |
| LOCKED | lock 1 | watches wide, vt_low and vt_high | | |

TRACK begins about 19.1 us after the enable write, which leaves about 10.9 us of the 30 us lock-time limit for the loop to settle. These times were measured in Icarus around a behavioural oscillator, at 19.5 us before START was cut from 2.0 to 1.6 us. START covers the oscillator's tail current, which the startup bench puts at 90% 1.08 us after en at ss (schematic).

Normal operation runs as follows:

- Enable rising moves OFF to START and clears cal_fail. Enable falling returns to OFF from any state and also resets the div_clk side of the logic (see Resets).
- BAND searches band[2:0] from the most significant bit, keeping a bit while the 64-cycle count is at or above the target. The result and the next band down in frequency form a pair (bands 6 and 7 if the result is 7). The neighbour count measures the member of the pair that the last search step did not. If both members then lie on the same side of the target, the pair moves by one band towards it. Both members are recounted over 256 cycles and the one nearer the target is kept, the higher-frequency band on a tie.
- TRIM counts at vt_lo (0.9 V) and vt_hi (2.2 V), takes D = count(vt_hi) - count(vt_lo), writes it to KVCO, and loads icp from the table. The modulator is started during the last 38 cycles at vt_mid, so the divider already runs at the word's modulus when the loop closes.
- TRACK closes the loop. LOCKED is entered after 256 consecutive reference cycles with neither wide nor a window comparator set.
- LOCKED returns to TRACK when a fourth cycle with wide falls within 64 cycles of the first, and the lock detector then needs another 256 clean cycles.

The following cases restart from BAND and clear lock in the same cycle:

- an accepted FREQ write in BAND, TRIM (including the failed state), TRACK or LOCKED. In START the new word is simply used when BAND begins.
- vt_low or vt_high in LOCKED.
- vt_low or vt_high held for 128 consecutive cycles in TRACK. A loop still acquiring can swing briefly past a comparator, so TRACK filters the flag, and a cycle with the flag set is never counted as clean.
- the reference returning after the watchdog declared it lost, from BAND, TRIM, TRACK or LOCKED. Any count in progress is discarded.

## Counts and targets

Each count is the number of rising and falling edges of div_clk at P = 16 inside a window of M reference cycles, so the word's own target is fcw M / 2^19 (204.8 at M = 64, 819.2 at M = 256 and 1638.4 at M = 512 for the reset word). The comparisons are made in integers: count x 2^13 against fcw for the search, and |count x 2^11 - fcw| for the choice.

The gate is a ref_clk flop that is high for exactly M cycles. It is synchronised separately on the rising and on the falling edge of div_clk, and each edge has its own counter, so the sum resolves half a div_clk period. Counters saturate at 2047 each. The sum returns to ref_clk through a toggle and a synchroniser, about six reference cycles after the window closes. A count that has not returned 64 cycles after its window is taken as 0, which ends in cal_fail when div_clk is dead.

## Trim and icp table

TRIM checks two things before it loads icp. Either failure sets cal_fail, keeps en high and vt_sel at 1 with p at 9, and never asserts lock until a new word or a new enable. A reference loss in BAND or TRIM never sets cal_fail, because the returning reference restarts BAND before any count that spans the loss is used.

- Reach. The vt_lo and vt_hi counts are extended linearly by 0.4 V at each end, to 0.5 V and 2.6 V. With Cl and Ch the 512-cycle counts, the target fcw / 1024 must satisfy 13 Cl - 4 D <= 13 fcw / 1024 <= 13 Ch + 4 D, which is evaluated as 13312 Cl - 4096 D <= 13 fcw <= 13312 Ch + 4096 D.
- Table. The entry for D and N_int = fcw[20:16] is icp = round(11980 (2 N_int + 1) / (512 D)) - 16, which is round(40 (29.95 / D) (N / 25.6)) - 16 with N = N_int + 0.5. It holds Icp Kvco / N at its value for 200 uA, 45 MHz/V and N = 25.6. The constant function build_table in sfs_icp computes all entries at elaboration, with rounding half up. An entry outside 0 to 63, a D of 0 or less or of 128 or more, or an N_int other than 24, 25 or 26 is invalid.

| N_int | Valid D | icp at the lowest D | icp at D = 30 | icp at the highest D |
|---|---|---|---|---|
| 24 | 15 to 73 | 60 | 22 | 0 |
| 25 | 16 to 76 | 59 | 24 | 0 |
| 26 | 16 to 80 | 62 | 25 | 0 |

## Reference watchdog

A ref_clk flop toggles on every falling edge of the reference. It is toggled on the falling edge so that, in lock, where the rising edges of ref_clk and div_clk line up, div_clk samples it half a period away from its transition. On div_clk it passes a two-flop synchroniser, and 16 div_clk cycles without a change declare the reference lost. With the synchroniser and the falling-edge toggle, lock clears 16 to 20 div_clk cycles after the last reference edge (logic bench, cases ref_stop_locked, ref_stop_band and ref_stop_trim).

- The loss flips a toggle and raises hold. hold forces vt_sel to 1 and masks lock at the outputs, because everything on ref_clk is frozen with the reference.
- On pclk the toggle sets the sticky ref_lost bit, and a synchronised copy of hold masks STATUS.lock.
- When reference edges return, the toggle reaches ref_clk through a synchroniser. The sequencer restarts BAND and acknowledges in the same cycle, and hold is released only once the acknowledgement is back on div_clk, so vt_sel never returns to 0 in between.

## Clock domains and crossings

| From | To | Signals | Method |
|---|---|---|---|
| pclk | ref_clk | fcw, enable, dither, write toggle | sfs_handshake, 24 bits |
| ref_clk | pclk | lock, cal_fail, state, band, icp, KVCO | sfs_handshake, 30 bits |
| ref_clk | div_clk | fcw, dither, P = 16 mode, modulator run | sfs_handshake, 24 bits |
| ref_clk | div_clk (both edges) | count gate | two-flop synchroniser on each edge |
| div_clk | ref_clk | count | toggle through a synchroniser, data held from the toggle |
| ref_clk (falling) | div_clk | reference phase | two-flop synchroniser |
| div_clk | ref_clk | loss toggle | two-flop synchroniser |
| ref_clk | div_clk | loss acknowledge | two-flop synchroniser |
| div_clk | pclk | loss toggle, hold | two-flop synchroniser |

sfs_handshake sends its word again whenever the source value differs from the last word sent and no transfer is in flight, so the destination always ends at the latest value. The FREQ write toggle travels inside the settings word, so two writes of the same word in one transfer restart calibration once.

p is the output of a div_clk flop in sfs_mash or forced to 0 by a div_clk mode flop, so it settles within a flop delay and a multiplexer of the rising edge of div_clk. sfs_mash is held in its own reset outside TRACK and LOCKED, where its reset value gives P = 25.

## Resets

rst_n is asserted asynchronously everywhere and released through a two-flop reset synchroniser in each domain. Two further synchronisers take rst_n AND en, one on ref_clk for the return side of the counter and the source side of the word handshake, and one on div_clk for the counter, the word handshake, the mode flops and sfs_mash. The oscillator stops when en falls, so these flops are reset without a clock and p returns to 9 at once. The watchdog stays on the plain rst_n synchroniser, so its toggle never jumps when en falls.

A testbench must drive rst_n from high to low after time zero. With en low there is no div_clk, and a reset held low from time zero gives the div_clk flops no edge in simulation.

## Timing exceptions for the flow

- pclk, ref_clk and div_clk are asynchronous to each other. Paths into the first flop of every synchroniser can be cut. The held word of each handshake and the count result are stable for at least two destination cycles before they are sampled, so a maximum delay of one destination period is enough for them.
- The AND of rst_n and en drives the asynchronous resets of the run synchronisers and is a reset path, not a data path.
- The falling-edge counter and gate chain in sfs_count are timed at the full div_clk period. The copy of the falling-edge count into a rising-edge flop is a half-period path with no logic between the flops, and must stay timed.
- The reference phase flop in sfs_watchdog is clocked on the falling edge of ref_clk. The kit has no falling-edge flop, so synthesis places an inverter in its clock and in the clock of each falling-edge flop of sfs_count.

## Lint, synthesis and reset test

| Check | Command | Result |
|---|---|---|
| Lint | `make lint` (verilator --lint-only -Wall on the eleven files) | no warnings, no waivers |
| Synthesis | `make synth` (rtl/synth.ys with PDK_ROOT filled in) | 3189 cells, 51294 um2, no latch |
| Reset test | `iverilog -g2012 -o build/logic_reset_tb.vvp benches/logic_reset_tb.sv` with the same eleven files, then `vvp -n build/logic_reset_tb.vvp` | reset_unknown = 0 |

The synthesis figures are for sg13g2_stdcell_typ_1p20V_25C. Of the 3189 cells, 505 are sg13g2_dfrbpq_1 flops (24739 um2, 48% of the area), and the netlist is written to build/sfs_ctrl_synth.v. rtl/synth.ys fails if a latch cell remains before or after mapping, and it runs `check -assert` before synthesis. read_slang turns an incomplete always_comb into a combinational loop rather than a latch cell, and only the check catches that form. Both forms were planted in a copy of the RTL and both stopped the script with an error.

The reset test holds rst_n low for 20 reference cycles with all three clocks running and every input driven. It counts the X or Z output bits during reset, at release, 20 reference cycles later, during reads of all four registers, and 140 cycles after release. It prints `reset_unknown = N` and one line for each unknown bit. On copies of the RTL with a single reset removed it gave 2 (lock or en of sfs_seq), 32 (p of sfs_mash), 96 (prdata of sfs_regs) and 28 (dst_data of sfs_handshake). A missing reset on hold in sfs_watchdog stays invisible (0), because both outputs that it drives are already at the same values from the sequencer while reset is held.
