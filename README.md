# keyram

keyram is an SRAM start-up key macro in IHP SG13G2. Its 16 x 16 array of 6T sg13_lv cells powers
up to values set by the cells' own mismatch, and those 256 values are the device fingerprint from
which a key store's fuzzy extractor derives its key, so no key is held in non-volatile memory. The
macro also reads and writes like a small SRAM, and it has one production test mode, bitline-biased
start-up margining, which flags the cells whose mismatch is too small to repeat.

Every block is a hand-written SPICE subcircuit of kit devices in `cells/`, apart from the array,
which `scripts/gen_array.py` types out. The benches in `benches/` are plain ngspice decks, or
decks built by the scripts in `scripts/` where one run needs several simulations.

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

The function bench changes A and D 0.5 ns after every rising edge. The setup time was not searched
for; 1 ns is a bound with margin over the latch and hold-delay stages at ss.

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

RESULTS_TABLE

## Not met

NOT_MET

## Run budgets

RUN_BUDGETS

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
