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
     - ``make margin-search``, the zero-skew share for each m on unscored seeds
       (doc/runs/margin_search.txt)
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
     - model bench (``agree_pct``) on the four scored samples, and the fit on samples 90001
       and 90002 (doc/runs/model_training.txt)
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
     - chgtol is 1e-18 in every power-up wherever a cell node can move, and every power-up
       uses the same ``.tran`` controls and phased run (benches/powerup_run.inc): gear
       integration and a 5 ns maximum step, down from 10 ns since runs that met a regenerative
       event inside a 10 ns step stopped with 'timestep too small' (doc/failures.rst); 0.1 fC
       only through the supply ramp and the PWR_EN edge, while the clear holds or has just set
       the cells; a truncation error factor of 2 once VDDA ramps. The halving checks of 10
       against 5 ns and of 5 against 2.5 ns changed no start-up value at enrollment or at any
       of the four corners on both CI seeds (doc/runs/step_check.txt), and ``make sweep``
       gave the same figures with the phased run (doc/runs/sweep_reproducibility.txt).
     - ``make step-check`` (halved maximum step), ``margining_off_bits`` in CI
   * - R6
     - The offset-to-noise ratio of a near-minimum cell at 125 C is about 6 to 7 whatever its
       size, and transient runs carry no device noise.
     - medium
     - Transistor FHD counts systematic flips only and says so. The noise figure is an
       estimate from ``.noise``.
     - noise bench (``vn_mv``); model bench for the noisy FHD (``fhd_hot_pct``)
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
       reads. The sequencer keeps it, and the real-number model makes its array unknown when
       MARGIN_EN falls while WL_ALL is still high.
     - function_margin bench (skewed power-up, then 16 reads against the cell nodes), own row
       ``margining_readout``; sequencer bench (row ``sequencer_bench``), whose planted fault
       releases MARGIN_EN first and is caught

Review of the first circuit
---------------------------

The first circuit was reviewed against its own waveforms and run times. The findings and
their fixes:

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - A clear whose wordlines fall in 0.1 ns couples every cell node to about -0.2 V with an
       unequal split, which leaks back hot but not cold before the ramp and so decides part of
       the start-up.
     - high
     - The decoder holds every row selected from CLEAR until PWR_EN and lets the wordlines
       follow VWL down through a slow sink while the bitlines are held low. The pull-ups grew
       to 1.5/1.5 um to add node capacitance. PWR_EN rises 260 ns after CLEAR falls (port
       table). The residue is smaller but still above the 1 mV aim (README, results).
     - ``residue_*_mv`` and ``split_*_mv`` of the reproducibility bench at enrollment and at
       each supply and temperature corner, ``clear_residue_mv`` and ``clear_split_mv`` of the
       powerup bench; listed in signoff/pending while above 1 mV
   * - C2
     - The first cell weighs pull-up, pull-down and access mismatch alike, so its decision
       moves with temperature.
     - high
     - Minimum pull-downs (0.15/0.13 um) decide. The pull-ups are 1.5/1.5 um and the access
       devices 0.15/0.2 um, with read stability at fs and writing at sf checked.
     - ``make sensitivity`` (doc/runs/sensitivity.txt), ``make cell-margins``
       (doc/runs/cell_margins.txt), the reproducibility row, ``make sweep``
   * - C3
     - Margining flags half the array with first-guess m and k.
     - high
     - m and k are set by a search outside CI on seeds that CI does not score, which prints
       the zero-skew share for each m and the flagged share and coverage for each (m, k). The
       wordline tap now sits above the bitline tap. Coverage is still short of 90% on the CI
       seeds (listed in signoff/pending).
     - ``make margin-search`` (doc/runs/margin_search.txt), the margining rows
   * - C4
     - The start-up benches typed out a copy of the array side, so a change to the macro did
       not reach them.
     - high
     - keyram_core holds the array side and is instantiated by the top cell and by every
       power-up bench, driven by the macro's own control block. The margin block is left out
       by editing the netlist.
     - ``macro_diff_bits`` of the reproducibility bench: a power-up of the top cell at the
       same seed, counted against the core bench's enrollment
   * - C5
     - The access bench simulated the whole macro for 90 ns and stopped in 8 of 15 runs.
     - high
     - The access bench is the read path: the macro's own extracted array, decoder, control,
       the sixteen precharge columns and one sense and write column, from a set state.
     - the access row at every corner and temperature
   * - C6
     - The function bench read at ss before READY.
     - medium
     - Reads start a fixed count of cycles after READY is seen, and a read before READY
       counts as an error.
     - the function row at every corner, ``vdda_at_read_mv``
   * - C7
     - The off-current at ss was averaged inside the ramp tail, and one bit differed without
       the margin block.
     - medium
     - The off-current is averaged over 200 ns from 100 ns after RDY_RAW, in the divider's top
       segment, so that a leak past the enable stack counts too (planted fault: a stack gate
       tied to VDD, caught by that row in CI). The mode-off difference is counted with the
       clear release in place.
     - ``margining_off_current`` at every corner with the planted stack-gate fault,
       ``margining_off_bits``
   * - C8
     - Every run budget was missed three to four times.
     - medium
     - Power-ups run on the core with 1 ns control edges and the array's shorted dummies
       dropped from the simulated extraction, and the reproducibility bench runs its power-ups
       as parallel processes. The maximum step went from 10 to 5 ns to stop runs ending with
       'timestep too small'. The budgets are still missed by two to three times and are listed
       in signoff/pending.
     - run times in the README, ``make step-check`` (doc/runs/step_check.txt)
   * - C9
     - The README put its results after ports and operation.
     - low
     - The results follow the block diagram.
     - the README

