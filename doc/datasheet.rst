keyram
======

keyram is a 256-bit SRAM start-up key macro in IHP SG13G2. Its 16 x 16 array of 6T sg13_lv cells
powers up to values that the cells' own mismatch sets, and a key store's fuzzy extractor turns
those values into a key, so no key is held in non-volatile memory. The macro reads and writes like
a small SRAM at 50 MHz, and it has one production test mode, bitline-biased start-up margining,
that flags the cells whose mismatch is too small to repeat. A SystemVerilog sequencer runs the
margining test, and a real-number SystemVerilog model stands for the macro in the chip's own
simulations.

Block diagram
-------------

.. code-block:: text

    VDD ──┬───────────────────────────────────────────────┐
          │ switch: PMOS header, Miller slew loop           │
          └── VDDA ──┬──────────────────────────────────────┤
                     │                                      │
    A[3:0] ─► decoder (address latches, WL drivers on VWL) ─► WL[15:0]
    CLK, CS, WE ─► control (latches, precharge, WLEN, RWL, SAE, READY)
    RWL ─► replica column ─► DONE (closes WLEN, times SAE)
                     │
     precharge x16 ──┤
     array 16 x 16 ──┼── BL[15:0], BLB[15:0]
     margin divider ─┤   (BLTAP, WLTAP, gated by MARGIN_EN)
     pull-down x16 ──┤◄── write x16 (data latches) ◄── D[15:0]
     sense x16 ──────┴──► Q[15:0]

The array, the precharge devices and the margin divider run from the switched supply VDDA. The
wordline drivers run from VWL, which is VDD in normal use and the divider's wordline tap during a
skewed power-up. The rest runs from VDD.

Ports
-----

========================  =========  ===============================================================
Port                      Direction  Function
========================  =========  ===============================================================
VDD, VSS                  supply     1.08 to 1.32 V, -40 to 125 C
PWR_EN                    in         array supply on; its falling edge discharges VDDA
READY                     out        VDDA within about 30 mV of VDD, three rising CLK edges after the
                                     switch settles; held low while MARGIN_EN is high
MID                       out        VDDA above about half of VDD
CLK                       in         read and write clock, 50 MHz; an access runs in the high phase
CS, WE                    in         access enable, write enable
A[3:0]                    in         row address
D[15:0]                   in         write data; D[c] is column c
Q[15:0]                   out        read data, held until the next read; Q[c] is column c
CLEAR                     in         with PWR_EN low and VDDA discharged, every wordline on and both
                                     bitlines of every column low
MARGIN_EN, MARGIN_POL     in         margining on; polarity 0 holds BL high and puts BLB on the
                                     bitline tap, polarity 1 the reverse
WL_ALL                    in         every wordline on, at VWL
========================  =========  ===============================================================

Timing
------

CS, WE, A and D pass latches that are transparent while CLK is low and hold while it is high.

====================================  ===========================  ======================================
Parameter                             Value                        Source
====================================  ===========================  ======================================
setup of CS, WE, A, D to CLK rise     1 ns                         function bench, every corner
hold of CS, WE, A, D after CLK rise   0.5 ns                       function bench, every corner
WL to Q access                        0.54 to 1.40 ns              access bench, 5 corners x 3 temps,
                                                                   10 fF on Q, cells without mismatch
CLEAR falling to PWR_EN rising        at least 260 ns              every power-up bench
PWR_EN rising to RDY_RAW              2.0 to 2.1 us (tt), up to    powerup bench, ``t_ready_us``
                                      2.7 us (ss, -40 C)
RDY_RAW to READY                      three rising CLK edges       function bench
VDDA ramp, 10 to 90%                  0.69 to 1.33 us              powerup bench, every corner
====================================  ===========================  ======================================

The function bench changes A and D 0.5 ns after every rising edge and sets them up 19.5 ns ahead
of the next. Neither time was searched for, so the table gives what the benches exercise.

Operation
---------

Power-up
~~~~~~~~

