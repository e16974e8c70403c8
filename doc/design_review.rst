Design review
=============

The plan of the macro was reviewed before design work by reviewers who had no part in it, and a
second time later against the specification alone. Each finding below holds a failing case that
the reviewers could show, the change it made, and the test or run that covers it. Figures named
here come from the runs recorded in the README's results table.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Margining with every wordline at VDDA makes each access device a diode-connected pull-up,
       so access-device mismatch decides a large share of the cells and no skew meets both
       margining rows.
     - high
     - The wordlines are underdriven in margining from the divider's wordline tap (m VDDA), so
       the access current stays small against the pull-up current. m is set first from a
       zero-skew power-up, then k.
     - reproducibility bench, ``zero_skew_diff_pct`` at tt on the CI seeds
   * - R2
     - An inverter on VDDA cannot signal 0.9 VDD at every corner, and a read at a low VDDA
       overwrites start-up values.
     - high
     - READY is taken from the header gate leaving its Miller plateau and passes a
       synchroniser in the control block. MID stays an inverter on VDDA.
     - function bench at every corner, ``vdda_at_read_mv`` beside ``errors``
   * - R3
     - One DC trip point weighs NMOS and PMOS mismatch alike, while the start-up is a race of
       the pull-ups, so a one-term model agrees with the transistors on far fewer than 97% of
       bits.
     - high
     - The model takes two measured imbalance terms, the pull-up pair and the pull-down pair,
       with weights fitted on a training seed that is never scored.
     - model bench, not built yet (listed in signoff/pending)
   * - R4
     - With few flips per seed, coverage rests on a handful of cells, and a seed with no flip
       divides zero by zero.
     - high
     - Coverage is 100% when nothing flips, and the flip count is printed beside it. k is set
       from the imbalance of the cells that flip.
     - reproducibility bench (``flips`` beside ``coverage_pct``), unit tests of the coverage
       measurement with zero, one and several flips, ``make sweep``
   * - R5
     - ngspice's default charge tolerance is far above a cell node's charge at the decision,
       so decks that differ only in a block left out take different steps and near-tie cells
       flip.
     - medium
     - chgtol is 1e-18 for every simulation, and every power-up uses the same ``.tran``
       controls with a 2 ns maximum step.
     - ``make step-check`` (halved maximum step), ``margining_off_bits`` in CI
   * - R6
     - The offset-to-noise ratio of a near-minimum cell at 125 C is about 6 to 7 whatever its
       size, and transient runs carry no device noise.
     - medium
     - Transistor FHD counts systematic flips only and says so. The noise figure is an
       estimate from ``.noise``.
     - noise bench (``vn_mv``); model bench for the noisy FHD, not built yet
   * - R7
     - The CPU time of the start-up benches was undercounted, and access ramped VDDA needlessly.
     - medium
     - Access and power start with VDDA settled, margining and uniqueness run two seeds in CI,
       and longer sweeps are make targets.
     - run times measured and recorded in the README
   * - R8
     - The ramp at ss, -40 C, 1.08 V with high-resistance passives comes close to 2 us.
     - medium
     - The ramp is centred near 0.9 us at tt, with slew-resistor headroom of at least 0.35 V
       at ss.
     - ramp row at every corner
   * - R9
     - The bitline split at SAE grows slowest at sf, so a chain sized at ff leaves too little
       split there.
     - medium
     - The SAE chain is sized at sf, -40 C, 1.08 V, and access is confirmed at ff.
     - access bench, ``split_mv`` at every corner

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - A sequencer that changes A and D shortly after the rising edge moves the wordline or the
       write data in the middle of an access, so one row's value is written into the next.
     - high
     - A, D, CS and WE pass latches that are transparent while CLK is low and hold while it is
       high. Setup and hold times are in the README's port table.
     - function bench, which changes A and D 0.5 ns after each rising edge; own row
       ``late_address_and_data``
   * - S2
     - With the divider on, the header carries the divider current, its gate plateau sits
       lower and READY can rise in mid-ramp, so the sequencer reads at a low VDDA.
     - high
     - The READY synchroniser is held reset while MARGIN_EN is high and counts three clock
       cycles of a high header-gate detector after it falls.
     - function_margin bench at 1.08 V, own row ``margining_first_read_supply``
   * - S3
     - Nothing ends margining before the 16 reads, and holding MARGIN_EN through them reads
       every cell through an underdriven wordline against a tapped bitline.
     - high
     - The order is WL_ALL low, then MARGIN_EN low, then the bitlines are restored, then the
       reads. The sequencer, not built yet, must keep it.
     - function_margin bench (skewed power-up, then 16 reads against the cell nodes), own row
       ``margining_readout``; the sequencer is listed in signoff/pending