Review of the amended plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - K1
     - At 5% noiseless FHD per corner, 90% coverage needs close to the 20% flagged limit.
     - high
     - The noiseless drift budget is 2% per supply and temperature corner. It is met at -40 C and
       missed at 125 C (2.3 and 2.7%), listed in signoff/pending.
     - ``fhd_*_pct`` and ``flips_*`` of the reproducibility bench; ``make sweep`` not run yet
   * - K2
     - Whole-macro power-ups cost more than CI can afford.
     - high
     - Power-up benches run keyram_core with the control block, the function bench keeps the
       clock stopped through the power-up, and the zero-skew case moved to the search.
     - run times and the CI total in the README
   * - K3
     - A read-path bench either copies bit cells or simulates the whole array.
     - medium
     - The access bench instantiates the macro's own extracted array, whose other cells are
       the load, and states that it stands for the read path only.
     - the access row
   * - K4
     - Fixed release times drop WL_ALL before the cells decide once the clear settle moves
       MID.
     - medium
     - The benches release WL_ALL once MID is high and MARGIN_EN about 30 ns later, through
       kit-device gates that stand for the sequencer, and print VDDA at the release. The
       sequencer releases WL_ALL once MID has passed its two-flop synchroniser and MARGIN_EN
       two cycles later.
     - ``vdda_release_pol0_mv`` and ``vdda_release_pol1_mv`` of the reproducibility bench;
       sequencer bench
   * - K5
     - READY needs a clock, so a window after READY has no value with the clock stopped.
     - medium
     - The powerup bench averages from a fixed time after RDY_RAW, and its run covers RDY_RAW
       plus 300 ns at the slowest corner.
     - ``margining_off_current`` and ``t_ready_us`` of the powerup bench

Review of the corners landing
-----------------------------