A normal power-up starts from a cleared array. PWR_EN rises and the Miller loop of the switch
ramps VDDA in about 0.9 us at tt. The wordlines stay low and the bitlines follow VDDA through the
precharge devices, so only the cells' own mismatch decides. NMOS followers in the precharge hold
both bitlines on VDDA while it is still below a PMOS threshold. RDY_RAW rises once the header gate
leaves its Miller plateau, which happens only after VDDA has reached VDD within the header's drop,
and READY follows three clock cycles later.

Read and write
~~~~~~~~~~~~~~

A read runs in the high phase of CLK. The precharge turns off and the addressed wordline turns on.
A replica column times the rest: its wordline RWL rises four gates ahead of the addressed one, five
replica cells that hold 0 pull the replica bitline, which carries the loads of a real bitline, and
its detector raises DONE once that bitline has fallen below the detector's trip. DONE takes WLEN
low, so the wordline closes, and four stages later SAE fires and the sense latches take Q. The
bitlines therefore swing by about twice the split rather than the full supply. A write keeps the
wordline open for the whole high phase, and the replica column does not run, so RWL and DONE stay
low. The write pulls one bitline of each column low through the write drivers. The low phase of
CLK restores the bitlines.

The replica cells sit on VDD. Reads start only after READY, when VDDA is within a millivolt of VDD
(vdda_at_read_mv of the function bench), so they carry the cell current of the array.

================  ==========  ==========  ============  ============  ==========
Corner            Access      Split at    Replica       Wordline      Bitline
                  (worst)     SAE         delay         open          swing
================  ==========  ==========  ============  ============  ==========
tt, 1.2 V         0.95 ns     289 mV      0.25-0.28 ns  0.34-0.38 ns  539-542 mV
ss, 1.08 V        1.40 ns     254-256 mV  0.42-0.43 ns  0.57-0.59 ns  459-462 mV
ff, 1.32 V        0.71 ns     333-336 mV  0.17-0.21 ns  0.23-0.27 ns  618-623 mV
sf, 1.08 V        1.14 ns     259-265 mV  0.34-0.36 ns  0.46-0.48 ns  459-461 mV
fs, 1.32 V        0.83 ns     322-324 mV  0.20-0.24 ns  0.27-0.32 ns  619-623 mV
================  ==========  ==========  ============  ============  ==========

The figures span -40, 27 and 125 C (``signoff sim signoff/keyram.toml access``, every corner and
temperature, on 2e2dc0a). The split is the smaller of the two read columns at SAE, for cells without
mismatch, with 10 fF on each Q, with the other fifteen cells of each column holding the complement
of the read cell. The replica delay runs from RWL to DONE, the wordline time from its rise to its
fall at half the supply, and the swing is the largest fall of a read bitline. The sense pair's
offset sigma (``make sense-offset``, doc/runs/sense_offset.txt) is at most 13.7 mV at sf, 18.4 at
tt, 20.4 at ss, 26.4 at ff and 30.4 at fs, so the split of a cell without mismatch covers 100 mV and
six sigmas at each corner (182, 210, 222, 258 and 282 mV). With cell mismatch the split is smaller,
and at ss it falls below that aim. A read right after a write that pulls the read's reference
bitlines to ground finds them restored within 0.34 mV and reads correctly with a split of 260 to 345
mV at every corner, -40 and 125 C (``make read-after-write``, doc/runs/read_after_write.txt).

Power-down and clear
~~~~~~~~~~~~~~~~~~~~

Power-down lowers PWR_EN, and the switch discharges VDDA. CLEAR then removes the charge left on
the cell nodes, which would otherwise bias the next start-up towards the old values. From CLEAR
until PWR_EN the decoder keeps every row selected. After CLEAR falls the wordlines follow VWL down
through a slow sink while the bitlines are still held low, so the release leaves the cell nodes
close to ground and to each other. Each access device lets go of its bitline at a wordline voltage
set by its own threshold, and the rest of the swing couples into the node, so a few millivolts
remain. When VDD first comes up with PWR_EN low, the header conducts through its Miller capacitor
and VDDA pulses to about 0.4 V, so a clear must follow that pulse.

The reproducibility bench holds every cell at the complement of its enrollment value on a settled
array supply and then runs the sequencer's power-down, clear and power-up. Every cell then takes
its enrollment value again (own row ``remanence_bits``, tt, two samples), while the same power-up
with the CLEAR pulse left out keeps the complement in 255 and 256 of the 256 cells on the two
samples (``make remanence``).

