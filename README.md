# keyram

keyram is an SRAM start-up key macro in IHP SG13G2. Its 16 x 16 array of 6T sg13_lv cells powers
up to values set by the cells' own mismatch, and those 256 values are the device fingerprint from
which a key store's fuzzy extractor derives its key, so no key is held in non-volatile memory. The
macro also reads and writes like a small SRAM, and it has one production test mode, bitline-biased
start-up margining, which flags the cells whose mismatch is too small to repeat.

Every block is a SPICE subcircuit of kit devices in `cells/`, one a file, with the reasons for its
sizes beside the devices. The array netlist and the cells' starting values for the settled-array
benches are typed out by `scripts/gen_array.py`. The benches in `benches/` are plain ngspice decks,
or deck bodies that the scripts in `scripts/` assemble where one bench needs several simulations.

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
   keyram_write x16 (VDD) ──────┤  D latch, NMOS pull-downs            │
   keyram_sense x16 (VDD) ──────┴─► Q[15:0]                            │
```

Only the array side is switched. The array, precharge and the margin divider run from VDDA. The
wordline drivers run from VWL, which the decoder ties to VDD, or to the divider's wordline tap
WLTAP in margining. Everything else runs from VDD.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| PWR_EN | in | array supply on; its falling edge discharges VDDA |
| READY | out | VDDA within about 30 mV of VDD, after three rising CLK edges; held low while MARGIN_EN is high |
| MID | out | VDDA above about half of VDD |
| CLK | in | read and write clock, 50 MHz; an access runs in the high phase |
| CS, WE | in | access enable, write enable |
| A[3:0] | in | row address |
| D[15:0] | in | write data |
| Q[15:0] | out | read data, held until the next read |
| CLEAR | in | with PWR_EN low and VDDA discharged: every wordline on from VDD, both bitlines of every column low |
| MARGIN_EN, MARGIN_POL | in | margining on; polarity 0 holds BL high and puts BLB on the bitline tap |
| WL_ALL | in | every wordline on, at VWL |

CS, WE, A and D pass latches that are transparent while CLK is low and hold while it is high.

| Input | Setup before CLK rises | Hold after CLK rises |
|---|---|---|
| CS, WE, A[3:0], D[15:0] | 1 ns | 0.5 ns |

The function bench changes A and D 0.5 ns after every rising edge and sets them up 19.5 ns ahead
of the next. Neither time was searched for; the table gives what the benches exercise, with 1 ns
of setup as a bound over the hold-delay and latch stages at ss.

## Operation

A normal power-up starts from a cleared array. PWR_EN rises, the Miller loop ramps VDDA in about
0.8 us at tt, the wordlines stay low and the bitlines follow VDDA through the precharge devices,
so only the cells' own mismatch decides. NMOS followers in the precharge hold both bitlines on
VDDA while it is still below a PMOS threshold. READY rises three clock cycles after the header gate
leaves its plateau, which happens only once VDDA has reached VDD within the header's drop.

A read runs in the high phase of CLK: precharge off, the addressed wordline on, SAE from a delay
chain, and Q latched. A write pulls one bitline of each column low through the write drivers while
the wordline is on. The low phase restores the bitlines.

Power-down lowers PWR_EN, and the switch discharges VDDA. CLEAR then removes the charge left on
the cell nodes, which would otherwise bias the next start-up towards the old values.

Margining takes three power-ups, each after a clear: a normal one, one with MARGIN_POL low and one
with MARGIN_POL high. In a skewed power-up MARGIN_EN and WL_ALL are high and the precharge
devices are off. Every wordline sits at the wordline tap (about 0.45 VDDA), and the margin block
drives one bitline of each column from VDDA and the other from the bitline tap (about 0.93 VDDA)
through equal transmission gates, so the skew acts while the cells decide. A cell whose value differs from the normal start-up in either
pass is flagged. The order after a skewed power-up must be kept:

1. WL_ALL low once MID is high;
2. then MARGIN_EN low, which turns the divider and the taps off;
3. then the bitlines are restored by the precharge devices;
4. then READY rises, three clock cycles later, and the 16 reads follow.

With MARGIN_EN low the divider draws no current and its tap devices are off.

## Results

All figures come from one `signoff run signoff/keyram.toml` of this design on 2026-12-24 (spec
check 55 minutes on 8 cores), from the schematic with estimated wire loads; none is from an
extracted layout or the model yet. Seeds are the sign-off's fixed mismatch samples.

| Row | Limit | Figure | Corners | Seeds |
|---|---|---|---|---|
| function_typical | 0 bits | 0 and 0 (whole-macro bench, doc/runs/function_runs.txt) | tt | 2 |
| function | 0 bits | 0 and 0 at tt; ss not met; ff, sf, fs not yet run with the whole-macro bench | all five | 2 |
| access | at most 6 ns | 1.85 to 4.05 ns where the run completes (8 of 15 runs do not) | all five, -40, 27, 125 C | none |
| read_power | at most 150 uW | 136 and 139 uW | tt | 2 |
| ramp | 0.5 to 2 us | 0.65 (ff) to 1.27 us (ss); 0.87 and 0.89 us at tt | all five | 2 |
| ramp_stability | at most 50 mV | 0 mV from the 10% point on | all five | 2 |
| fraction_ones | 35 to 65% | 57.4, 53.1, 52.7, 46.9% | tt | 4 |
| uniqueness | 35 to 65% | 50.0 and 53.9% | tt | 2 |
| reproducibility | at most 10% | 18.8 and 19.9% (not met) | tt, four supply and temperature corners | 2 |
| margining_coverage | at least 90% | 91.2 and 93.6% | tt | 2 |
| margining_flagged | at most 20% | 53.1 and 53.9% (not met) | tt | 2 |
| margining_off_bits | 0 bits | 1 and 1 (not met) | tt | 2 |
| margining_off_current | at most 10 nA | 0.3 to 7.0 nA; 34 and 56 nA at ss (not met) | all five | 2 |
| cell_noise (stretch) | at most 3 mV | 1.70 mV, estimate from `.noise`, schematic loads | tt, 125 C | none |
| model_agreement, fhd_hot_model | 97%, 5% | not built | | |
| sequencer and flow rows | | not built | | |
| latchup_rule, wide_metal_rule | 0 | not built | | |

The design review's own figures, printed beside the locked ones:

| Figure | Bench | Value | Budget |
|---|---|---|---|
| vdda_at_read_mv | function | 1199.99 mV at tt on both seeds; other corners not yet run | within 30 mV of VDD |
| split_mv | access | 1125 to 1384 mV at SAE | at least 100 mV at sf |
| zero_skew_diff_pct | reproducibility | 7.4 and 9.8% | at most 2% |
| flips | reproducibility | 57 and 62 cells | printed beside coverage_pct |
| step_diff_bits | `make step-check` | 0 and 0 bits with the maximum step halved (doc/runs/step_check.txt) | 0 |

The second review's cases have rows of their own. `late_address_and_data` (function bench at tt)
reads back 0 wrong bits on both seeds with A and D changing 0.5 ns after each rising edge.
`margining_first_read_supply` and `margining_readout` run a skewed power-up at 1.08 V followed by
16 reads. On seed 2 VDDA was 1080 mV at the first read and 0 start-up values read out unlike the
cell nodes. On seed 1 the skewed power-up stops on a 'timestep too small' failure at the WL_ALL
release (doc/failures.rst), so both rows are open.

Transistor FHD counts the flips that supply and temperature cause in a noiseless transient; device
noise is absent from ngspice transients, and its share comes with the model.

## Not met

Every item below is listed in `signoff/pending`, which CI prints.

- function at ss, margining_first_read_supply and margining_readout: one seed of each stops on a
  'timestep too small' failure in the power-up under the shared power-up controls. At seed 2 RDY_RAW was still low at 2.8 us, and the power-up window
  is now 3.6 us, not yet run at ss. ff, sf and fs have not been run with the whole-macro bench.
- access: 8 of 15 runs stop on a 'timestep too small' failure within 3 ns of their start, after the
  operating point; the runs that complete are well inside 6 ns.
- reproducibility: 18.8 and 19.9% against 10%. The start-up race of this first cell is not yet
  sized against its temperature dependence.
- margining_flagged and the zero-skew share: m and k are first guesses, not yet set from the
  measured imbalance of the cells.
- margining_off_bits: one value on each seed differs without the margin block.
- margining_off_current at ss: the bench measures while the slow ramp's tail still charges the
  block.
- The model, the sequencer, its flow, the drawn array, the own layout rule scripts, and the layout,
  logic and second circuit faults are not built yet.
- `make sweep` has not been run yet, so no sweep over more seeds is recorded.

## Run budgets

Measured in the run above, one ngspice thread a run:

| Run | Budget | Measured |
|---|---|---|
| one array power-up (start-up benches) | 1.5 core-minutes | 2.1 to 2.2 on average over a bench's power-ups |
| one whole-macro power-up (powerup bench) | | 2.5 to 7.7 |
| one whole-macro function run | 6 core-minutes | 17.8 and 19.3 at tt (5.3 to 5.5 the power-up) |
| one access run | 0.5 core-minutes | 2.5 to 3.2 where it completes |
| read power run | | 11 |
| reproducibility, nine power-ups | | 19 to 20 |
| spec check of CI | 45 minutes on 8 cores | 55 minutes |

Every budget is missed, and these misses are listed in `signoff/pending`. About 30
ms of each Newton iteration goes to the 3000 PSP devices, and each clock edge of the whole macro
takes a few hundred time points at the tolerances that keep ngspice from stopping.

## Use

The project needs `signoff`, the sign-off command installed on the design machine, together with
ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is
signed off; SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

Set up and check that the generated netlists match their generator:

    make build

Test (unit tests of the measurement scripts, then `signoff run signoff/keyram.toml`, then the
pending list):

    make check

While designing, one bench at one corner runs with `make sim BENCH=function CORNER=tt`. Longer runs
are make targets whose output is kept in `doc/runs/`: `make sweep` (start-up benches over eight
seeds) and `make step-check` (the start-up values with the maximum time step halved).
