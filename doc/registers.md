# Quasp registers

The control logic (`qsp_ctrl`) is an APB3 slave on `ref_clk`. Every register is 32 bits wide at a word address, PREADY is always high, and each transfer takes the usual setup and access cycles. A write to a read-only or unmapped address, and a read of an unmapped address, complete with PSLVERR high and change nothing. Bits that a table does not list read as zero and ignore writes.

`rst_n` resets every register at once, without a clock. The band search then starts on `ref_clk`, the calibration waits for `locked`, and the status that comes from `cal_clk` reaches these registers through two-flop synchronisers, so it lags the pins by two or three `ref_clk` cycles.

## Map

| Address | Name | Access | Reset |
|---|---|---|---|
| 0x00 | CONTROL | read-write | 0x0000_0003 |
| 0x04 | STATUS | read-only | 0x0000_0040 |
| 0x08 | IRQ_ENABLE | read-write | 0x0000_0000 |
| 0x0C | IRQ_PENDING | read, write 1 to clear | 0x0000_0000 |
| 0x10 | BAND | read-only | 0x0000_0003 |
| 0x14 | TRIM | read-only | 0x8888_8888 |
| 0x18 | DSC_OFFSET | read-only | 0x0000_0000 |
| 0x1C | LIMIT | read-write | 0x0000_0021 (33) |
| 0x20 to 0x3C | ERROR0 to ERROR7 | read-only | 0x0000_0000 |

## CONTROL

| Bit | Name | Meaning |
|---|---|---|
| 0 | auto_relock | A loss of lock starts a new band search. |
| 1 | cal_enable | The calibration runs in the background while `locked` is high. |
| 2 | test_start | Writing 1 starts the self-test after the decision in flight. Reads 0. |
| 3 | restart | Writing 1 starts a new band search with the preset applied. Reads 0. |

A write of 0 to `cal_enable` holds the calibration sequencer in reset. The trims and the offset keep their codes, and a pending trim write is dropped. When the calibration runs again it starts from decision 0 with those codes. A self-test can run with `cal_enable` low, which reads the spacing at the codes that the trims hold (all 8 after reset, so the untrimmed spacing).

A start request while a self-test runs, or while `locked` is low, is ignored.

## STATUS

| Bit | Name | Meaning |
|---|---|---|
| 0 | locked | The lock detector has seen 128 unbroken alternations and no break since. |
| 1 | lost_lock | Sticky. Lock was lost since this bit was last cleared. It is bit 0 of IRQ_PENDING. |
| 2 | cal_done | Every trim and the offset have reversed on their latest step at the same time, so the calibration dithers. It stays set until the calibration restarts. |
| 3 | cal_fail | A trim or the offset sat at an end stop at the start of 16 rounds in a row. It stays set until the calibration restarts. |
| 4 | test_fail | The last self-test found an error above LIMIT or a search that ended at either end of the offset range. Cleared when a self-test starts. |
| 5 | test_busy | A self-test is running. |
| 6 | preset | The preset is applied, because of reset or a band search. |

The calibration restarts after a loss of lock, after `cal_enable` goes low, and after reset, and each restart clears `cal_done` and `cal_fail`.

## Interrupts

`irq` is high while any bit of IRQ_PENDING is set together with the same bit of IRQ_ENABLE. A pending bit is set by its event and cleared by writing 1 to it. An event in the same cycle as the clear wins.

| Bit | Event |
|---|---|
| 0 | loss of lock (a broken alternation after `locked`) |
| 1 | `cal_fail` rising |
| 2 | the end of a self-test, finished or ended early |

## BAND, TRIM and DSC_OFFSET

| Register | Bits | Meaning |
|---|---|---|
| BAND | 2:0 | The band code on `band[2:0]`. Higher codes run faster. |
| TRIM | 4k+3:4k | The code on `trim`k, for k = 0 to 7. Buffer 0 is the reference and stays at 8. |
| DSC_OFFSET | 7:0 | The calibration offset, sign and magnitude: bit 7 set for negative, bits 6:0 the magnitude, so -127 to 127 steps. |

