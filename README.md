# keyram

keyram is an SRAM start-up key macro in IHP SG13G2. Its 16 x 16 array of 6T sg13_lv cells powers
up to values set by the cells' own mismatch, and those 256 values are the device fingerprint from
which a key store's fuzzy extractor derives its key, so no key is held in non-volatile memory. The
macro also reads and writes like a small SRAM, and it has one production test mode, bitline-biased
start-up margining, which flags the cells whose mismatch is too small to repeat.

Every block is a hand-written SPICE subcircuit of kit devices in `cells/`, one a file, with the
reasons for its sizes beside the devices. The array is drawn by `layout/keyram_array.tcl` (Magic,
the kit's device generators, a ring of dummy cells), and every bench of the macro simulates its
Magic extraction (capacitance only). The schematic array netlist and the cells' starting values
for the settled-array benches are typed out by `scripts/gen_array.py` and are generated files.
`keyram_core` holds the array side (array, switch, precharge, decoder, bitline pull-downs, sense
amplifier inputs, margin block last); the top cell `keyram` adds the control block, the write data
latches with the drivers of the pull-downs, the sense latches and the replica column that times
reads, so that no power-up simulates the write logic or the read timing. The benches in `benches/` are plain ngspice decks, or deck bodies that the scripts in
`scripts/` assemble where one bench needs several simulations.

## Block diagram

```
 VDD ──┬───────────────────────────────────────────────────────────────┐
       │ keyram_switch: PMOS header, Miller slew loop, VDDA discharge  │
       │   MID from an inverter on VDDA, RDY_RAW from the header gate  │
       └──── VDDA (switched array supply) ───┐                         │
                                             │                         │
 A[3:0] ─► keyram_decoder: latches, predecoders, WL drivers on VWL ─► WL[15:0]
 CLK, CS, WE ─► keyram_control: latches, PCBL, PCBLB, EQ_N, WLEN, RWL, SAE, WEN, READY
 RWL ─► keyram_replica (VDD): five cells on a replica bitline ─► DONE: WLEN low, SAE
 MARGIN_EN, MARGIN_POL, WL_ALL, CLEAR                                  │
                                                                       │
   keyram_precharge x16 (VDDA) ─┐                                      │
   keyram_array 16 x 16 (VDDA) ─┼─ BL[15:0], BLB[15:0]                 │
   keyram_margin (VDDA, last) ──┤  gated rppd divider, BLTAP, WLTAP    │
   keyram_pulldown x16 ─────────┤  write and clear NMOS                │
   keyram_write x16 (VDD) ──────┘  D latch, pull-down drivers          │
   keyram_sense x16 (VDD) ──────── BL, BLB ─► Q[15:0]                  │
```

Only the array side is switched. The array, precharge and the margin divider run from VDDA. The
wordline drivers run from VWL, which the decoder ties to VDD, or to the divider's wordline tap
WLTAP in margining. Everything else runs from VDD.

## Results

The figures below come from `.ci/run` on a clean clone of a20ef81, 2026-12-26 (`signoff run` on
both configurations), at the sign-off's fixed mismatch samples: keyram_array SIGNOFF PASS, and
keyram SIGNOFF OPEN, with every row met except the own row sense_offset, which is listed in
signoff/pending. The margining rows, the mode-off divider current and the supply's fall during
the ramp (0.15 mV at most, against 0.19) changed with the divider's taps and its 90 um tracking
device; every other row equals the clean-clone run of f0ee337. The margin block has since
changed its tracking device (4 um, gate at 0.6 of VDD, d2eac36): the margining rows, taps, sag,
vdda_release and divider currents below are those of the 90 um device, and the present block's
are in the margining paragraph below and the datasheet's Margining section. Every bench
of the macro simulates the extracted array (capacitance only) with every other block as a
schematic with junction areas. The model rows compare the real-number model with transistor
power-ups of the same seeds.

| Row | Limit | Figure | Corners | Seeds | Bench |
|---|---|---|---|---|---|
| function_typical | 0 bits | 0 and 0 | tt | 2 | function |
| function | 0 bits | 0 on both seeds at every corner | all five | 2 | function |
| access | at most 6 ns | 0.54 (ff, -40 C) to 1.40 ns (ss, 125 C); 15 of 15 runs complete | all five, -40, 27, 125 C | none | access |
| read_power | at most 150 uW | 127.79 and 127.48 uW, 0 read errors | tt | 2 | power |
| ramp | 0.5 to 2 us | 0.69 (ff) to 1.33 us (ss); 0.92 to 0.94 us at tt | all five | 2, 4 at tt | powerup |
| ramp_stability | at most 50 mV | at most 0.15 mV from the 10% point on | all five | 2, 4 at tt | powerup |
| fraction_ones | 35 to 65% | 50.0, 54.7, 51.2, 49.2% | tt | 4 | powerup |
| uniqueness | 35 to 65% | 55.08 and 49.61% | tt | 2 | uniqueness |
| reproducibility | at most 10% | 2.73 and 2.34% (1.08 and 1.32 V at 125 C) | tt, four supply and temperature corners | 2 | reproducibility |
| margining_coverage | at least 90% | 100 and 100% (8 of 8 and 6 of 6 flipped cells flagged) | tt | 2 | reproducibility |
| margining_flagged | at most 20% | 13.28 and 17.19% | tt | 2 | reproducibility |
| margining_off_bits | 0 bits | 0 and 0 | tt | 2 | reproducibility |
| margining_off_current | at most 10 nA | 0.079 to 0.32 nA at tt, ss, sf; 3.0 to 6.3 nA at fs and ff | all five | 2, 4 at tt | powerup |
| cell_noise (stretch) | at most 3 mV | 0.49 mV, estimate from `.noise` of one cell inverter cut from the extracted array | tt, 125 C | none | noise |
| latchup_rule, wide_metal_rule | 0 | 0 and 0 | drawn array | none | rules |
| model_agreement | at least 97% | 98.83, 99.22, 100, 97.66% | tt | 4 | model |
| fhd_hot_model (stretch) | at most 5% | 2.73 to 4.69% (model, noise sigma an estimate) | tt | 4 | model |
| sequencer_bench, sequencer_reset | 0 checks, 0 outputs | 0 and 0 (Icarus, the sequencer against the real-number model) | none | none | sequencer |
| sequencer_setup_slack, sequencer_hold_slack | at least 0 ns | 1.19 ns setup (slow), 0.12 ns hold (fast), 5% derate | slow and fast libraries | none | flow |
| sequencer_route | 0 violations | 0; 2,599 cells, 54,813 um2 of cells | | none | flow |

Own rows of the same run: late_address_and_data 0 and 0 bits; margining_first_read_supply 1080 mV
and margining_readout 0 errors on both seeds at 1.08 V (function_margin); model_agreement_typical
98.83 and 99.22%; divider_off_current 0.018 to 6.19 nA over the five corners (the margin block
alone on a settled array supply); remanence_bits 0 and 0; sense_offset 12.97 and 16.82 mV at tt,
15.49 and 17.60 at ss, 20.77 and 25.39 at ff, 9.17 and 12.15 at sf and 23.46 and 28.54 mV at fs,
against its 10 mV (open).

In the remanence power-up all 256 cells hold the complement of the enrollment on a settled array
supply until PWR_EN falls (remanence_imprint_bits 256, split 1200 mV), and the sequencer's
power-down, clear and power-up follow. Every cell ends at its enrollment value, and the residue at
the PWR_EN edge, 6.74 mV with Q to QB 1.61 mV on sample 1, is within 0.06 mV of the enrollment's.
Without the CLEAR pulse, 255 and 256 of the 256 cells keep the imprint (`make remanence` on
48146cd, doc/runs/remanence.txt).

The array alone (`signoff/keyram_array.toml`) is DRC clean and LVS matched, with a read current of
42.9 uA at tt, 24.5 uA at ss and 56.0 uA at ff against its own 4 uA row, and an area of 9,758 um2
with the dummy ring; its planted fault (substrate ties left out) is caught by LU.b.

The three planted faults of the macro were caught in the same run: the enable stack's gate tied
to VDD (`tests/faults/divider_stack_gate.patch`) by divider_off_current, 18.8 nA at ff; MARGIN_EN
released before WL_ALL in the sequencer (`margin_released_first.patch`) by sequencer_bench, 41
failed checks; the BLB follower gated from PCBLB (`bitline_follower_gate.patch`), which leaves the
DC imbalance unchanged and moves the power-up towards all ones, by model_agreement_typical, 55.47
and 58.59%.

Figures printed beside the locked ones:

| Figure | Bench | Value | Aim |
|---|---|---|---|
| flips per corner (lc, lh, hc, hh) | reproducibility | 1, 7, 1, 7 and 0, 6, 0, 6 cells | at most 5 (2%) each |
| masked_fhd_pct | reproducibility | 0 and 0%: no unflagged cell flips at any corner | 0 |
| fhd at -40 C | reproducibility | 0.39% and 0% | at most 2% |
| residue at the ramp start, enrollment | reproducibility | 6.7 and 6.6 mV below ground, Q to QB 1.6 and 1.5 mV | ground, about 1 mV |
| residue at the ramp start, -40 C / 125 C | reproducibility | 8.4 to 8.5 / 2.6 to 2.9 mV, Q to QB 1.4 to 1.5 / 1.1 to 1.3 mV | ground, about 1 mV |
| clear residue over the process corners | powerup | 0.6 (ff) to 10.0 mV (ss), Q to QB 0.6 to 1.8 mV | ground, about 1 mV |
| macro_diff_bits | reproducibility | 0 and 0: the top cell's power-up equals the core bench's | 0 |
| vdda_release_pol0_mv, vdda_release_pol1_mv | reproducibility | 551 to 557 mV; the cells decide at 0.35 to 0.45 V | above the decision |
| taps against VDDA at 0.35 V, 0.45 V, the release (m, k) | reproducibility | 0.79 to 0.80, 0.81, 0.76 to 0.77 and 0.40, 0.34 to 0.35, 0.24 to 0.25: the tracking device draws them together from the string's 0.85 and 0.30 | |
| bitline tap sag at 0.35 V, 0.45 V, the release | reproducibility | -0.91 to 0.33%, 0.79 to 1.78%, 11.9 to 12.6% of the skew, against the unloaded divider with its tracking device | small while the cells decide |
| vdda_at_read_mv | function | within 0.2 mV of VDD at every corner | within 30 mV of VDD |
| split_mv | access | 254 (ss) to 336 mV (ff) at SAE; 259 to 265 mV at sf (cells without mismatch) | 150 to 300 mV at sf, -40 C, 1.08 V; 100 mV plus six offset sigmas at each corner (182 to 282 mV); with cell mismatch missed at ss |
| replica_delay_ns | access | 0.17 (ff) to 0.43 ns (ss), RWL to DONE | |
| wl_width_ns, swing_mv | access | wordline open 0.23 to 0.59 ns; read bitline swing 459 to 623 mV | the split alone |

Transistor FHD counts the flips that supply and temperature cause in a noiseless transient; device
noise is absent from ngspice transients, and its share comes with the model.

Margining on more dice, outside CI, on d2eac36 (enrollment and margining at 1.2 V and 27 C on each
die's process; the rows of `signoff/keyram_margining.toml`): `make margining-corners`
(doc/runs/margining_corners.txt, sixteen runs, 346 core-minutes) flagged 12.89 to 18.75% of the
cells on tt samples 1 to 8, 6.25 and 9.38% at ss, 12.89 and 15.62% at ff, 9.38 and 13.28% at sf
and 15.23 and 16.80% at fs,
and `make margining-dice` (doc/runs/margining_dice.txt) 9.77 to 16.80% on tt samples 50001 to 50004;
`make margining-draw` (doc/runs/margining_draw.txt) flagged 18.36 and 13.67% on tt samples
210001 and 210002 of another draw. Every flipped cell was flagged on all twenty-two dice (1 to 13
flips a die), so the corner, dice and draw rows are met. At a VDDA of 0.35 V the polarity-0
power-ups measure m = 0.79 to 0.80 and k = 0.40 to 0.42 at tt, m = 0.77 and k = 0.45 at ff, m = 0.78 and k = 0.43 to 0.44 at fs, m = 0.80 and k = 0.39 at sf and m = 0.81 and k = 0.37 at ss. `make margining-cases` (doc/runs/margining_cases.txt): both
single-cell cases flip at both 125 C corners; the ff case is flagged and the tt case is not, so
margining fails margining_case_tt_flagged. CI does not run these rows (signoff/pending).

Recorded outside CI: `make margin-search` (doc/runs/margin_search.txt, four rounds with the
zero-skew share and the taps), `make sweep` on 689dd2c, before the divider's tracking device and present taps, and not rerun on them
(doc/runs/sweep_reproducibility.txt: coverage 100% on all eight seeds with 11.3 to 17.2% flagged,
FHD at most 2.34%, masked FHD 0, the figures of 545eebc), `make powerup-completion` on 689dd2c (doc/runs/powerup_completion.txt: 16 of 16 ss
and sf power-ups complete), the power-ups' charge tolerance by phase (doc/runs/powerup_phases.txt), `make sensitivity` (doc/runs/sensitivity.txt: the pull-down pair decides, with
pull-up weights of +0.18 at -40 C and -0.20 to -0.22 at 125 C and access weights under 0.004),
`make cell-margins` (doc/runs/cell_margins.txt: read margin 166 mV at fs, 125 C, 1.32 V; write in
0.98 ns at sf, -40 C, 1.08 V), and the clocked tolerances of the function and read power benches
(doc/runs/function_tolerances.txt). The model at all five corners on the four scored samples,
`make model-corners` on a437839 and again on db172dc with the replica column's control block
(doc/runs/model_corners.txt, all 20 runs complete, the same figures): agreement
97.66 to 100% at tt, 99.22 to 99.61% at ss, 98.05 to 99.22% at sf, 97.27 to 98.05% at fs and
96.09 to 98.05% at ff, and fhd_hot 1.17 to 4.69%; its weights are refitted on rerun training
power-ups (doc/runs/model_training.txt).
`make sense-offset` on 07e5eb8 (doc/runs/sense_offset.txt) measured the sense amplifier's
input-referred offset on six samples of 32 instances at each of the five corners, with the split
applied before SAE rises: its sigma is 12.3 to 18.4 mV at tt, 8.3 to 13.7 mV at sf and up to
30.4 mV at fs, against the 10 mV budget of the own row sense_offset. A run takes 0.55
core-minutes (985 s for the 30 runs), so the row's ten runs add about 5.5 core-minutes to CI.
`make read-after-write` on 716d0ec (doc/runs/read_after_write.txt) wrote row 14 with the
complement of row 15 in the two read columns, so that the write pulls the read's reference
bitlines to ground, and read row 15 in the next cycle at every corner at -40 and 125 C: the
written bitlines were back within 0.34 mV of the supply at the clock edge, the split at SAE was
260 to 345 mV and every read was right (438 s of CPU for the ten runs).

## Ports, timing and operation

The port table, the timing, the operation of power-up, read, write, clear and margining, the
margining sequencer and the real-number model are described in the datasheet, `doc/datasheet.rst`.

## Not met

Every item below is listed in `signoff/pending`, which CI prints.

- The noiseless drift at 125 C is 2.73 and 2.34% (7 and 6 flips) on the CI seeds and up to 2.34%
  on the sweep, against the 2% design budget per supply and temperature corner; the
  specification's 10% is met, and margining flagged every cell that flips on the twenty-two dice
  of `make margining-corners`, `make margining-dice` and `make margining-draw`, but not the tt
  single-cell case.
- The clear leaves the cell nodes 6 to 10 mV below ground at tt, ss and sf, and Q and QB up to
  1.8 mV apart, against the aim of ground and about 1 mV.
- Outside the locked rows, the model's agreement is under 97% on one of the 20 runs of `make
  model-corners`, 96.09% at ff, sample 2 (doc/runs/model_corners.txt). The model_agreement row
  itself, at tt on four samples, is met.
- Not built: the column periphery and the wordline driver drawn for the access row's extracted
  critical row and column, and a fix of the overlap at the falling edge after a write, where the
  equaliser turns on while the write driver still holds the low bitline (doc/failures.rst).
- Read power is 127.4 and 127.7 uW at tt against the plan's 100 uW; the specification's 150 uW
  is met. The sixteen sense amplifiers draw about 55 uW of it. Three attempts are recorded in
  doc/failures.rst.
- The sense amplifier's offset sigma is 8.3 to 30.4 mV over the five corners (own row
  sense_offset, doc/runs/sense_offset.txt), against the 10 mV budget. The latch's PMOS pair and
  hold pair weigh as much as the input pair (doc/runs/sense_offset_shares.txt). A latch on the
  input pair's drains and a latch pair of four times the area were tried and missed too
  (doc/failures.rst). The split at SAE is set for 100 mV plus six of the measured sigmas at every
  corner instead.
- Margining fails margining_case_tt_flagged: cell (3, 11) of a tt die, which flips at 125 C
  (`tests/cases/margining_cell_tt_r3c11.txt`), is not flagged. The skew passes through the access
  devices in weak inversion, and the cell's tapped access device is 44 mV slow, which takes most
  of its skew away. The dividers tried that flag it flag 37% or more of the cells at tt
  (doc/failures.rst).
- CI runs margining at tt only, on the locked rows' two samples. The rows of
  `signoff/keyram_margining.toml` (two samples at ss, ff, sf and fs, eight at tt, two on the draw
  of `make margining-draw` and the two cases) take runs of 18 to 26 core-minutes on this
  machine, beyond CI's 200, and run in `make margining-corners`, `make margining-dice`, `make
  margining-draw` and `make margining-cases` (above).
- Run budgets (below): a powerup deck run, the remanence power-up and a whole-macro function run
  at ss and sf take more CPU time than their budgets, and CI's time and total are over their aims.

Recorded outside CI and met: `make crossings` (doc/runs/crossings.txt), every row at slow and
cold, fast and hot at 1.08 V, and each process extreme with the other extreme of the passives;
the halving check of the 5 ns power-up step with the phased tolerance on 689dd2c
(doc/runs/step_check.txt), which changed no start-up value on both CI seeds.

## Run budgets

Core-minutes are user and system CPU time of the runs themselves, with up to eight simulations on
the 8-core machine; each ngspice run has one thread. The start-up and function benches print
their own CPU time (`core_minutes`, `powerup_core_minutes`, `clocked_core_minutes`), and the
figures below without a commit come from the clean-clone CI run of 3025bf2.

| Run | Budget | Measured |
|---|---|---|
| one array power-up | 1.5 core-minutes | 1.32 (uniqueness, two power-ups a sample: 2.66 and 2.63); the enrollment of the reproducibility bench 1.55 and 1.57, which also saves every node for the remanence power-up; the remanence power-up 1.93 and 2.06; the reproducibility bench's ten power-ups and divider run 15.3 and 15.4 |
| one powerup deck run (3.6 us, the core with the control block) | 1.5 core-minutes | 2.2 (ss and sf, eight samples each, 2,135 s, `make powerup-completion` on 689dd2c); 2.6 at tt and ss on 5abe23e |
| one whole-macro function run | 6 core-minutes | 5.2 to 5.8 at ff, fs and tt, 6.3 at sf and 6.5 to 6.6 at ss (2.0 to 2.9 the power-up, 3.2 to 3.7 the clocked part, against 4.6 to 5.3 with the full bitline swing); function_margin 5.7; in the clean-clone CI of 254734a, with the phased power-up written from 0, 6.4 at ff, 6.7 at fs, 7.3 to 7.6 at tt, 7.9 to 8.1 at sf and 8.6 to 8.7 at ss (2.4 to 4.0 the power-up, 4.0 to 4.8 the clocked part, which the phased power-up does not touch), function_margin 7.5 to 7.6 |
| one access run | 1 core-minute | 0.57 (nine runs at tt, ff and fs in 305 s, 81adfb1) |
| one read power run | 3 core-minutes | 2.5 (two runs in 301 s, `signoff sim signoff/keyram.toml power --corner tt --samples 2` on 3025bf2) |
| one margining run (seven power-ups, outside CI) | | 18.4 to 19.2 at ff and fs, 18.9 to 24.2 at tt, 22.5 to 22.8 at sf and 26.1 at ss, whose power-ups run to 3.0 us (`make margining-corners` on d2eac36, two runs at a time, with `make margining-dice` beside it for its second half) |
| one model run (three DC decks, two `.noise` runs, one power-up, Icarus) | 6 core-minutes | 2.1 over the five corners (20 runs, 2,534 s, `make model-corners` on db172dc) |
| one sense_offset run | | 0.55 (30 runs in 985 s, `make sense-offset` on 07e5eb8) |
| .ci/run on a clean clone | 30 minutes on 8 cores, 200 core-minutes | 27.4 minutes and 164 core-minutes (1,641 s; 9,753 s user and 59 s system CPU), of which the spec check took 24.3 minutes and the faults 2.1 |

The clean-clone run of cee8354, whose commits after 3025bf2 change text, comments, the sharing of
the read path's bench instances and the offset share script, gave the same figures in 29.0 minutes
and 173 core-minutes (1,740 s; 10,333 s user and 65 s system CPU).

The first clean-clone run of f0ee337 shared the machine with other
simulations for its first 33 minutes and took 41.6 minutes and 238.8 core-minutes (2,497 s;
14,242 s user and 90 s system CPU). Benches whose circuits the margin block does not touch took
34 to 50% more CPU there than in the run of 3025bf2 (uniqueness 3.56 and 3.62 core-minutes against
2.66 and 2.63, the function bench's clocked part at tt 5.2 and 5.4 against 3.2 to 3.7). A second
clean-clone run of f0ee337, with the machine to itself, gave the same verdicts in 36.1 minutes and
234.8 core-minutes (2,164 s; 14,005 s user and 82 s system CPU), over the 30-minute and
200-core-minute aims; the cause of the higher CPU time of unchanged benches was not found, and it
is listed in signoff/pending as budget_ci. The clean-clone run of a20ef81 that gave the results
above, with the machine to itself, took 32.9 minutes and 214.6 core-minutes (1,977 s; 12,793 s
user and 81 s system CPU), the uniqueness bench 3.27 and 3.24 core-minutes and the
reproducibility bench 20.4 and 20.5. A clean-clone run of d28d6f4, whose commits after a20ef81
change text, comments and the fault patch's context lines, gave the same verdicts and figures in
31.8 minutes and 202.6 core-minutes (1,905 s; 12,083 s user and 75 s system CPU). A clean-clone run
of f463ab0, whose commits after d28d6f4 change text, records and the margining file outside CI,
gave the same verdicts, and the figures compared (reproducibility, uniqueness, function,
ramp_stability, remanence_bits and the margining rows) equal, in 58.8 minutes and 378.5 core-minutes (3,526 s; 22,591 s user
and 119 s system CPU) on a machine where every simulation took about twice the CPU time (the
reproducibility bench's enrollment 4.02 and 4.09 core-minutes against 1.55 and 1.57; the margining
bench's enrollment deck alone on the idle machine 3.33); on two cores at that speed CI would pass
its 120-minute limit (budget_ci). A clean-clone run of 254734a (the 4 um tracking device, and the
function power-up on the phased run) gave SIGNOFF PASS on keyram_array and SIGNOFF OPEN on keyram
with only sense_offset open, in 31.0 minutes and 203.4 core-minutes (1,860 s; 12,129 s user and
77 s system CPU).

The function runs are cheaper than before the replica column, because the bitlines now swing by
about 0.5 V in a read rather than the full supply, and the clocked part spends fewer time points
on each access edge. The clean-clone runs before the replica column took 29.6 minutes and 188
core-minutes (417550f) and 28.1 minutes and 178 core-minutes (77104b2). The power-ups take their
charge tolerance by phase (benches/powerup_run.inc, doc/runs/powerup_phases.txt): 0.1 fC through
the supply ramp and the PWR_EN edge, while the clear holds or has just set every cell, 1e-18 C
through the clear release and from 330 ns on, with a truncation error factor of 2 while the cells
decide; and the start-up benches stop at 2.2 us. The function bench's power-up takes the same
phases, written from 0 with every node saved, and the remanence power-up runs at 1e-18 C through
its PWR_EN edge (doc/failures.rst).
On a 2-core machine the same CPU time alone would take about 82 minutes. The per-run misses and
the attempts on them are listed in `signoff/pending` and doc/failures.rst.

## Use

The project needs `signoff`, the sign-off command installed on the design machine, together with
ngspice 45, Magic, the IHP SG13G2 kit under `$PDK_ROOT`, a Python with KLayout's module in
`$PYTHON_EXE` for the own layout rules, Icarus Verilog 13 for the model and the sequencer, and
Yosys with read_slang and OpenROAD-flow-scripts in `$FLOW_HOME` for the sequencer's flow.
Matplotlib (`python3 -m pip install matplotlib`) is needed only by `make plots`. Only a run whose
last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is listed in
`signoff/pending`.

Set up (draw and extract the array, check that the generated netlists match their generator):

    make build

Test (unit tests of the measurement scripts, then `signoff run` on `signoff/keyram_array.toml` and
`signoff/keyram.toml`, then the pending list):

    make check

While designing, one bench at one corner runs with `make sim BENCH=function CORNER=tt`. Longer runs
are make targets whose output is kept in `doc/runs/`: `make step-check` (the start-up values with
the maximum time step halved), `make remanence` (the remanence power-up with and without the CLEAR
pulse), `make margin-search` (m and k of the margin divider on seeds that CI
does not score), `make sweep` (the reproducibility bench over eight more seeds), `make sensitivity`
(each cell device's weight in the start-up decision), `make cell-margins` (read margin at fs, write
time at sf), `make crossings` (each block's shortest bench at the crossing corners of
`signoff/keyram_crossings.toml`), `make flow` (the sequencer through the stock flow into
`build/flow`), `make margining-corners` (the margining rows at ss, ff, sf and fs on the two
sign-off samples and at tt on eight), `make margining-dice` (the margining bench at tt on four
samples of another draw), `make margining-draw` (the margining bench at tt on the two samples of
a draw whose first die flagged over 20% with an earlier tracking device), `make margining-cases` (the two single-cell margining cases), `make
sense-offset` (the sense amplifier's offset on six samples at the five
corners), `make sense-offset-shares` (its offset sigma with mismatch on one device group at a
time), `make plots` (the datasheet's plots) and `make layout-png`.
