# pll_ctrl

pll_ctrl starts the loop, picks the ring's band, trims the pump gain to the ring's measured Kvco/f, detects lock and loss of reference, trims the output duty cycle and holds the registers. It is synthesisable SystemVerilog in rtl/, one module a file, and runs in three clock domains:

- the reference clock (ref_clk, the analog top's `ref` net) runs the sequencer, the lock detector and the duty trim,
- fb runs a free-running edge counter, which the reference domain reads in snapshots, and the loss-of-reference counter,
- the configuration clock (reg_clk) runs the register block, so the status stays readable without a reference.

`ref` is a SystemVerilog keyword, so the port is named ref_clk.

| Module | Domain | Function |
|---|---|---|
| pll_ctrl | all | Top, resets, snapshot handshake, reference toggle, booster mode flops, status crossing |
| pll_pkg | | States, timing constants, pump gain table, firing offset table |
| pll_seq | ref | Start-up, band search, loop-gain trim with the end-band check, acquisition |
| pll_lock | ref | Running difference of reference and fb cycles, stopped fb |
| pll_dcc | ref | Duty trim, direct and chopped |
| pll_firing | ref | Booster taps and phase selects from N |
| pll_fb | fb | Edge counter snapshots, loss of reference |
| pll_regs | reg | CTRL, STATUS, BAND and DCC |
| pll_xfer | two | Multi-bit crossing with held value, request and acknowledge toggles |
| pll_sync, pll_reset_sync | any | Two-flop synchroniser, reset with synchronous release |

## Sequence

After reset the bias is enabled, the pump is off, the band is 8 and the filter is preset to mid. Times below are in reference cycles of 20 ns.

| Step | State | What happens | Cycles |
|---|---|---|---|
| Reset | 0 | Bias start-up, pump off, filter at mid, band 8 | 100 after reset or a rise of enable, 64 after any other restart |
| Band search | 1 | Four binary-search windows on band[3:0], three of 32 cycles and the last of 64 | 32 + 2 x (16 + 32) + (16 + 64) |
| Neighbours | 2 | Those of the result and its two neighbours that no 64-cycle window has counted yet | 1 or 2 x (16 + 64) |
| Loop-gain trim | 4 | Windows at the preset away from the target and at the preset on its side, then mid | 2 x (64 + 256) + 16 |
| Acquisition | 5 | Preset released, pump on in bypass at full current | until lock |
| Locked | 6 | Booster engaged, duty trim runs once | |
| Calibration failed | 7 | cal_fail set, pump off, filter at mid | |

State 3 is not used. Each count window's closing handshake adds about 7 cycles. The behavioural model locks 26.34 to 26.42 us after reset at tt, ss and ff for every N from 12 to 16, and 24.60 us at ff, N = 12, where only one neighbour is left to count (doc/notes/logic-preset-settling.md). The logic bench's loop locks after 26.4 us, or 24.6 us on the ff map at N = 12 and 13.

### Counting fb

The fb domain counts every fb edge in a 10-bit counter. The reference domain asks for a snapshot by flipping `mark`, and fb copies its count into a held register and returns the toggle. The reference domain reads the held value once the returned toggle has passed its synchroniser, so the value has been stable for at least two reference cycles. A window is the difference of two snapshots taken a fixed number of reference cycles apart. Both requests pass through the same synchroniser, so a window count is within one of the true count.

A count window whose snapshot is not acknowledged within 32 reference cycles (fb below about 5 MHz) ends the sequence in state 7 with cal_fail and fb_dead set and the pump off. A dead ring is never counted as zero. The slowest fb that a search meets is about 28 MHz (ss, band 0, N = 16), whose acknowledge takes under 9 cycles.

### Band search

The first three steps count over 32 cycles and the last over 64, and a step keeps its trial bit when the count is at most the window length. A count is within one of the truth, so a 32-cycle step can only misjudge a band within 3.1% of the target, and a band step is 4 to 5 counts of 64 (6 to 8%). The search then ends on that band or its neighbour, and the neighbour step below counts both over 64 cycles. Two steps cannot both misjudge, because their trial bands lie at least two bands apart, or one band apart where the second step counts over 64 cycles.

The last step has counted either the result or the band above it over 64 cycles. The neighbour step counts those of result - 1, result and result + 1 that are left, one or two windows, and the band whose 64-cycle count lies nearest 64 is kept. A band outside 0 to 15 is skipped. The first window needs no settling, since band 8 and the mid preset settle during the wait in state 0.

### Loop-gain trim

The chosen band is counted over 256 cycles at the bottom and top presets, each after 64 cycles of settling. The first window is at the preset away from the target (the top when the chosen band's count at mid was above 64) and the second at the preset on the target's side, so that the filter returns to mid from the side of the lock point. The bias cell sets both presets from a copy of its reference current in an xhigh_po string, at 0.375 V and 1.349 V at tt, so the span does not follow the supply. We design for the tt span of 0.974 V, so

count_hi - count_lo = 256 x (Kvco/f) x 0.974 V

with f the target frequency. The design value of Kvco/f is 0.25 per volt, which gives a difference of 62.3 (GAIN_DESIGN_X2000 = 487 x 256). The gain code is the one whose pump current brings (Kvco/f) x Icp nearest the design value, with each code boundary halfway between two neighbouring currents:

| Count difference | gain[3:0] | Pump current, per mille of code 12 |
|---|---|---|
| 105 or more | 0 | 586 |
| 101-104 | 1 | 607 |
| 98-100 | 2 | 630 |
| 94-97 | 3 | 654 |
| 90-93 | 4 | 680 |
| 87-89 | 5 | 708 |
| 83-86 | 6 | 739 |
| 79-82 | 7 | 773 |
| 76-78 | 8 | 810 |
| 72-75 | 9 | 850 |
| 68-71 | 10 | 895 |
| 65-67 | 11 | 944 |
| 61-64 | 12 | 1000 |
| 57-60 | 13 | 1063 |
| 54-56 | 14 | 1133 |
| 53 or less | 15 | 1214 |

The pump scales every current as 17/(29 - code), in steps of 3.6% to 7.1%, and code 12 gives the design current. The range reaches down to the ring at ss, 1.71 V and -40 C, whose Kvco/f between the presets is 1.41 to 1.61 times the design value and takes codes 2 to 6. At ff and 125 C the trim ends on codes 13 to 15, the top of the range (doc/notes/trim-code-range-slow-cold.md). The pump keeps these ratios in booster mode, because the converters' gain does not depend on the code. The table is held in pll_pkg (gain_permille) and must be kept equal to cells/cp.spice.

A count can be one off, so the difference can be two off, which is 3.2% of 62.3. With half a code step (1.8% to 3.6%) on top, the residue of the trim can reach 7% in the worst case, against 4% in the loop-gain budget. The model bench's trim_residue reads 3.15, 2.21 and 5.03% at tt, ss and ff, and 4.21% at the crossing slow_cold (doc/notes/trim-code-range-slow-cold.md). At ff, N = 16 the co-simulated logic keeps band 5, which counts as near 64 as band 4, with code 8, and that trim leaves -5.03% (doc/notes/logic-preset-settling.md). The BAND register holds both counts per 128 cycles so that they fit 8 bits.

The preset reaches each level through the bias ladder and two transmission gates into C1, settling in the end with time constants of about 80 ns at the bottom, 195 ns at mid and 220 ns at the top (benches/preset.sp at tt, schematic). After 64 cycles vctrl is within 3 mV of the top level at tt and 6 mV at ss, where 16 cycles left it 211 and 252 mV short (doc/notes/logic-preset-settling.md).

The presets still follow the bias current times xhigh_po, which spreads by up to 3% over the corners. The span is 0.958 V at ss and 1.003 V at ff (`signoff sim -j 1 signoff/oshspur.toml bias --corner tt,ss,ff`, schematic), so the trim reads Kvco/f 1.7% low at ss and 3.0% high at ff. At ff that puts N = 12 and 13 on code 7, whose residue against Kvco/f alone is -4.3 and -4.8%. doc/notes/logic-gain-window-supply.md describes the supply-fed ladder that this replaced.

### End bands

A search that ends on band 0 or 15 is judged by the trim's second window, which is at the window edge on the target's side. cal_fail is set only when that count over 256 cycles is still on the wrong side of 256. The pump then stays off and the filter at mid until the next restart. With CTRL.gain_override set, that window is counted alone.

### Lock

Once the pump is on, a snapshot is taken every 32 cycles. The count of each window is subtracted from 32 and added to a running difference. The windows are contiguous, so each window edge's crossing error cancels in the sum and the running difference of a locked loop stays within plus or minus one. Lock is asserted after four windows in a row within that bound, and dropped as soon as the difference moves further. A difference that leaves the bound is cleared and counting starts again. A ring 2% slow moves it by 0.64 a window and drops lock within three windows.

When lock asserts the booster is engaged (bypass = 0, quarter = 1) unless CTRL.bypass is set. One mode flop, clocked by the reference edge, drives quarter and, through an inverter, bypass. In lock the reference edge coincides with the fb edge, so the mode changes one clock-to-output delay after the detector pulse starts. The flow must keep that delay above the detector's reset delay (255 to 441 ps over corners) and 0.3 ns below the first firing, which rises at least 2.81 ns after the fb edge (doc/notes/flow-booster-mode-delay.md). If lock drops, the booster is bypassed again.

The acquisition timer starts when the pump is turned on and runs for 1024 cycles (20.5 us) through every drop of lock. The band search is repeated when lock has not asserted by the end of the timer, or when lock drops a second time within it. A lock that returns after a drop leaves the booster bypassed until the timer ends, because a ring that cannot reach its target can still pass four windows, at any phase error. A drop after the timer has ended starts it again. After two searches started this way without a lock that lasts to the end of the timer, the next failure sets cal_fail.

A snapshot of the lock detector that is not acknowledged within 8 reference cycles means fb has stopped. Lock clears at once and the band search is repeated with the pump off. Its first window then times out and sets fb_dead, or counts normally if fb runs again by then.

### Loss of reference

The reference domain flips `ref_toggle` every fourth reference cycle. During band search fb can run at half the reference rate, and a toggle flipped every cycle would then be sampled at a constant phase and read as a lost reference. fb synchronises the toggle and clears its counter on every change. After 64 fb cycles without a change lor is set.

lor asserts the reset of the reference domain's sequencer, lock detector and duty trim asynchronously, so lock clears, the pump turns off and the filter is preset to mid at once, with the reference stopped. The snapshot handshake, the CTRL receiver and the bias timer stay out of that reset. When the reference returns, the first toggle change clears lor, the sequencer reset is released two reference cycles later and the sequence starts again with the 64 cycles of state 0, without the bias wait. STATUS reads lock = 0 and state 0 while lor is set. Vctrl is not held through a loss.

### Duty trim

The trim runs once after the first lock of each sequence, unless CTRL.trim_override is set. It is a binary search on trim[4:0] from code 16, first with chop = 0 and then with chop = 1, which swaps the comparator's inputs and inverts its output. dutyc is synchronised by two flops and sampled 10 cycles (200 ns) after each trim change, which leaves the comparator 160 ns to decide. The trim is the rounded mean of the two codes, (direct + chopped + 1) / 2, and dcc_done is then set.

The code is then held: it does not follow temperature, and a drop and return of lock, or a band search that follows one, does not run the trim again. Only a restart of the sequence clears dcc_done and trims again after the next lock: a CTRL write that changes any field except bypass, trim_override and trim, or a loss and return of the reference. Writing CTRL.trim_override and trim sets a code at once but runs no trim. After a large change of die temperature a user must therefore restart the sequence, for example by writing enable low and then high, and the clock is off frequency until the new lock (26.4 us after enable rises in the logic bench's reenable cases). Without it, the code found at one end of -40 to 125 C can leave the duty at or outside the limits of 48 to 52 % at the other: in the outbuf bench a code found hot stops clk_out once the die cools to -40 C at the slow corner, and a code found at -40 C at the fast corner reads about 47.9 % at 125 C (doc/outbuf.md, Trim sequence).

### Firing codes

For each firing k = 0 to 3 the quarter count is q = k N + s, the phase select is sel_k = q mod 4 and the tap pins carry (floor(q / 4) - 1) mod N. The offset s comes from pll_pkg (firing_offset) and must equal FIRING_OFFSETS in oshspur/top.py, which the circuits' benches use. The logic bench takes the offsets from oshspur/top.py and fails when the RTL does not follow them. The codes depend on N alone and are static while the loop runs.

| N | s | tap0 / sel0 | tap1 / sel1 | tap2 / sel2 | tap3 / sel3 |
|---|---|---|---|---|---|
| 12 | 3 | 11 / 3 | 2 / 3 | 5 / 3 | 8 / 3 |
| 13 | 4 | 0 / 0 | 3 / 1 | 6 / 2 | 9 / 3 |
| 14 | 4 | 0 / 0 | 3 / 2 | 7 / 0 | 10 / 2 |
| 15 | 5 | 0 / 1 | 4 / 0 | 7 / 3 | 11 / 2 |
| 16 | 5 | 0 / 1 | 4 / 1 | 8 / 1 | 12 / 1 |

## Clock-domain crossings

| Signal | From | To | Scheme |
|---|---|---|---|
| CTRL (23 bits) | reg | ref | pll_xfer: held value, request and acknowledge toggles |
| state, BAND and DCC fields (51 bits) | ref | reg | pll_xfer, sent whenever the value differs from the last one sent |
| mark, ref_toggle | ref | fb | Two-flop synchroniser |
| snapshot acknowledge | fb | ref | Two-flop synchroniser, snapshot read after it |
| lock, cal_fail, dcc_done, fb_dead | ref | reg | Two-flop synchroniser |
| lor | fb | reg | Two-flop synchroniser |
| lor | fb | ref | Asynchronous assertion of the sequencer reset, synchronous release |
| dutyc | analog | ref | Two-flop synchroniser |

A CTRL write that arrives while a transfer is open is kept as pending, and when the acknowledge returns the register's present value is sent, so the newest write always arrives. Every async reset is asserted asynchronously and released on the local clock.

## Ports

| Port | Dir | Width | Function |
|---|---|---|---|
| ref_clk | in | 1 | 50 MHz reference (`ref` on the analog top) |
| fb | in | 1 | Divider output |
| dutyc | in | 1 | Duty comparator, high when the duty is above 50% (with chop = 0) |
| rst_n | in | 1 | Asynchronous reset, active low |
| reg_clk | in | 1 | Configuration clock |
| reg_write | in | 1 | Write strobe, sampled on the rising reg_clk edge |
| reg_address | in | 2 | Register address |
| reg_write_data | in | 32 | Write data |
| reg_read_data | out | 32 | Read data of the addressed register, combinational from flops |
| en | out | 1 | Bias enable (CTRL.enable) |
| pump_en | out | 1 | Pump enable |
| preset | out | 1 | Filter preset switch |
| preset_sel | out | 2 | 0 mid, 1 window bottom, 2 window top |
| bypass | out | 1 | Detector straight to the pump |
| quarter | out | 1 | Pump at a quarter current per firing |
| gain | out | 4 | Pump gain code, 12 nominal |
| band | out | 4 | Ring band |
| n | out | 5 | Divide ratio |
| tap0 .. tap3 | out | 4 each | Firing compare values |
| sel0 .. sel3 | out | 2 each | Firing phase selects |
| trim | out | 5 | Duty trim code |
| chop | out | 1 | Comparator inputs swapped |
| lock | out | 1 | Lock, reference domain |
| lor | out | 1 | Loss of reference, fb domain |
| cal_fail | out | 1 | Band search could not reach the target, or fb is dead |

Every output is known during and after reset (tb/pll_ctrl_reset_tb.sv).

## Registers

Writes to addresses 1 to 3 are ignored. The register block leaves reset two configuration clocks after rst_n rises, and an earlier write is lost. Reset values are in brackets.

| Address | Register | Bits | Field |
|---|---|---|---|
| 0 | CTRL | 0 | enable [1] |
| | | 5:1 | n [14] |
| | | 6 | bypass [0], keep the booster bypassed after lock |
| | | 7 | band_override [0] |
| | | 11:8 | band [8], used with band_override |
| | | 12 | gain_override [0] |
| | | 16:13 | gain [12], used with gain_override |
| | | 17 | trim_override [0] |
| | | 22:18 | trim [16], used with trim_override |
| 1 | STATUS | 3:0 | state (table above) |
| | | 4 | lock |
| | | 5 | lor |
| | | 6 | cal_fail |
| | | 7 | dcc_done |
| | | 8 | n_refused |
| | | 9 | fb_dead, no fb edges in a count window |
| 2 | BAND | 3:0 | band found |
| | | 11:4 | count of the last window |
| | | 15:12 | gain code |
| | | 23:16 | count_lo, trim count at the bottom preset per 128 cycles |
| | | 31:24 | count_hi, trim count at the top preset per 128 cycles |
| 3 | DCC | 4:0 | trim found |
| | | 9:5 | direct code |
| | | 14:10 | chopped code |

A CTRL write with n outside 12 to 16 is refused whole. CTRL keeps its value, and n_refused is set until the next accepted write. A change of any CTRL field except bypass, trim_override and trim restarts the sequence and clears cal_fail and fb_dead. The bias wait is repeated when enable rises, while other restarts wait the 64 cycles of the mid preset. bypass and the trim fields act at once. Counts saturate at 255.

## Co-simulation wrapper

The behavioural model runs pll_ctrl through d_cosim with model/pll_ctrl_model.sv, whose ports are at most 8 bits wide because the Verilator shim of d_cosim garbles ports wider than 32 bits (doc/model.md, Logic). An earlier flat wrapper with one 40-bit input and one 52-bit output vector was dropped for that reason.

## Verification

`python3 benches/logic.py` (bench `logic`, also `make logic`) builds the Verilator bench tb/pll_ctrl_tb.cpp from source, runs it, runs the Icarus reset test and prints cases, failures, unknown_outputs and cpu_minutes. The figures below come from that run on the RTL with the behavioural loop, which takes about 0.25 CPU minutes, most of it the Verilator build.

The bench closes the loop around a behavioural analog part: a ring whose frequency is interpolated from the band maps in tests/cases (schematic runs of benches/vco.sp at tt, ss and ff), a three-state detector, a pump of 24 uA times the gain code's ratio (a quarter per firing in booster mode, so a wrong bypass and quarter pair changes the gain), R1 and C1 of the filter with the presets at the map's lowest, middle and highest vctrl, the divider at the present n, and a duty corrector of 0.44% a code whose comparator has a 1.5% offset and decides 140 ns after each change. The preset pulls C1 to each level with the time constants above. The ring's frequency follows its current after en rises, which is zero for 0.32 us and reaches 95% at 1.6 us (an exponential after the dead time), and a case can stop the ring altogether. The reference phase, the configuration clock's period and phase, the ring's start phase and the duty offsets are drawn from a fixed seed for each case. The map files are read at run time and a header other than `band,vctrl,f_mhz` stops the bench. Throughout every case the bench also checks that the firing codes follow N and the offsets of oshspur/top.py, that the booster is engaged only on a reference edge within 1 ns of an fb edge, and that lock, pump_en and preset are right at the edge where lor rises.

| Case | Checks | Result |
|---|---|---|
| search_{tt,ss,ff}_n12 .. n16 (15) | Lock within 30 us of reset, band within two counts of the nearest at mid, cal_fail low, no cycle slip over 5 us | pass |
| gain_{tt,ss,ff} | Gain code within the range that counts one off allow, and within one of the ideal code; BAND counts within two of the model | pass |
| endband_ff_n12 | ff map scaled so that band 0 is 4% above 600 MHz at mid: locks on band 0, cal_fail low | pass |
| endband_ss_n16 | ss map scaled so that band 15 is 4% below 800 MHz at mid: locks on band 15, cal_fail low | pass |
| calfail_tt_n16 | tt map scaled so that band 15 at the top preset is 10% below 800 MHz: cal_fail, pump off, preset, STATUS state 7 | pass |
| coincident_tt | 50 us with every fb edge moved onto its reference edge: lock held, no lor | pass |
| slow2pct_tt | Ring held 2% slow at every band after lock: lock drops (2.5 us), never returns, a search follows and cal_fail is set (38.6 us) with the pump off | pass |
| chatter_{tt,ff}_{0p5,1p0,1p5}pct (6), chatter_tt_1p0pct_late | Map scaled 2 us (30 us for _late) after lock at N = 14 until the band tops out 0.5, 1 or 1.5% below the target: a band search follows (6 to 16 us), lock rises at most 3 times in 200 us (1 or 2 seen), the booster engages only on the new band, and lock then holds for the last 100 us with no slip | pass |
| drop_once_tt | Ring held 2% slow for 3 us after 30 us of lock: one drop, lock returns (3.4 us) with the booster bypassed, no search, booster engaged when the restarted timer ends (20.5 us after the drop) | pass |
| fbstop_tt | fb stopped in lock: lock clears within 1 us (300 ns), cal_fail and fb_dead (2.3 us), pump off for 20 us, STATUS state 7; fb back: no restart by itself; N = 15 written: locks, fb_dead and cal_fail clear | pass |
| deadring_tt | Ring dead from reset: cal_fail and fb_dead (2.9 us), pump never on, no lor; ring back, enable written low and high: locks 26.4 us after enable rose | pass |
| reenable_tt_n14, reenable_ff_n12 | enable written low for 2 us and high in lock: the same band as from reset, lock within 30 us of enable rising (26.4 and 26.4 us) | pass |
| reenable_ff_n16 | the same at N = 16 on the ff map, where bands 4 and 5 tie at 61.8 and 66.2 counts of 64: band 4 after enable rose, band 5 from reset, lock 26.4 us after enable rose (doc/notes/logic-reenable-band-tie.md) | fail |
| refstop_tt | 200 us of lock without lor or lock drop; reference stopped for 10 us: lor after 1.6 us with lock, pump and preset right; band search 2 us after the return and lock again | pass |
| status_refstop_tt | STATUS with the reference stopped reads lock 0, lor 1, state 0 | pass |
| ctrl_two_writes_tt | N = 13 and N = 15 written with the reference stopped: locks at N = 15 | pass |
| n_write_locked_tt | N = 15 to 16 written in lock: n takes no other value, relocks | pass |
| n_refused_tt | N = 17, 11, 0 and 31 refused, CTRL and n unchanged, lock held | pass |
| duty_chop_tt, duty_chop_ss | Trim within one code of the 50% crossing, direct and chopped codes apart by the offset | pass |
| bypass_register_tt | CTRL.bypass keeps the booster bypassed in lock, clearing it engages the booster | pass |
| override_ff | Band and gain overrides reach the pins and the loop locks | pass |

The bench runs 45 cases, and reenable_ff_n16 fails on the ff map of e3415a2. On the RTL before these fixes (commit f2f388e) the same bench failed 13 of them with 67 failed checks: slow2pct_tt searched 4 times in 150 us without cal_fail, the chatter cases rose 25, 49 and 12 times in 200 us at 0.5, 1 and 1.5% with no search, drop_once_tt engaged the booster at once on the relock, fbstop_tt still read lock 1 in state 6, deadring_tt cycled through the sequence with no cal_fail, and reenable_tt_n14 and reenable_ff_n16 chose band 8 and did not lock within 40 us. reenable_ff_n12 passed there, because the first window's band reads fast even at part of the ring's current.

The end-band and cal_fail cases use scaled copies of the maps, made inside the bench, because the maps as simulated do not miss at the ends.

Loop-gain figures of the gain cases (N = 14), with Kvco/f between the presets at 0.375 V and 1.349 V:

| Map | Band | Gain code | Kvco/f, per volt | Icp x Kvco/f against design |
|---|---|---|---|---|
| tt | 5 | 10 | 0.276 | -1.2% |
| ss | 9 | 12 | 0.254 | +1.8% |
| ff | 3 | 9 | 0.300 | +1.9% |

Every case takes its ideal code. With 128-cycle windows and the pump's earlier table (20/(24 - code)) the tt case took code 3 (+3.7%), because its difference of 33.9 counts lay just under the boundary of 34. These figures come from `python3 benches/logic.py` on the band maps in tests/cases.

The planted fault tests/faults/logic_one_sided_search.patch drops the absolute value from the band distance, so the search never keeps a band above the target. The bench then fails search_ff_n13, endband_ff_n12 and drop_once_tt (failures = 3, `python3 benches/logic.py` on a patched copy of this RTL).

The RTL reads in yosys with read_slang, as the stock flow's slang front end does (SYNTH_HDL_FRONTEND = slang). read_slang of rtl/pll_pkg.sv and the other files, then `synth -top pll_ctrl -flatten` and `check -assert`, gives 2302 generic cells and no latch (2235 before the fourth gain bit). Yosys's own read_verilog does not take the package import, so the flow must use the slang front end.

## Physical flow

`python3 benches/flow.py` (bench `flow`, also `make flow`) runs flow/run.sh, which takes pll_ctrl from rtl/ through the kit's stock OpenROAD flow ($FLOW_HOME) for sky130hd, from synthesis to the final report, in a fresh folder (build/flow by hand). The flow's own `make lvs` fails as installed and is not run. The bench reads the reports with oshspur/flowreport.py and prints the violations (routing DRC, nets that break the antenna rule, and slew, capacitance and fanout violators of the final report), the worst setup and hold slack over the two corners, the area, the power and its CPU time.

| Setting | Value |
|---|---|
| Front end | slang (SYNTH_HDL_FRONTEND) |
| Slow corner | ss, -40 C, 1.60 V |
| Fast corner | ff, -40 C, 1.95 V |
| Derate | 5 %, late paths 1.05 and early paths 0.95, set in the SDC |
| Floorplan | 35 % core utilisation, square, placement density 0.40 |
| Repair margins | 0.1 ns for setup and for hold |
| Ports | not buffered |

The kit has no library at 125 C or at 1.71 V, so both corners lie beyond the specification's range. At 1.60 V the cold library is slower than the one at 100 C, by 0.24 ns on the path to bypass, so it is the slow corner. The flow repairs both corners together, and a script after its final report (flow/corners.tcl) writes each corner's worst slack and power on the extracted parasitics, because the stock report gives only the worst over both.

### Constraints

flow/pll_ctrl.sdc holds three clocks:

| Clock | Period | Reason |
|---|---|---|
| ref_clk | 20 ns | 50 MHz reference |
| fb | 7.8 ns | the ring's highest frequency in the tt, ss and ff band maps over the smallest N of 12, rounded down (1521 MHz, ff, band 15 at the top of the window, in the maps before e3415a2; 1469 MHz since, so 7.8 ns is the tighter period) |
| reg_clk | 25 ns | faster than the 27 to 43 ns periods that the logic bench draws |

The three clocks are unrelated and are declared as asynchronous groups. Every signal between their domains is one of the crossings in the table above: a two-flop synchroniser, a value held under request and acknowledge toggles and read only after the toggle has been synchronised, or the asynchronous assertion of a reset whose release is synchronised. rst_n reaches only reset synchronisers and dutyc only its own synchroniser, so both are false paths.

| Ports | Constraint | Reason |
|---|---|---|
| reg_write, reg_address, reg_write_data | 0.5 to 2 ns after the falling reg_clk edge | the bus master drives on the falling edge |
| reg_read_data | 2 ns before the rising reg_clk edge | the master samples on the rising edge |
| en, pump_en, preset, preset_sel, gain, band, n, taps, sels, trim, chop, lock, cal_fail | 5 ns before the next ref_clk edge | static levels for the analog top |
| lor | 2 ns before the next fb edge | status level |
| bypass, quarter | 0.5 to 2.5 ns after the ref_clk edge, as path delays | after the detector pulse (reset delay up to 441 ps) and 0.3 ns before the first firing |

The inputs are driven by a buf_2 and the outputs load 10 fF. The clock ports are driven by a clkbuf_8, which the analog top must provide for ref_clk (doc/notes/flow-booster-mode-delay.md).

### Results

From `signoff sim signoff/oshspur.toml flow` on commit c415a78 (run folder build/signoff/oshspur.sim.flow). `python3 benches/flow.py` on a clean clone of commit ec933f7 printed the same figures.

| Figure | Slow | Fast |
|---|---|---|
| Worst setup slack | 0.014 ns | 1.680 ns |
| Worst hold slack | 0.369 ns | 0.090 ns |
| Power | 2.90 mW | 4.33 mW |

| Figure | Value |
|---|---|
| Violations | 0 (routing DRC 0, antenna 0, slew, capacitance and fanout 0) |
| Cell area | 28,911 um2, 41 % of a 265 by 264 um core in a 268 by 268 um die |
| CPU | 9.3 minutes, 6.4 of them in detailed routing |

These figures are from the run with the lower bound of the mode window at 0.2 ns. The SDC now holds it at 0.5 ns, above the detector's held-back reset, and the flow bench of the clean-clone sign-off run of b313186 gave the same figures (0 violations, 0.0136 ns setup, 0.0898 ns hold, 28,911 um2, 9.4 CPU minutes). With the fourth gain bit, `signoff sim signoff/oshspur.toml flow` at 8982e02 gave 0 violations, 0.012 ns setup, 0.078 ns hold and 29,242 um2. The worst setup path is bypass at the slow corner, 2.49 ns after the ref_clk pin against 2.5 ns, so the 0.3 ns kept for the booster's mux and the pump's switch has only 14 ps beside it. The earliest mode change is quarter at 0.68 ns at the fast corner. The worst hold slack is a reset removal check at the fast corner. The power is the flow's report_power with its default activity, with every clock at its SDC rate (fb at 128 MHz), so it is an upper figure for the logic and not its power in lock. The bench prints the larger of the two corners (power_mw).