Margining
~~~~~~~~~

Margining takes three power-ups, each after a clear: a normal one, one with MARGIN_POL low and one
with MARGIN_POL high. In a skewed power-up MARGIN_EN and WL_ALL are high and the precharge devices
are off. Every wordline sits at the wordline tap, and the margin block drives one bitline of each
column from VDDA and the other from the bitline tap through equal transmission gates, so the skew
acts while the cells decide. A cell whose value differs from the normal start-up in either pass
is flagged.

The skew acts through both access devices of a cell, in weak inversion while the cells decide:
the one on the high bitline pulls its node up and the one on the tapped bitline pulls its node
down. Unloaded, the wordline tap is at m = 0.85 and the bitline tap at k = 0.30 of VDDA. The
cells decide at a lower VDDA at fast NMOS, so from taps that are fixed fractions of VDDA the skew
would grow from ss to ff. An NMOS across the divider between the two taps, 4 um wide with its
gate at 0.6 of VDD, conducts more at fast NMOS than at typical and less at slow NMOS, and draws
the taps together, most where the access devices are faster. It works above its threshold, so
that it takes back the growth of the skew at ff without taking away what a cell with a slow
tapped access device needs there, while the taps at ss stay further apart than at tt. The tracking
device's gate follows VDD, so the production test margins at 1.2 V and 27 C, where the figures
below hold: at other supplies or temperatures the flagged share moves. At a VDDA of 0.35 V the
taps measure m = 0.79 to 0.80 and k = 0.40 to 0.42 at tt, m = 0.77 and k = 0.45 at ff, m = 0.78 and k = 0.43 to 0.44 at fs, m = 0.80 and k = 0.39 at sf and m = 0.81 and k = 0.37 at ss (polarity 0, ``make margining-corners`` on d2eac36).

Each access device's threshold mismatch, 23 mV sigma, scales its share of the skew by about two
at one sigma, so a cell whose tapped access device is slow gets less of the skew. Two such cells
that flip at 125 C are kept as cases (``tests/cases/margining_cell_tt_r3c11.txt`` at tt and
``margining_cell_ff_r4c10.txt`` at ff). Cell (4, 10) at ff, its tapped access device 18 mV slow,
is flagged; cell (3, 11) at tt, 44 mV slow, is not, so margining fails the row
margining_case_tt_flagged (``make margining-cases`` on d2eac36).

=======  ===================  ==========================  ============================================
Corner   Cells flagged        Flipped cells flagged       Source
=======  ===================  ==========================  ============================================
tt       12.89 to 18.75%      all, 3 to 8 a die           samples 1 to 8, ``make margining-corners``
tt       9.77 to 16.80%       all, 1 to 8 a die           samples 50001 to 50004, ``make margining-dice``
ss       6.25 and 9.38%       8 of 8 and 5 of 5           samples 1 and 2, ``make margining-corners``
ff       12.89 and 15.62%     10 of 10 and 13 of 13       samples 1 and 2, ``make margining-corners``
sf       9.38 and 13.28%      6 of 6 and 6 of 6           samples 1 and 2, ``make margining-corners``
fs       15.23 and 16.80%     8 of 8 and 8 of 8           samples 1 and 2, ``make margining-corners``
tt       18.36 and 13.67%     7 of 7 and 8 of 8           samples 210001 and 210002, ``make margining-draw``
=======  ===================  ==========================  ============================================

The runs are on d2eac36. The flipped cells are those that differ from the enrollment at 1.08 or
1.32 V and -40 or 125 C. At 256 cells the flagged share of a die spreads by about 2.3% of the
cells for the binomial draw alone (at a share of 16%), and from die to die at tt it runs from
9.77 to 18.75% on the fourteen tt dice above, 14.70% on average with a spread of 2.59%: the set
point sits near 15% at tt, about two spreads under the limit.