TRIM and DSC_OFFSET are copied whole from `cal_clk` by a handshake, so a read never mixes an old and a new code. The copy is refreshed every few cycles. During a self-test, DSC_OFFSET still shows the calibration offset, not the trial values on the pins.

## Self-test results

| Register | Bits | Meaning |
|---|---|---|
| ERRORk | 31:0 | Spacing error s_k = p_(k+1) - p_k of phase k, in offset steps, signed (two's complement), rounded to whole steps with halves away from zero |
| LIMIT | 7:0 | Largest error magnitude, in offset steps, that passes |

For each triple (k-1, k, k+1) the self-test runs an 8-step binary search of the signed offset v, from the top bit of v + 128, keeping a bit when `cmp` is 0. It ends at the largest v whose reading is not above zero, and a result of -128 or 127 counts as a search that ended at either end of the range. With a_k = -v_k, the mean of the eight a_k (the shared offset) is removed, and the differences are summed around the ring with the constant that makes the eight errors sum to zero. The logic works in 1/64 of a step and rounds at the end. Each triple takes eight decisions of 80 ns at 800 MHz, so the whole test takes about 5.1 µs.

The errors are copied when `test_busy` falls and hold until the next self-test ends. A loss of lock during the searches ends the test early and leaves the previous errors and `test_fail`. Reset clears them.

The reset value of LIMIT is 12 ps over the largest offset step measured at any corner and at 600 to 800 MHz, rounded down, so that it holds over the whole range. The `dsc` bench measured these steps (schematic DSC with the drawn comparator's extraction, `signoff sim signoff/quasp.toml dsc --corner CORNER` at commit df43713):

| Corner | Step at 800 MHz (ps) | Step at 600 MHz (ps) |
|---|---|---|
| tt_1v80_27c | 0.2504 | 0.3311 |
| ss_1v71_105c | 0.2359 | 0.3118 |
| ff_1v89_m40c | 0.2776 | 0.3623 |

The largest, 0.3623 ps, gives 33 steps, which the parameter `LIMIT_RESET` of `qsp_ctrl` holds. A part that runs at 800 MHz only can write 43, which is 12 ps over the largest step at 800 MHz (0.2776 ps). At a smaller real step the same count is a tighter limit in picoseconds, so a part out of limit never passes, but a part at 0.2359 ps reads 12 ps as 51 steps and fails with either value.

## Decision timing

Every decision, of the calibration or of the self-test, takes four cal_clk cycles, 80 ns at 800 MHz. The sensing controls move on these edges:

| Edge of cal_clk | Controls |
|---|---|
| e0, rising | `sel` one-hot on the triple, `dsc_reset` high, `dsc_offset` set, and a trim or offset write that is due lands |
| e1, rising | `dsc_reset` low, `dsc_run` high |
| e2, rising | `dsc_swap` high |
| e3, rising | `dsc_run` low |
| falling edge after e3 | `cmp_clk` high, `sel` all low |
| e4, rising | `cmp` taken, `cmp_clk` and `dsc_swap` low; e4 is the e0 of the next decision |

Between decisions every control is low and `dsc_offset` shows the calibration offset. The DSC takes `dsc_run` and `dsc_swap` on its own pc edge, so its integration can end up to one output period after e3, and the comparator's preamplifier needs 3 ns on the last pulse pair. The latch therefore waits half a cal_clk period after e3, which gives 10 ns at 800 MHz, and `sel` holds the triple until then.

The flops behind that edge are the sequencer's only ones on the falling edge of cal_clk. Their paths to and from the rising-edge flops have half a cal_clk period, 10 ns at 800 MHz. `cmp_clk` is the AND and each bit of `sel` the XOR of one rising-edge and one falling-edge flop. Only one flop of a pair changes on any edge, so neither output glitches, and `sel` can take the same triple again at e4.
