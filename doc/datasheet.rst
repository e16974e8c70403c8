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
    CLK, CS, WE ─► control (latches, precharge, SAE chain, READY)
                     │
     precharge x16 ──┤
     array 16 x 16 ──┼── BL[15:0], BLB[15:0]
     margin divider ─┤   (BLTAP, WLTAP, gated by MARGIN_EN)
     write x16 ──────┤◄── D[15:0]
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

==================================  ===========================  ====================================
Parameter                           Value                        Source
==================================  ===========================  ====================================
setup of CS, WE, A, D to CLK rise   1 ns                         function bench, every corner
hold of CS, WE, A, D after CLK rise 0.5 ns                       function bench, every corner
WL to Q access                      1.59 to 4.12 ns              access bench, 5 corners x 3 temps
CLEAR falling to PWR_EN rising      at least 260 ns              every power-up bench
PWR_EN rising to RDY_RAW            1.9 to 2.1 us (tt), up to    powerup bench, ``t_ready_us``
                                    about 3 us (ss, -40 C)
RDY_RAW to READY                    three rising CLK edges       function bench
VDDA ramp, 10 to 90%                0.69 to 1.33 us              powerup bench, every corner
==================================  ===========================  ====================================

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

A read runs in the high phase of CLK. The precharge turns off, the addressed wordline turns on, SAE
fires from a delay chain and the sense latches take Q. A write pulls one bitline of each column low
through the write drivers while the wordline is on. The low phase of CLK restores the bitlines.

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

Margining
~~~~~~~~~

Margining takes three power-ups, each after a clear: a normal one, one with MARGIN_POL low and one
with MARGIN_POL high. In a skewed power-up MARGIN_EN and WL_ALL are high and the precharge devices
are off. Every wordline sits at the wordline tap (0.68 VDDA at the WL_ALL release), and the margin
block drives one bitline of each column from VDDA and the other from the bitline tap (0.43 VDDA)
through equal transmission gates, so the skew acts while the cells decide. A cell whose value
differs from the normal start-up in either pass is flagged. After a skewed power-up the order is:

1. WL_ALL low once MID is high,
2. then MARGIN_EN low, which turns the divider and the taps off,
3. then the precharge devices restore the bitlines,
4. then READY rises three clock cycles later, and the 16 reads follow.

With MARGIN_EN low the divider draws no current and its tap devices are off.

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