While VDDA is below about 0.77 V the divider string is 6.3 kohm, so that the read current of the
cells that have already decided moves the bitline tap by under 2% of the skew at a VDDA of
0.45 V. Above that a limit segment comes in series. With the mode on the divider draws 130.4 uA
from VDDA at 1.32 V, unloaded, and the tracking device's bias 30.2 uA from VDD, which puts its
gate at 0.710 V (the reproducibility bench's unloaded divider deck at tt, sample 1, on d2eac36,
run by a script outside the project). With the mode off the margin block alone draws 3.8 nA at
ff, 1.9 nA at fs and under 0.05 nA at tt, ss and sf (1.32 V, 125 C; divider bench on d2eac36).
After a skewed power-up the order is:

1. WL_ALL low once MID is high,
2. then MARGIN_EN low, which turns the divider and the taps off,
3. then the precharge devices restore the bitlines,
4. then READY rises three clock cycles later, and the 16 reads follow.

With MARGIN_EN low the divider's enable stack is off, so that it draws only the leakage above,
and its tap devices are off.

Margining sequencer
~~~~~~~~~~~~~~~~~~~

``rtl/keyram_seq.sv`` runs the margining test from the macro's clock. A pulse on ``start`` begins
three passes (normal, polarity 0, polarity 1). Each pass lowers PWR_EN for 500 ns, holds CLEAR for
100 ns and raises PWR_EN 320 ns after CLEAR falls. A skewed pass releases WL_ALL once MID has
passed its synchroniser and MARGIN_EN two cycles later. After the synchronised READY it reads
the 16 rows. The normal pass fills a 256-bit reference, and the skewed passes set a flag bit where
either differs from it. ``busy`` is high during the 553 cycles of a run, and ``done`` rises at its
end with the macro still powered and READY high.

=====================  =========  ==========================================================
Port                   Direction  Function
=====================  =========  ==========================================================
clk, rst_n             in         the macro's CLK; asynchronous active-low reset, released
                                  in step with clk
start                  in         begins a run while idle
busy, done             out        run in progress, run ended
row_select[3:0]        in         row of the two read ports
reference_word[15:0]   out        the normal start-up of the selected row
flag_word[15:0]        out        flagged cells of the selected row
pwr_en ... d[15:0]     out        the macro's inputs; CS and A are launched on the falling edge
q[15:0], ready, mid    in         the macro's outputs; READY and MID pass two-flop synchronisers
=====================  =========  ==========================================================

Real-number model
~~~~~~~~~~~~~~~~~

``rtl/keyram_model.sv`` has the macro's digital ports. It holds one imbalance per cell in volts and
one noise sigma, read from a text file (``+imbalance=FILE``, one line ``row column volts`` per cell,
a positive value favouring Q = 1), with ``+noise_sigma``, ``+seed`` and ``+skew`` as plusargs. A
power-up sets each cell to the sign of its imbalance, plus the skew of a margining pass (positive
for polarity 0), plus a seeded Gaussian draw of the noise sigma. Every condition under which the
macro's cells would be undefined (a power-up without a clear, CLEAR with PWR_EN high, MARGIN_EN
released while WL_ALL is high, a read before READY, a setup or hold violation) sets the affected
data to x and counts in ``misuse_count`` or ``timing_violations``.

The imbalance of each cell is measured on the netlist and seed of the transistor power-up by
``scripts/model_bench.py``. The array is the first instance of its DC deck, as it is in
``keyram_core``, so every device draws the mismatch that it draws in the power-up. Each row in
turn has its wordline at VDD, VDDA at a decision level L and both bitlines of every column forced
to a common level V. The ratio of a column's two bitline currents is that cell's current
imbalance: at V = 0 only the pull-ups conduct, at V = L only the pull-downs. A reference cell with
a 5 mV threshold step on its Q side gives the logarithmic slope that refers each ratio to volts of
threshold. The reference draws its own mismatch, which moves its current several times over but
leaves that slope unchanged. The ramp term C_ramp is the wire capacitance from Q to the nets that
stay at ground while VDDA ramps (VSS and the wordlines), less that from QB, read from the extracted
array. It is 79 to 90 aF on the two edge columns, whose Q nodes couple to VSS beside the dummy
ring where the other cells couple to a neighbour's node, and within 11 aF elsewhere. Then

    imbalance = pull-down term + w_pu x pull-up term + w_ramp x C_ramp + offset