The landing that closed the corners, the model and the logic was reviewed against a clean-clone
CI run, its netlists, recorded runs and pending list, and probes on copies of its start-up bench.
A second reviewer then checked the amended plan against the measured figures (P1 to P5).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M1
     - With the wordline tap at 0.68 VDDA and the bitline tap at 0.43 VDDA at the WL_ALL
       release, the access devices stay in weak inversion while the cells decide, and margining
       flags 4.7 and 7.8% with coverage of 87.5 and 83.3%.
     - high
     - The skew acts through the tapped side's access device, whose gate-source voltage is
       about (m - k) VDDA, so k was searched down to 0.20. The divider is set to m = 0.68 and
       k = 0.26 nominal (0.66 and 0.22 at the release), and is stiffer (4.8 kohm) while VDDA is
       below a detector's trip, so the tap sags less under the read current of the cells that
       have already decided. The reproducibility bench prints the masked FHD.
     - ``margining_coverage`` and ``margining_flagged`` in CI; ``make margin-search`` round 4
       and ``make sweep`` (doc/runs)
   * - M2
     - CI took about 280 core-minutes, so a 2-core machine would pass the 120-minute limit.
     - high
     - The write data latches and select logic moved from keyram_core to the top cell, the
       start-up benches stop their power-ups at 2.2 us with every cell checked settled, the
       enable-stack fault is aimed at a short divider bench, the clocked part of the function
       bench and the read power bench take tolerances chosen by a recorded comparison, with 17%
       fewer iterations, and the power-ups take their charge tolerance by phase, relaxed only
       while the clear holds or has just set the cells, at the same start-up values (``make
       sweep``, the halving check). CI on a clean clone of 417550f took 29.6 minutes and 188
       core-minutes, and of 3025bf2, with the replica column's smaller bitline swing, 27.4
       minutes and 164 core-minutes; the powerup deck run, the remanence power-up and the
       function runs at ss and sf still miss their per-run budgets and are listed.
     - core-minutes of each bench and of CI in the README; doc/runs/function_tolerances.txt,
       doc/runs/powerup_phases.txt
   * - M3
     - SAE fires at a bitline split of 1.1 to 1.35 V at every corner, so access and read power
       miss the plan's 3 ns and 100 uW.
     - medium
     - SAE comes from a replica column (keyram_replica): five cells that hold 0 pull a replica
       bitline loaded as a real one, a detector closes the wordline one gate later, and SAE
       follows four stages after it. The split at SAE is 259 to 265 mV at sf and 254 to 336 mV
       over every corner and temperature for cells without mismatch, above 100 mV plus six
       offset sigmas of the sense pair at each corner, and access is 1.40 ns worst. The
       unselected cells of the read columns hold the complement of the read cell. Read power is 127.4 and 127.7 uW against
       the plan's 100 uW, with three attempts in doc/failures.rst.
     - split_mv, replica_delay_ns and t_access_ns of the access bench at every corner and
       temperature; ``make read-after-write`` (doc/runs/read_after_write.txt); ``make
       sense-offset``; read power listed in signoff/pending
   * - M4
     - Some ss and sf power-ups stop with 'timestep too small' as RDY_RAW rises.
     - medium
     - The ready detector's feedback loop flipped within one time step, a Newton iterate
       diverged and the transistor models returned NaN, from which no retry recovers. The
       loop nodes are sized so that the loop gain over one step stays below one, and RDY_RAW
       rises in 40 to 60 ns.
     - ``make powerup-completion`` (doc/runs/powerup_completion.txt, 16 of 16 on 689dd2c); the
       model bench at ss, whose sample 4 had stopped, completes on all four samples
       (doc/runs/model_corners.txt). A near-tie cell at ss that flips 0.5 us after the others
       stopped one run in a 5 ns step, and the power-ups now take a truncation error factor of
       2 while the cells decide (doc/failures.rst)
   * - M5
     - The model agrees with the transistors at tt only; at the other corners 7 of 15 samples
       fall under 97%.
     - medium
     - The misses were near-tie cells. The reference cell's own mismatch had scaled the
       pull-down term by up to 14 times between samples, so each term is now referred to volts
       by the reference's logarithmic slope. A third term, the ramp term, takes the extra
       capacitance from Q to still nets on the edge columns from the extracted array, and every
       condition is refitted on rerun training power-ups (doc/failures.rst).
     - ``make model-corners`` (doc/runs/model_corners.txt), ``make model-train``
       (doc/runs/model_training.txt); the miss at ff is listed in signoff/pending
   * - M6
     - No power-up starts from an imprinted array, so no run shows that the clear removes
       remanence.
     - medium
     - The reproducibility bench adds a power-up from the complement of its own enrollment, held
       on a settled array supply, through the sequencer's power-down, clear and power-up.
     - own row ``remanence_bits`` in CI; ``make remanence`` (doc/runs/remanence.txt)
   * - M7
     - The tables gave the access bench's split and access, for two cells without mismatch and
       10 fF on Q, as the macro's.
     - low
     - They name those conditions; with mismatch the split at ss falls below its aim.
     - datasheet; README
   * - M8
     - Margining flagged 30 to 45% at fs and ff: the tapped access device's pull followed the NMOS
       corner.
     - high
     - An NMOS across the divider, gated from VDD, tracks that corner.
     - ``make margining-corners``; tt rows in CI
   * - M9
     - Margining flagged up to 23% on other tt dice, and missed flips whose tapped access device
       is slow.
     - high
     - m = 0.85, k = 0.30 with tracking; the tt case stays unmet (M10).
     - ``make margining-corners``, ``-dice``, ``-cases``
   * - M10
     - Margining flagged 20.31% on tt sample 210001 and missed ff cell (4, 10): tracking near
       threshold.
     - medium
     - A 4 um tracking device gated at 0.6 VDD.
     - ``make margining-draw``, ``-cases``, ``-corners``, ``-dice``
   * - P1
     - At the per-run budgets the locked benches alone take about 150 core-minutes, leaving
       little for the faults, the model and the flow.
     - high
     - As M2; the faults rerun short benches, and no bench simulates devices idle in its run.
     - core-minutes in the README
   * - P2
     - With the wordline on for the whole high phase, an earlier SAE saves no read power.
     - medium
     - The wordline closes one gate after the replica column fires (WLEN from DONE), so it is
       open 0.36 ns at tt and the read bitline swings 540 mV rather than 1.2 V. The decoder's
       fall time keeps the swing at about twice the split.
     - wl_width_ns and swing_mv of the access bench; read_power
   * - P3
     - At m = 1 the access devices' own mismatch decides about 12% of the cells with no skew.
     - medium
     - k is lowered at m = 0.68; the zero-skew share was 0% at m = 0.68 and 0.75 on four
       unscored samples, and every skewed power-up prints both taps at VDDA of 0.35 V, 0.45 V
       and the release, with the bitline tap's sag.
     - ``make margin-search`` round 4; ``tap_*`` figures of the reproducibility bench
   * - P4
     - If VWL returns to VDD before WL_ALL falls, every pass writes the cells.
     - medium
     - None needed: the sequencer releases WL_ALL before MARGIN_EN, and its planted fault
       reverses the order.
     - ``sequencer_bench`` and its fault; ``margining_readout``
   * - P5
     - The access row asks for an extracted critical row and column, and only the array is
       drawn.
     - medium
     - Planned: the column periphery and the wordline driver are drawn next.
     - not built; listed in signoff/pending

