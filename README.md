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
latches with the drivers of the pull-downs, and the sense latches, so that no power-up simulates
the write logic. The benches in `benches/` are plain ngspice decks, or deck bodies that the scripts in
`scripts/` assemble where one bench needs several simulations.

## Block diagram

```
 VDD ──┬───────────────────────────────────────────────────────────────┐
       │ keyram_switch: PMOS header, Miller slew loop, VDDA discharge  │
       │   MID from an inverter on VDDA, RDY_RAW from the header gate  │
       └──── VDDA (switched array supply) ───┐                         │
                                             │                         │
 A[3:0] ─► keyram_decoder: latches, predecoders, WL drivers on VWL ─► WL[15:0]
 CLK, CS, WE ─► keyram_control: latches, PCBL, PCBLB, EQ_N, WLEN, SAE, WEN, READY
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

The transistor figures below come from `.ci/run` on a clean clone, 2026-12-24 (`signoff run` on
both configurations), of the circuits and benches committed in 06267e9, at the sign-off's fixed
mismatch samples. Every bench of the macro simulates the extracted array (capacitance only) with
every other block as a schematic with junction areas. The rows marked 2) come from
`signoff sim signoff/keyram.toml flow sequencer --corner tt` on 71350dd, 2026-12-24. The rows marked 3) come from
`signoff sim signoff/keyram.toml model --corner tt,ss,ff,sf,fs --samples 4` on the sources of
ea332f5, 2026-12-25 (model figures: the real-number model against transistor power-ups).

| Row | Limit | Figure | Corners | Seeds | Bench |
|---|---|---|---|---|---|
| function_typical | 0 bits | 0 and 0 | tt | 2 | function |
| function | 0 bits | 0 on both seeds at every corner | all five | 2 | function |
| access | at most 6 ns | 1.59 (ff, -40 C) to 4.12 ns (ss, 125 C); 15 of 15 runs complete | all five, -40, 27, 125 C | none | access |
| read_power | at most 150 uW | 135.0 and 135.2 uW | tt | 2 | power |
| ramp | 0.5 to 2 us | 0.69 (ff) to 1.33 us (ss); 0.92 to 0.94 us at tt | all five | 2, 4 at tt | powerup |
| ramp_stability | at most 50 mV | under 0.2 mV from the 10% point on | all five | 2, 4 at tt | powerup |
| fraction_ones | 35 to 65% | 50.0, 54.7, 51.2, 49.2% | tt | 4 | powerup |
| uniqueness | 35 to 65% | 55.1 and 49.6% | tt | 2 | uniqueness |
| reproducibility | at most 10% | 2.73 and 2.34% (1.08 and 1.32 V at 125 C) | tt, four supply and temperature corners | 2 | reproducibility |
| margining_coverage | at least 90% | 87.5 and 83.3% (not met) | tt | 2 | reproducibility |
| margining_flagged | at most 20% | 4.7 and 7.8% | tt | 2 | reproducibility |
| margining_off_bits | 0 bits | 0 and 0 | tt | 2 | reproducibility |
| margining_off_current | at most 10 nA | taken in the divider's top segment: 0.015 to 0.070 nA at tt, ss, sf; 1.9 to 3.9 nA at fs and ff | all five | 2, 4 at tt | powerup |
| cell_noise (stretch) | at most 3 mV | 0.49 mV, estimate from `.noise` of one cell inverter cut from the extracted array | tt, 125 C | none | noise |
| latchup_rule, wide_metal_rule | 0 | 0 and 0 | drawn array | none | rules |
| model_agreement | at least 97% | 98.05 to 99.61% (met); at ss, ff, sf and fs, outside the row, 94.14 to 98.83% and one ss power-up stops; 3) | tt | 4 | model |
| model_agreement_typical (own) | at least 97% | 98.44 and 99.61%; 3) | tt | 2 | model |
| fhd_hot_model (stretch) | at most 5% | 3.13 to 4.69% at tt (model, noise an estimate); 1.95 to 8.20% at the other corners; 3) | tt | 4 | model |
| sequencer_bench, sequencer_reset | 0 checks, 0 outputs | 0 and 0 (Icarus, the sequencer against the real-number model; 2) | none | none | sequencer |
| sequencer_setup_slack, sequencer_hold_slack | at least 0 ns | 1.19 ns setup (slow), 0.12 ns hold (fast), 5% derate; 2) | slow and fast libraries | none | flow |
| sequencer_route | 0 violations | 0; 2,599 cells, 54,813 um2 of cells; 2) | | none | flow |

The array alone (`signoff/keyram_array.toml`) is DRC clean and LVS matched, with a read current of
42.9 uA at tt, 24.5 uA at ss and 56.0 uA at ff against its own 4 uA row, and an area of 9,758 um2
with the dummy ring; its planted fault (substrate ties left out) is caught by LU.b.

The planted fault of the macro's model (`tests/faults/bitline_follower_gate.patch`, the BLB
follower gated from PCBLB) leaves the DC imbalance unchanged and moves the power-up to 95.3 and
97.3% ones, so `model_agreement_typical` falls to 56.25 and 57.81% (`signoff sim` on a patched
copy, tt, samples 1 and 2).

Figures printed beside the locked ones:

| Figure | Bench | Value | Aim |
|---|---|---|---|
| flips per corner (lc, lh, hc, hh) | reproducibility | 1, 7, 1, 7 and 0, 6, 0, 6 cells | at most 5 (2%) each |
| fhd at -40 C | reproducibility | 0.39% and 0% | at most 2% |
| residue at the ramp start, enrollment | reproducibility | 6.5 and 6.4 mV below ground, Q to QB 1.5 mV | ground, about 1 mV |
| residue at the ramp start, -40 C / 125 C | reproducibility | 8.0 to 8.4 / 2.5 to 2.9 mV, Q to QB 1.4 to 1.6 / 1.1 to 1.3 mV | ground, about 1 mV |
| clear residue over the process corners | powerup | 0.6 (ff) to 10 mV (ss), Q to QB 0.6 to 1.7 mV | ground, about 1 mV |
| macro_diff_bits | reproducibility | 0 and 0: the top cell's power-up equals the core bench's | 0 |
| vdda_release_pol0_mv, vdda_release_pol1_mv | reproducibility | 552 to 557 mV; the cells decide at 0.35 to 0.45 V | above the decision |
| tap_m, tap_k | reproducibility | 0.68 to 0.69, 0.42 to 0.44 | |
| vdda_at_read_mv | function | within 0.2 mV of VDD at every corner | within 30 mV of VDD |
| split_mv | access | 1094 to 1347 mV at SAE | at least 100 mV at sf |
| late_address_and_data | function | 0 and 0 bits | 0 |
| margining_first_read_supply, margining_readout | function_margin at 1.08 V | 1080 mV, 0 errors on both seeds | |

Transistor FHD counts the flips that supply and temperature cause in a noiseless transient; device
noise is absent from ngspice transients, and its share comes with the model.

Recorded outside CI: `make margin-search` (doc/runs/margin_search.txt), `make sensitivity`
(doc/runs/sensitivity.txt: the pull-down pair decides, with pull-up weights of +0.18 at -40 C and
-0.20 to -0.22 at 125 C and access weights under 0.004), `make cell-margins`
(doc/runs/cell_margins.txt: read margin 166 mV at fs, 125 C, 1.32 V; write in 0.98 ns at sf,
-40 C, 1.08 V), the function bench's clocked tolerances (doc/runs/function_tolerances.txt).

## Ports, timing and operation

The port table, the timing, the operation of power-up, read, write, clear and margining, the
margining sequencer and the real-number model are described in the datasheet, `doc/datasheet.rst`.

## Not met

Every item below is listed in `signoff/pending`, which CI prints.

- The noiseless drift at 125 C is 2.3 to 2.7% (6 and 7 flips) on the CI seeds and up to 2.34% on
  the sweep, against the 2% design budget; the specification's 10% is met.
- The clear leaves the cell nodes 6 to 10 mV below ground at tt and ss, and Q and QB 1.4 to 1.7 mV
  apart, against the aim of ground and about 1 mV.
- Outside the locked rows, the model's agreement at ss, ff, sf and fs is 94.14 to 98.83%, under
  97% on 7 of the 15 samples measured there, and the ss power-up of sample 4 stops with 'timestep
  too small' on node clear at 2.90 us, as RDY_RAW rises (doc/failures.rst). The model_agreement
  row itself, at tt on four samples, is met.
- Run budgets (below).

Recorded outside CI and met: `make crossings` (doc/runs/crossings.txt), every row at slow and
cold, fast and hot at 1.08 V, and each process extreme with the other extreme of the passives;
the halving check of the 5 ns power-up step (doc/runs/step_check.txt), which changed no start-up
value on both CI seeds.

## Run budgets

Measured in the runs above, with up to eight simulations on the 8-core machine; each ngspice run
has one thread.

| Run | Budget | Measured |
|---|---|---|
| one array power-up (reproducibility, uniqueness) | 1.5 core-minutes | about 3 at the 10 ns step, not timed again at 5 ns |
| one whole-macro function run | 6 core-minutes | 15.3 to 17.9 (3.8 to 6.1 the power-up at the 5 ns step, 10.6 to 12.1 the clocked part) |
| one access run | 1 core-minute | about 1 |
| one read power run | | about 9 (not timed in this run) |
| one model run (three DC decks, two `.noise` runs, one power-up, Icarus) | 6 core-minutes | 3.3 (791 s of CPU for the four tt runs, two at a time), 2.5 to 5 minutes each on the loaded machine |
| .ci/run on a clean clone | 30 minutes on 8 cores, 240 core-minutes | 59 minutes and 428 core-minutes (spec check 50 minutes, faults 7) before the logic and model benches; 53 minutes and 289 core-minutes of user time with the sequencer and flow, without the model bench, while other simulations shared the machine |

About 40 ms of each Newton iteration goes to the 3,300 PSP devices of the core and control, and a
power-up took about 1,300 time points at the 10 ns step with a node charge tolerance of 1e-18 C. The budget misses
are listed in `signoff/pending`.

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
the maximum time step halved), `make margin-search` (m and k of the margin divider on seeds that CI
does not score), `make sweep` (the reproducibility bench over eight more seeds), `make sensitivity`
(each cell device's weight in the start-up decision), `make cell-margins` (read margin at fs, write
time at sf), `make crossings` (each block's shortest bench at the crossing corners of
`signoff/keyram_crossings.toml`), `make flow` (the sequencer through the stock flow into
`build/flow`), `make plots` (the datasheet's plots) and `make layout-png`.