L, w_pu, w_ramp and the offset are fitted for each process, supply and temperature on samples 90001
and 90002, and at ff on 90001 to 90006, which CI does not score (``make model-train``,
``doc/runs/model_training.txt``), and kept in the generated ``benches/model_weights.txt``, one row
per condition. The fit agreed with the transistor power-ups of those samples on 97.3 to 100% of
bits at every condition, and over its samples together at least as well as the weights of the
sensitivity run. w_ramp is -40 and -50 mV/fF at ss and sf, -40 C, where a near-tie cell on an
edge column favours QB, -20 mV/fF at tt and -25 to +10 mV/fF at 125 C. The noise sigma is the
square root of 2 times the input-referred ``.noise`` of one cell inverter at its trip point, an
estimate, since ngspice has no transient noise.

The model bench (``model``) prints ``agree_pct``, the share of bits of the model with noise off
that equal a transistor power-up of the same sample and corner, and ``fhd_hot_pct``, the model's
FHD at 125 C with noise against an enrollment at 1.2 V and 27 C with noise.

Characteristics
---------------

The figures come from ``.ci/run`` on a clean clone, 2026-12-25, of 3025bf2 (CI below), unless
another run is named. The start-up figures equal those of the earlier clean-clone runs of 5abe23e
and 417550f, except the VDDA fall during the ramp since the phased charge tolerance of 417550f. Transistor figures simulate the extracted array
(capacitance only) and every other block as a schematic with junction areas. Seeds are the
sign-off's fixed mismatch samples. The sweep is ``make sweep`` (eight more seeds at tt) and the
crossings are ``make crossings`` (``doc/runs/crossings.txt``).

.. list-table::
   :header-rows: 1
   :widths: 22 14 30 16 8 10

   * - Parameter
     - Limit
     - Value
     - Conditions
     - Seeds
     - Source, run
   * - start-up values read out, then a written pattern read back
     - 0 wrong bits
     - 0 at every corner
     - tt, ss, ff, sf, fs; crossings
     - 2
     - transistors, CI
   * - WL to Q access
     - at most 6 ns
     - 0.54 ns (ff, -40 C) to 1.40 ns (ss, 125 C)
     - 5 corners x -40, 27, 125 C
     - none
     - transistors, CI
   * - read power at 50 MHz
     - at most 150 uW
     - 127.36 and 127.65 uW
     - tt
     - 2
     - transistors, CI
   * - VDDA ramp, 10 to 90%
     - 0.5 to 2 us
     - 0.69 (ff) to 1.33 us (ss), 0.92 to 0.94 us at tt
     - 5 corners; crossings 0.72 to 1.33 us
     - 2, 4 at tt
     - transistors, CI
   * - VDDA fall during the ramp
     - at most 50 mV
     - at most 0.21 mV (ss, CI of 417550f)
     - 5 corners
     - 2, 4 at tt
     - transistors, CI
   * - fraction of ones
     - 35 to 65%
     - 50.0, 54.7, 51.2, 49.2%
     - tt
     - 4
     - extracted array, CI
   * - FHD between two seeds
     - 35 to 65%
     - 55.08 and 49.61%
     - tt
     - 2
     - transistors, CI
   * - noiseless FHD against enrollment
     - at most 10%
     - 2.73 and 2.34% (worst corner)
     - 1.08 and 1.32 V at -40 and 125 C
     - 2
     - transistors, CI
   * - margining coverage of flipped cells
     - at least 90%
     - 100% on every die run: two at tt in CI, twelve more at tt and two at each other corner;
       not met on the tt single-cell case (0 of 1); the ff case is flagged
     - all five, margined at 1.2 V and 27 C
     - 2; 14 at tt
     - transistors; CI at tt, ``make margining-corners``, ``-dice``, ``-draw`` and ``-cases``
   * - cells flagged by margining
     - at most 20%
     - 9.77 to 18.75% at tt; 6.25 (ss) to 16.80% (fs) elsewhere
     - all five, margined at 1.2 V and 27 C
     - 2; 14 at tt
     - transistors; CI at tt, ``make margining-corners``, ``-dice`` and ``-draw``
   * - start-up bits that differ without the margin block
     - 0
     - 0 and 0
     - tt
     - 2
     - transistors, CI
   * - divider current with the mode off
     - at most 10 nA
     - 0.079 to 0.32 nA (tt, ss, sf), 3.0 to 6.3 nA (fs, ff)
     - 5 corners
     - 2, 4 at tt
     - transistors, CI
   * - cell input-referred noise (stretch)
     - at most 3 mV
     - 0.49 mV, estimate from ``.noise``
     - tt, 125 C
     - none
     - extracted cell, CI
   * - N+ within 20 um of a substrate tie (LU.b), wide-metal spacing
     - 0
     - 0 and 0
     - drawn array
     - none
     - layout, CI
   * - model start-up values equal to the transistors', noise off
     - at least 97%
     - 97.66 to 100% at tt (CI); 96.09 to 99.61% at ss,
       ff, sf, fs, under 97% only at ff, sample 2 (``make model-corners``,
       ``doc/runs/model_corners.txt``, a437839 and db172dc)
     - tt (row); 5 corners
     - 4
     - model against transistors
   * - model FHD at 125 C with noise (stretch)
     - at most 5%
     - 2.73 to 4.69% at tt (CI), 1.17 to 4.69% over the five corners
       (``doc/runs/model_corners.txt``, a437839 and db172dc)
     - 5 corners
     - 4
     - model
   * - sequencer bench checks, unknown outputs after reset
     - 0, 0
     - 0, 0
     - Icarus
     - none
     - model and RTL, CI
   * - sequencer setup and hold slack, 5% derate
     - at least 0 ns
     - 1.19 ns (slow), 0.12 ns (fast)
     - slow and fast libraries
     - none
     - stock flow, CI
   * - sequencer routing violations
     - 0
     - 0
     - 
     - none
     - stock flow, CI