Sense amplifier offset
----------------------

The split that M3 asks for at SAE, at least 100 mV plus six offset sigmas at every corner, rests
on the plan's offset budget of 10 mV. The sense_offset bench measures that offset: it bisects the
bitline split of 32 sense amplifiers at once to 0.1 mV, with the split applied before SAE rises
from an inverter driver, and its own row sense_offset holds the sigma to 10 mV at the five
corners. ``make sense-offset`` on 07e5eb8 (doc/runs/sense_offset.txt, six samples a corner) gave
the sigmas below, so the budget is missed at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset sigma, six samples
     - 100 mV plus six sigmas, largest sample
   * - sf, -40 C, 1.08 V
     - 8.3 to 13.7 mV
     - 182 mV
   * - tt, 27 C, 1.2 V
     - 12.3 to 18.4 mV
     - 210 mV
   * - ss, -40 C, 1.08 V
     - 14.4 to 20.4 mV
     - 222 mV
   * - ff, 125 C, 1.32 V
     - 20.8 to 26.4 mV
     - 258 mV
   * - fs, 125 C, 1.32 V
     - 23.5 to 30.4 mV
     - 282 mV

With today's sense amplifier the split at sf, -40 C must therefore sit in the upper part of the
150 to 300 mV window, and the hot corners need a split of 260 to 280 mV. ``make
sense-offset-shares`` on 23991cf (doc/runs/sense_offset_shares.txt) left the kit's mismatch on one
device group at a time. On the first sample at tt the input pair alone gives 7.5 mV, the latch's
PMOS pair 10.9 mV and its hold pair 7.2 mV. At fs they give 8.0, 22.0 and 13.7 mV. The latch is
released only when DIL and DIR have both fallen near ground, so its PMOS pair, with a
differential sigma of 7.0 mV from its size (1 by 0.2 um), is referred to the input with a gain of
about 0.6 at tt and 0.3 at fs. The row stands in signoff/pending until the sense amplifier is
changed.
Model agreement at the corners
------------------------------

The model fix of M5 was checked by ``make model-corners`` on a437839, 2026-12-25 (2,640 s user
CPU for 20 runs), and again on db172dc with the control block of the replica column, with the
same figures (doc/runs/model_corners.txt, 2,534 s user CPU). model_agreement was met on 19 of the
20 runs, 97.66 to 100% at tt, 99.22 to 99.61% at ss, 98.05 to 99.22% at sf and 97.27 to 98.05%
at fs, and missed at ff, sample 2, with 96.09%. The weights are fitted by
``scripts/model_train.py`` (doc/runs/model_training.txt). Its training power-ups on samples 90001
and 90002 were rerun with the phased power-up tolerance and all completed, and its ff corner was
refitted on six samples with the same result.

Remanence
---------

The remanence power-up of M6 starts from an operating point with VDD and PWR_EN up, every cell held
at the complement of the sample's enrollment (1.2 V, 27 C) and every other node started from the
enrollment's end state (benches/remanence.inc). PWR_EN falls at 100 ns, CLEAR is high from 600 to
700 ns and PWR_EN rises at 1020 ns, and the cells are read 1.9 us after that edge, as in the other
power-ups. All 256 cells still hold the imprint, split by the full supply, when PWR_EN falls.
``signoff sim signoff/keyram.toml reproducibility --corner tt --samples 2`` on 48146cd and f6d0a6d,
2026-12-25, gave ``remanence_bits`` of 0 on both samples, with a residue at the PWR_EN edge
within 0.06 mV of the enrollment's (6.74 and 6.67 mV, Q to QB 1.61 and 1.50 mV). ``make
remanence`` on 48146cd ran the same power-up with the CLEAR pulse left out, and 255 and 256 of the
256 cells kept the imprint.
Their highest node then sat at 147 to 155 mV at the PWR_EN edge, with Q and QB 155 to 160 mV apart
(doc/runs/remanence.txt). The power-up takes 1.80 to 1.87 core-minutes in the reproducibility
bench, above the 1.5 of one power-up (README, Run budgets).