Transistor FHD counts only the flips that supply and temperature cause, since ngspice's devices
are silent in a transient. The noise share of the drift comes from the real-number model.

Over the eight seeds of the sweep on 545eebc (``doc/runs/sweep_reproducibility.txt``) the
noiseless FHD is 0.39 to 2.34%, at most 6 cells flip at one supply and temperature corner, every
flipped cell is flagged on every seed while 11.3 to 17.2% of the cells are flagged, and no
unflagged cell flips (masked FHD 0). Every row held at the crossings
(``doc/runs/crossings.txt``): slow and cold, fast and hot at 1.08 V, and each process extreme
with the other extreme of the passives.

Area
----

The drawn array, with its ring of dummy cells and its substrate and well ties, is 125.1 um x
78.0 um (9,758 um2). The periphery is not drawn. The sequencer in the stock flow takes 2,599
cells and 54,813 um2 of cell area. Of its 550 registers, 512 hold the reference and flag stores.

Plots
-----

``make plots`` draws the first three from ``signoff sim`` of the powerup and access benches at the
five corners and from the sweep's runs. The plots below were drawn on 2026-12-25 from runs on
the circuits of 06267e9.

.. image:: ramp.png

VDDA after PWR_EN rises, sample 1 at each corner (powerup bench).

.. image:: fhd_corners.png

Noiseless FHD against enrollment at each supply and temperature corner, the eight seeds of the
sweep. The dashed line is the specification's 10%, the dotted one the 2% design budget.

.. image:: access.png

WL to Q access at each corner and temperature (access bench), drawn before the replica column
set the sense enable. The dashed line is the 6 ns limit.

.. image:: keyram_array_layout.png

The drawn array (``make layout-png``).

Not met
-------

The noiseless drift at 125 C is 2.73 and 2.34% on the CI seeds against the 2% design budget per
supply and temperature corner, within the specification's 10%. The clear leaves the cell nodes up
to 10 mV below ground against the aim of ground. The model agrees with the transistors on at
least 97% of bits at every corner except on one sample at ff, 96.09%. The run budgets and CI's
time are above their aims (README, Run budgets). The column periphery is not drawn. Margining fails
margining_case_tt_flagged: the tt single-cell case flips at 125 C and is not flagged (Margining). Each item is listed in ``signoff/pending`` with its best figure.
