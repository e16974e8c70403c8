Design failures
===============

Each entry is a failure met while designing, with its cause and the fix now in the circuit.

Array supply pulled below ground at the start of the ramp
---------------------------------------------------------

The header gate falls by a PMOS threshold before the header conducts, and the Miller capacitor
couples that step onto VDDA, which went to about -0.28 V with a capacitive load. The cell
junctions would forward-bias and the ramp would start from a disturbed array. A clamp NMOS on
the slew bias now holds VDDA within about 10 mV of ground until MID rises, and draws nothing
after that (keyram_switch).

Ramp moved with temperature through the slew mirror
----------------------------------------------------

The first slew mirror used diode and sink devices of unequal finger widths. In weak inversion
their ratio moved with temperature, for a 3.2 times spread of the sink current between ss and
ff, and the small devices added mismatch of about 8% to the ramp. Diode and sink are now built
from equal 4 um by 4 um units.

Bitline tap open while the cells decide
---------------------------------------

A PMOS-only bitline tap stays off while VDDA is below a PMOS threshold, which is where the
cells decide, so the tapped bitline lagged its target by 155 mV at VDDA of 0.2 to 0.3 V at tt.
Each tap is now a transmission gate (keyram_margin).

Bitline tap collapses once the cells have decided
-------------------------------------------------

With every wordline held at the wordline tap, the access devices conduct once VDDA passes about
0.7 V at tt (0.4 V at ff), and the decided cells draw hundreds of microamperes from the tapped
bitlines, far beyond the divider's current. The skewed power-up therefore releases WL_ALL at
MID and only then turns the divider off, so the taps carry no read current.

Sense amplifier offset and memory
---------------------------------

The first sense amplifier was a conventional latch with its inputs in series. Its offset sigma
was about 22 mV, and its decision depended on the previous read, because the output latch loaded
one side of the regenerating pair more than the other. The bitlines now drive only the gates of
an input stage, and isolation inverters stand between the regenerating pair and the output latch.
Its offset is measured by the sense_offset bench (next entry).

Address hold at the slow corner
-------------------------------

With A changing 0.2 ns after the rising edge, the address latches at ss took the next address,
because CK lags the CLK pin by about 0.15 ns there. A slow stage of about 0.2 ns now sits in front
of every address, CS and WE latch, and the address latches open only while both CK and WLEN are
low, so the next address cannot reach the predecoders before the wordline falls.

Wordline driver at the wordline tap
-----------------------------------

A PMOS-only wordline driver passed the wordline tap level poorly, and the wordlines reached only
0.08 V at ss in margining. An NMOS in parallel with the driver PMOS now carries the tap level.

Skewed power-up decided by the precharge lag
--------------------------------------------

In the first margin block, the high bitline followed VDDA through its precharge PMOS and the
other sat on the bitline tap through a transmission gate. While VDDA was below a PMOS threshold,
where the cells decide, the PMOS side lagged VDDA by up to 0.2 V, while the gate's NMOS held the
tapped side close to the tap. The lag swamped the skew, and every cell powered up to the same
value in each polarity, including at zero skew (reproducibility bench at tt, two seeds: 100% of
the cells flagged). Both precharge devices are now off in margining, and both bitlines are driven
through equal transmission gates from two rails in the margin block, one on VDDA and one on the
bitline tap, swapped by MARGIN_POL.

Bitlines floating on leakage during a normal power-up
-----------------------------------------------------

With only PMOS precharge devices, the bitlines floated on leakage while VDDA was below a PMOS
threshold, so the off margin block's gate leakage moved them and changed 40 and 43 start-up values
of two seeds (``mode_off_diff_bits`` at tt). NMOS followers gated from VDD now hold both bitlines
on VDDA through the ramp (keyram_precharge), and the difference fell to one value on each seed.
That last value is still open.

The last value is gone with the slow clear release: the reproducibility bench counts 0 values
that differ without the margin block on both CI seeds. No separate cause was found for it, and
none was looked for once it had gone.

Wordlines released in 0.1 ns after a clear
------------------------------------------

A clear whose wordlines fell from VDD in 0.1 ns drove every cell node to about -0.2 V through the
access devices' channel charge and overlap, with Q and QB 5 to 8 mV apart. The nodes leaked back
to ground within 300 ns at 125 C but not at 27 C, so the clear decided part of the cold start-up.
The decoder now keeps every row selected from CLEAR until PWR_EN, and the wordlines follow VWL
down through a slow sink while the bitlines are still held low. PWR_EN rises 260 ns after CLEAR
falls.

Storage nodes left apart by the wordline release
------------------------------------------------

Even a slow release leaves each node below ground. Each access device lets go of its bitline at a
wordline voltage set by its own threshold, and the rest of the swing couples into the floating
node, so Q and QB differ by the ratio of coupling to node capacitance times the difference of the
two access thresholds. With 0.5/0.5 um pull-ups the split at PWR_EN reached 10.7 mV at 27 C in the
drawn array. The pull-ups grew to 1.5/1.5 um for node capacitance (3.1 to 3.6 mV). In the drawn
cell the wordline then passed 0.1 um from the storage-node metal and its M1 stubs ran beside it,
0.237 fF to each node, about five times the access device's own overlap. The access gates are now
reached by stacked vias from the metal 3 wordline, and a VDDA plate on metal 2 lies between the
wordline and the nodes (0.055 fF).

Timestep too small at MID in the skewed power-ups
-------------------------------------------------

The skewed power-ups released WL_ALL from MID through a behavioural source, a tanh of MID with a
20 mV width. WL_ALL moves VDDA's load and so MID, and the source closed that loop with no delay.
Both skewed power-ups stopped at 1.28 us with 'timestep too small' at node mid. Two NOR gates of
kit devices now stand for the sequencer's outputs, after the macro in the netlist so that they
take no mismatch draw ahead of its cells.

Array supply pulse while VDD comes up
-------------------------------------

While VDD rises with PWR_EN low, the header's gate follows VDD only through its pull-up against
the 2.4 pF Miller capacitor, so the header conducts and VDDA pulses to 0.35 to 0.47 V. CLEAR is high
through that time, so the cells are reset afterwards. The powerup bench first took its 10% point
on that pulse (a 2.4 us ramp and a 446 mV dip at ss); the ramp and dip are now measured from PWR_EN
on.

Timestep too small at node clear at ss
--------------------------------------

At ss (-40 C, 1.08 V) a 30 ns supply ramp stopped the power-up at 16.5 ns with 'timestep too
small' at node clear, and 10 ns and 100 ns ramps ran through, so the benches bring VDD up in
10 ns. A second stop came at 2.90 us, where RDY_RAW rises and releases the READY synchroniser's
clear. Trapezoidal integration rings on that edge; gear integration runs through it.

Function bench read before READY at ss
--------------------------------------

The first function bench ended its power-up at a fixed 2.2 us and started the reads at a fixed
time, so at ss both seeds read at VDDA of 1071 and 1057 mV with READY still low. The power-up
window is now 2.8 us, set by the latest RDY_RAW seen (about 2.38 us at tt, seed 1), and the
script checks that RDY_RAW is high at its end. The reads then start one cycle after the edge at
which READY is first seen, and every access whose previous edge saw READY low is counted as an
error.

Function bench stopped at the sense enable edge
-----------------------------------------------

The clocked part stopped with 'timestep too small' 2.4 ns after the second read edge on seed 1
at tt, with trapezoidal integration and with gear alike. The node named in the message (clear)
is the first node in the deck that no source fixes, and 20 fF on it changed nothing. In the last
accepted step SAE rose from 0 to 0.62 V in 0.25 ns, and no later step converged. With the
default chgtol of 10 fC the truncation error check does not see femtofarad nodes, which can move
by volts in one step, and that is the likely cause, although it was not shown node by node. The
clocked part now runs with chgtol 1e-15 and gear integration. The same deck then completes, and
it agrees with chgtol 1e-16 within 50 ps (doc/runs/function_tolerances.txt). A reltol of 3e-3
with the default chgtol also put a 0.5 ns glitch on five Q outputs at seed 2, which the tighter
runs do not show.

Whole-macro power-up stopped under the shared step controls
-----------------------------------------------------------

Two whole-macro power-ups stop with 'timestep too small' under benches/powerup_controls.inc
(trapezoidal integration, reltol 1e-3, chgtol 1e-18, maximum step 4 ns), while the other seed
of each completes. At ss, seed 1, the run stops at 1.966 us with VDDA at 0.66 V. For the last
40 ns MID alternates between 1.078 and 1.081 V from one step to the next, and MID_B between 1
and 2 mV, which is the ringing of trapezoidal integration on a node held at a rail. In the
skewed power-up at tt and 1.08 V, seed 1, the run stops at 1.359 us, as MID passes 0.48 V and
the B-source release of WL_ALL begins to fall. Neither case is mended yet. Gear integration, or
a slower WL_ALL release taken from a delayed MID as MARGIN_EN already is, are the candidates,
and both change the shared power-up stimulus or controls.

Every power-up now uses gear integration (``benches/powerup_controls.inc``). On seed 70001 gear
and trapezoidal integration gave the same 256 start-up values at enrollment, and gear took about
13% more time points.

Margining too weak for the pull-down-dominated cell
---------------------------------------------------

With the first divider (wordline tap at 0.45 VDDA below a bitline tap at 0.93 VDDA) the skewed
power-ups of the new cell flagged 0.8 to 1.6% of the cells and caught 18 to 50% of the flips. An
access device whose gate sits below half of VDDA carries a small fraction of the 1.5/1.5 um
pull-up's current while the cells decide at a VDDA of 0.35 to 0.45 V, and in weak inversion its
current hardly moves with its drain. The divider now has the wordline tap above the bitline tap,
and the search on unscored seeds set m = 0.68 and k = 0.43 (measured). On the CI seeds this flags
4.7 and 7.8% and covers 7 of 8 and 5 of 6 flips, still short of 90%. A wordline at VDDA itself with
a lower bitline tap is the next step.

Bitline tap sags under the decided cells' read current
------------------------------------------------------

The margin divider's taps measured well below their length ratios at the WL_ALL release (0.43 for
a bitline tap of 0.55, 0.19 for 0.30), which was first put down to the resistor heads. A slow
ramp of the margin block alone gives taps within 0.003 of the length ratios, so the shortfall is
load. Cells that have decided draw read current from the tapped bitlines through their access
devices, whose gates sit at the wordline tap. In a power-up of sample 30001 at k = 0.30 nominal on
the 8.2 kohm string that current was 3.6 uA at a VDDA of 0.45 V, 18 uA at 0.50 V and 34 uA at the
release, against a divider current of 54 uA, so the tap fell by 2.0, 8.4 and 15.3% of the skew
between the bitlines. The cells that margining must flag decide last: the 23 cells flagged in
that run had decided at a VDDA of 0.43 to 0.57 V in the normal power-up, where the median cell
decides at 0.41 V. The string is now 4.8 kohm while VDDA is below a detector's trip (0.77 V at tt)
and gains a 2.2 kohm limit segment above it, so that the current at 1.32 V stays within the
divider's 200 uA. On the same run the sag became 1.0% of the skew at 0.45 V, 5.4% at 0.50 V and
11% at the release. The enable stack is unchanged, and the mode-off divider current with it
(3.64 nA at ff, 125 C, sample 1, in a ramp of the margin block alone).

Margining strength followed the NMOS corner
-------------------------------------------

With taps that were fixed fractions of VDDA (m = 0.68, k = 0.26) margining flagged 12.50 and
15.23% of the cells at tt but 44.53 and 45.31% at ff and 29.69 and 32.81% at fs (the margining
bench on the two sign-off samples, enrollment and margining at 1.2 V and 27 C), against at most
20%. The skew acts through the tapped side's access device, in weak inversion while the cells
decide, and the cells decide at a VDDA that follows the NMOS corner: in the enrollment power-ups
of sample 1 the median cell reached a 50 mV split at 0.32 V at ff, 0.35 V at fs, 0.39 V at tt,
0.44 V at sf and 0.48 V at ss. The access device's pull against the cell's pull-downs falls
exponentially with that VDDA, about 13 per volt in the log of the flagged cells' skew, so the
flagged share spread by about nine times from ss to ff. The benches had not shown it: the two
margining rows are judged at tt, and the reproducibility bench runs at tt only.

Attempts, each on sample 1 with the enrollment and both skewed power-ups at tt, ss and ff
(netlist variants of the margin block, run by a script outside the project):

- taps with m - 1.15 k near the cells' node level of about 0.85 VDDA, so that the pull no
  longer moves with VDDA (m = 0.85 and 0.75 at k = 0.10): 99.2, 97.7 and 99.6% and 92.6, 64.8 and
  98.4% flagged, since the pull of a ratiometric tap is then fixed by the cell's own geometry;
- a bitline tap raised by a fixed share of VDD through a gated resistor (0.07 V at k = 0.12):
  89.5, 92.2 and 84.8%, since that tap sits above the cell nodes early in the ramp and pulls the
  tapped node up;
- an NMOS across the divider's middle segment with its gate at 0.4 VDD, whose conductance follows
  the cells' NMOS corner: 25.8, 6.3 and 55.1% at 4 um and 17.6, 6.3 and 29.7% at 12 um (k = 0.20);
  5.5, 6.3 and 7.0% at 48 um (k = 0.15), flat but weak; 13.3, 14.1 and 8.2% with m = 0.77;
- 32 um with m = 0.74, k = 0.15: 16.0, 14.1 and 11.3% and 17.6% at sf and 14.8% at fs, every flip
  flagged at all five corners; on sample 2 the margining bench gave 21.09% at sf;
- 32 um with m = 0.72: 10.6 to 16.0% at the five corners on both samples, but on sample 1 at fs
  (11.33%) one of the 8 flips went unflagged, a cell that is 1 at 27 C and 0 at 125 C with an
  imbalance at 27 C larger than the skew; 24 um at m = 0.72 flagged 25.00% at tt and 21.48% at
  sf on sample 2.

The divider now has m = 0.725 and k = 0.15 with a 30 um tracking device: 14.45% at fs on sample 1
with all 8 flips flagged, and 17.97% at tt and 18.36% at sf on sample 2, in the same kind of run.
``make margining-corners`` on 967788d then gave 10.94 to 18.36% at ss, ff, sf and fs with every
flip flagged, and the CI of f0ee337 15.23 and 17.97% at tt with every flip flagged.
The share of cells flagged moves by a fifth to a third between the two samples at every corner,
sample 2 higher, since the same cells serve every corner of a sample; the set point is therefore
near 15%, below the 20% limit by that spread, and the coverage depends on a die's flips lying
within the skew. The margining bench's power-ups at ss and sf end at 3.0 us: at ss, 1.08 V and
-40 C (sample 2) a near-tie cell decided at 2.2 us with VDDA at 0.8 V, and the 2.2 us power-up
stopped with it unsettled.

Margining set near its limit, and flips whose skew a weak access device took away
-----------------------------------------------------------------------------------

The divider with m = 0.725, k = 0.15 and a 30 um tracking device flagged 23.44% of the cells on
tt sample 50001 (the margining bench's own decks, enrollment and both skewed power-ups at 1.2 V
and 27 C, run by a script outside the project), against at most 20%, and 15.23 and 17.97% on the
two sign-off samples. At 256 cells and a share near 18% the binomial spread alone is about 2.4%
of the cells a die, so a set point within a spread of the limit misses on some dice; the rows
judged it on two samples. Two flipped cells went unflagged: cell (3, 11) of a tt die and cell (4, 10) of an
ff die, now ``tests/cases/margining_cell_tt_r3c11.txt`` and ``margining_cell_ff_r4c10.txt``,
each set on the extracted array without other mismatch by ``scripts/cell_case.py``. With both
access devices of the cell set to their drawn size and no mismatch, cell (3, 11) still flips at
125 C and the same divider flags it, and cell (4, 10) no longer flips. The skew passes through the
tapped side's access device, whose threshold mismatch (23 mV sigma) scales its pull by about
two per sigma: it was 44 mV slow at (3, 11) and 18 mV slow at (4, 10). At (4, 10) the other
access device, 37 mV fast, lets the bitlines' leakage turn the cell at 125 C, in the very
direction that the slow tapped device serves.

Attempts, each a netlist variant of the margin block run by a script outside the project with the
margining bench's decks (enrollment and corner power-ups once a die, both skewed power-ups a
variant) on tt samples 1 and 50001, sample 1 at ss, ff, sf and fs, and the two cases; the
tracking device is 30 um unless named:

- m = 1 (the wordline tap on VDDA) with k = 0.50, 0.75 and 0.85: 98.8 and 99.6%, 9.0 and 9.8%,
  and 1.2 and 3.5% at tt; at k = 0.75 100% at ff and 1.56% at ss with 3 of 8 flips flagged;
- m = 0.90, k = 0.55: 7.4 to 10.2% at tt, 3.1% at ss with 5 of 8 flips flagged, 15.6% at ff;
- m = 0.85, k = 0.30: 36.7 and 42.6% at tt, 28.9% at ff, 11.3% at ss, both cases flagged;
- m = 0.85, k = 0.40 and 0.45: 15.6 to 22.3% and 9.4 to 13.7% at tt, 4.7% and 3.9% at ss with 7
  and 5 of 8 flips flagged, 30.9% and 19.5% at fs; cell (4, 10) flagged, cell (3, 11) not;
- m = 0.90, k = 0.45: 21.5 and 28.5% at tt;
- m = 0.70, k = 0.15: 12.1 to 16.4% at tt, 9.8 to 12.9% elsewhere, 7 of 8 flips flagged at fs,
  neither case flagged;
- m = 0.85, k = 0.33, 60 um: 18.0 and 25.4% at tt, 7.8 to 19.9% elsewhere, every flip flagged,
  cell (4, 10) flagged and cell (3, 11) not;
- m = 0.85, k = 0.30, 90 um: 10.6 to 19.5% on six tt dice (samples 1, 2, 50001 to 50004), 7.8 to
  13.7% elsewhere, every flip flagged, neither case flagged; m = 0.87, k = 0.33, 90 um and
  m = 0.85, k = 0.31, 75 um: 23.4 and 22.7% on sample 50001.

A 105 um tracking device (m = 0.85, k = 0.30) flagged 13.7 to 16.8% on tt samples 2, 50001 and
50003, 7.0% at ff and 11.7% at fs in the same kind of run, and ``make margining-corners`` on
92d03fa then gave 7.03 to 16.41% on the sixteen dice of its rows, with every flip flagged except
one on tt sample 1 (11.72% flagged, 7 of 8 flips), which the locked margining_coverage judges in
CI: cell (6, 7), 1 at 27 C and 0 at 125 C, whose tapped access device is 28 mV slow. The divider
now has the 90 um device, which flagged that cell at 13.28%. Cell (3, 11) was flagged only at m = 1, k = 0.50 and at m = 0.85,
k = 0.30 with 30 um, which flag 37% or more at tt. Cell (4, 10) was flagged by every divider tried
whose high side had a larger share with at most 60 um of tracking (m of 0.85 to 1, k of 0.30 to
0.85), and each of those missed on another die: over 20% flagged at tt or fs, or under 90% of the
flips flagged at ss or tt. With the skew passing through access devices in weak inversion, whose
own mismatch scales it cell by cell, no divider tried meets both limits on those two cells, and
margining_case_tt_flagged and margining_case_ff_flagged were listed as unmet in signoff/pending
(``make margining-cases`` on 08b910f: both cells flip at 1.08 and 1.32 V at 125 C and keep their
value in both skewed power-ups). Cell (4, 10) is flagged since the tracking device was moved above
its threshold (below); cell (3, 11) is still unflagged.

Margining over 20% of the cells on some tt dice
-----------------------------------------------

The margining bench's decks at tt (enrollment and both skewed power-ups, run by a script outside
the project) on 31 dice of other draws, samples 80001 to 230001 (the first two of seeds 8 to 22
and the first of seed 23), flagged 10.94 to 20.31% of the cells, 15.61% on average with a spread
of 2.20% from die to die. Sample 210001 flagged 52 cells (28 moved by polarity 0, 24 by polarity
1), where 20% allows 51; ``make margining-draw`` on 92b9e5c runs it with sample 210002 as the rows
margining_flagged_draw and margining_coverage_draw (doc/runs/margining_draw.txt: 20.31 and 14.84%, with 7 of 7 and 8 of 8 flips flagged).
The set point at tt sits about two spreads under the limit, and at 256 cells the binomial draw
alone spreads a die's share by about 2.3% of the cells, so about two dice in a hundred pass 20%.
How far the set point can come down is bounded by tt sample 1, the locked margining_coverage's
sample: of its eight flips, (6, 7) (1 at 27 C, 0 at 125 C, its tapped access device 28 mV slow)
is the last that each divider below flags.

Attempts, each a netlist variant of the margin block with the 90 um tracking device, m and k the
unloaded length ratios, the corner power-ups once a die and both skewed power-ups a variant, run by
the same script:

1. A lower set point, m = 0.85 with k = 0.32, 0.33 and 0.34 (now 0.30): k = 0.33 and 0.34 leave
   (6, 7) of sample 1 unflagged, 7 of 8 flips (87.5%). k = 0.32 flags it with the same 34 cells as
   now and brings sample 210001 to 49 cells (19.14%) with its seven flips flagged; on eleven tt
   dice it flags 0 to 5 cells fewer, 2.9 on average, and at ss samples 1 and 2 7.81 and 10.55%
   with every flip flagged. Not kept: the mean falls by about 1% of the cells, so at the measured
   spread still about one die in a hundred passes 20%, and the locked sample's flip (6, 7) then
   sits at its edge, lost at k = 0.33; its coverage was run only at tt on samples 1 and 210001 and
   at ss on samples 1 and 2.
2. More of the skew through the high bitline's access device, m = 0.90 with k = 0.60, 0.55, 0.50,
   0.45 and 0.40, on sample 1: 4.69, 5.47, 8.20, 12.50 and 18.36% flagged. Down to k = 0.45 each
   flags seven of the eight flips and leaves (6, 7) unflagged (87.5%); k = 0.40 flags all eight,
   at 18.36% against the present 13.28% on that die.
3. Less common mode on the wordlines, m = 0.80 with k = 0.30, on sample 1: 6.64% flagged, (6, 7)
   unflagged (87.5%).

No divider tried flags all of sample 1's flips at a lower share than the one of then, so with
that tracking device the set point could not come down by the two points or more that room under
20% would take, and margining_flagged_draw was listed as unmet. The next entry lowers it by
changing the tracking device.

Corner tracking near its threshold: too little skew at ff, too much at tt
-------------------------------------------------------------------------

With the 90 um tracking device gated at 0.4 of ENABLE, cell (4, 10) of the ff case
(``tests/cases/margining_cell_ff_r4c10.txt``, its tapped access device 18 mV slow) flipped at
125 C and was not flagged (``make margining-cases`` on 08b910f), and tt sample 210001 flagged 52
cells, where 20% allows 51 (``make margining-draw`` on 92b9e5c). Its gate-source voltage, about
0.35 V while the cells decide, sits near its threshold, so its conductance grows from tt to ff
exponentially, by more than the access devices' drive: ff flagged the fewest cells of the five
corners (7.81 and 12.11%), and a cell whose share of the skew its slow tapped device cuts was left
out, while at tt the set point had to stay high for the slow flips there. At fast NMOS the cells
decide at a lower VDDA (the median cell split by 50 mV at 0.32 V at ff and 0.39 V at tt in
"Margining strength followed the NMOS corner"), and at 0.30 V this device took the unloaded
bitline tap to 0.52 of VDDA at ff against 0.43 at tt.

Variants of the tracking device, each run with the margining bench's decks (the enrollment and
corner power-ups once a die, both skewed power-ups a variant) by a script outside the project on
tt samples 1 and 210001 and the ff case, and the later ones on samples 1 and 2 at ss, ff and fs;
the divider string stays at m = 0.85 unless k is named:

1. Gate at 0.5 of ENABLE, 14 um, k = 0.32: 49 cells on sample 210001 and every flip of tt sample
   1 flagged, but cell (4, 10) unflagged.
2. Gate at 0.6, 3.5 um, k = 0.31: cell (4, 10) flagged, 52 cells on sample 210001.
3. Gate at 0.7, 1.5 um, k = 0.31: cell (4, 10) flagged, 40 cells on sample 210001, but (6, 7) of
   tt sample 1 unflagged (7 of 8 flips).
4. Gate at 0.7, 1.5 um, k = 0.30 (79c120e): 32 cells on tt sample 1 and 46 on 210001 with every
   flip flagged; ``make margining-cases`` flagged cell (4, 10) and ``make margining-draw`` 17.97
   and 11.72% with every flip flagged, but ``make margining-corners``, stopped after its runs at
   ss, ff, sf and fs, left cell (12, 5) of ss sample 1 unflagged (7 of 8 flips at 5.08% flagged)
   and flagged 16.80 and 17.97% at ff. In strong inversion the device tracks the corner too
   little: the unloaded bitline tap at 0.35 V rose to 0.38 of VDDA at ss (was 0.34). Reverted
   (6b80d25).
5. A 150 um device at 0.4 of ENABLE behind a 10 um rppd segment (2.6 kohm), whose conductance the
   resistor caps at ff: tt samples 1 and 210001 29 and 41 cells and ss sample 1 7.81%, every flip
   flagged, cell (4, 10) flagged, but ff samples 1 and 2 24.22 and 25.00%: at a VDDA of 0.30 V
   the tap sat at 0.44 of VDDA at ff.
6. Gate at 0.6 of ENABLE, 4 um, k = 0.30, now in the circuit: 33 cells on tt sample 1 and 47 on
   210001 (18.36%), 6.25 and 9.38% at ss, 12.89 and 15.62% at ff, 15.23 and 16.80% at fs and
   13.28% at sf sample 2, every flip flagged, and cell (4, 10) moved by polarity 0. Unloaded, at
   a VDDA of 0.35 V, the taps sit at m = 0.81 and k = 0.37 at ss, 0.79 and 0.41 at tt and 0.78
   and 0.46 at ff.

``make margining-corners`` on d2eac36 then flagged 12.89 to 18.75% on tt samples 1 to 8, 6.25 and
9.38% at ss, 12.89 and 15.62% at ff, 9.38 and 13.28% at sf and 15.23 and 16.80% at fs, ``make
margining-dice`` 9.77 to 16.80% on tt samples 50001 to 50004 and ``make margining-draw`` 18.36 and
13.67% on samples 210001 and 210002, with every flip flagged on all twenty-two dice; ``make
margining-cases`` flags cell (4, 10) and not cell (3, 11). Over the fourteen tt dice the share is
14.70% on average with a spread of 2.59% (the 90 um device gave 15.61% over 31 other tt dice), so
the set point still sits about two spreads under 20%; those 31 dice were not run on this device.
Its first clean-clone CI (b100a72) stopped the function bench's power-up at ss sample 1 with
'timestep too small': a time-step failure of that bench, not of the divider ("Function power-up
stopped in a late regeneration at ss" below), since mended in the bench.

Read power above its limit after the cell grew
----------------------------------------------

The read power bench gave 148.3 and 148.6 uW with the 0.5/0.5 um pull-ups and 157.4 and 157.5 uW
once the cell was redrawn with 1.5/1.5 um pull-ups. The cell is 4.16 um tall where it was 2.16, so
each bitline carries 18.2 fF of wiring where it had 10.5, and each read swings one bitline of every
column nearly to ground, because the wordline stays on for the whole high phase while the bitline
is already down 0.6 ns after it rises. Three attempts followed (``signoff sim
signoff/keyram.toml power --corner tt``, both seeds):

1. The wordline ended when SAE rises on a read: 157.0 and 157.2 uW. The waveform showed why: the
   low bitline is at ground 1 ns after the wordline rises, and SAE comes 2.3 ns after it.
2. The wordline as a pulse on reads, ended one delay stage after the access phase begins: the low
   bitline stops near 0.6 V at tt, the access bench measured 0.52 to 0.58 V of split at ss and
   met its row at ss, sf, fs and ff, and the power bench gave 153.1 and 153.7 uW. The function
   bench passed at ss, but its power-up at sf, seed 1, stopped with 'timestep too small' at
   2.33 us as RDY_RAW rises, the same stop that a planted divider fault had shown at ss. The
   change is not kept until that stop is understood.
3. SAE as a pulse of six more delay stages, so that the sense pair and latch would draw current
   only while it is high: 157.8 and 158.3 uW, so the sense current is switching, not static, and
   the access bench at fs found no rising output at any of its three temperatures; not kept.

A run with each block on its own supply branch (tt, seed 1, two reads) split the 127 uA average
into: sense latches 43 uA, control 33, sense pairs 19, array through the switch 19, decoder 7,
write columns 3.4, precharge 2.2 (with the wordline pulse of attempt 2). What is left to cut lies
in the sense latches and the clock, which switch on every read.

A fourth run took the current of each PMOS of one sense latch (tt, seed 1, four reads, on the
control block of attempts 2 and 3): 2.98 uA a latch, 1.69 uA of it through the latch's tail. The
waveform showed why: SAE turned the tail on and TOP was at 0.93 V within 0.2 ns, while both latch
outputs were still held low by their release devices, whose gates DIL and DIR only fall about
0.5 ns later; the tail carried up to 154 uA through both sides in that time, about two thirds of
the latch's read charge. On the present control block, halving the tail to 1 um gave only 152.4 uW on seed 2, and on seed 1 the
run stopped with 'timestep too small' at the sense edge (143 ns). The fix takes the tail and
its SAE inverter out: the latch is supplied through two PMOS gated by DIL and DIR, so it has no
supply until one of them is a threshold below VDD, and its outputs are released a little later
as that line falls further. Read power is 135.0 and 135.2 uW on the two seeds with no read
error (``signoff sim signoff/keyram.toml power --corner tt``), and the access bench meets its
row in 15 of 15 runs, 1.59 to 4.12 ns (``signoff sim signoff/keyram.toml access``); the row is
met.

Mode-off divider current measured where a leak could pass it
------------------------------------------------------------

The powerup bench took the mode-off current in the upper device of the divider's enable stack. A
planted fault that tied the divider's bottom segment to VSS, past the stack, drew about 150 uA
from VDDA, yet the bench printed 1e-5 to 6e-6 nA for it, since no current passed the stack; the
fault check reported that no item went from pass to fail, and one ss run under that fault also
stopped with 'timestep too small' at 2.88 us. The bench now takes the current in the divider's
top segment, from VDDA (the resistor's ``ibody``), so that any path to ground below it counts;
the intact divider gives 3.4 to 3.7 nA at ff. The planted circuit fault is now a gate of the
enable stack tied to VDD, which leaves one device to hold the divider off: 12.6 and 15.0 nA at ff
(``signoff sim signoff/keyram.toml powerup --corner ff`` under the patch).

Power-up run time above its budget
----------------------------------

A power-up of the core with its control block takes about 2.7 core-minutes at tt on an idle
machine (6,275 Newton iterations at about 24 ms each), against 1.5. A time-point count of one tt
run shows where the time goes: 1,013 of its 1,606 accepted points fall in the first 500 ns, at the
supply ramp (309 points in 5 to 10 ns), the clear release (223 points at 40 ns) and the PWR_EN
edge (288 points at 300 ns), and only about 220 while the cells decide. A transient tolerance
factor of 50 instead of the default 7 cut that stretch from 118 to 44 s, but the 1.08 V, -40 C
power-up then stopped with 'timestep too small' at 5.7 ns, so it is not kept. The budget stays
missed and is listed.

On the present core (tt, sample 1, first 700 ns, 78 s and 1,073 accepted points) the points still
gather at the same three edges. At each, the sixteen wordline drivers, the sixteen precharge
columns or the decoder's release chain switch one after another, since mismatch staggers them by
picoseconds. A supply ramp of 50 instead of 10 ns left the count unchanged (1,085 points, 75 s),
because each event takes its points at any edge rate. An operating point with VDD and CLEAR
already high saved 30% of that stretch, but it needed gmin stepping after a singular matrix at a
cell node, which voids a bench, so it is not kept either. An absolute current tolerance of 0.1 nA
instead of 1 pA saved 16%, within reach of neither budget, and is not kept without the halving
check.

Power-up runs that stop with 'timestep too small'
-------------------------------------------------

Several power-ups stopped with 'timestep too small', each naming the node CLEAR: the ss powerup
run at seed 2 under an earlier planted divider-to-ground fault (2.88 us), the function bench's
power-up at sf, seed 1, with a wordline pulse in the control block (2.33 us), and under the
planted stack-gate fault ss seeds 3 and 4 and sf seed 2 (2.37 us). A transient iteration limit of
40 or 100 did not help; a 1e15 ohm shunt on every node moved the stops to other runs.

The first cause was in the switch. All deck variants of the faulted sf, seed 2 run that ran
through (a 2 ns maximum step, trapezoidal steps, 500 fF on CLEAR, the control block cut from
RDY_RAW) were written around the stop: the header gate falls at about 0.7 V/us past the ready
detector's trip point, and the detector had no feedback, so GATE_LOW sat near 0.6 V and GATE_LOW_B
near 0.5 V for nanoseconds while RDY_RAW crept up into the ready flops and, through the ready
gates, into their clear. A feedback PMOS (0.15/1 um) now pulls GATE_LOW to VDD once GATE_LOW_B
starts to fall, and RDY_RAW switches within one step. With it the faulted sf runs, seeds 1 to 4,
and ss seeds 1, 3 and 4 ran through.

The faulted ss, seed 2 run then stopped at 2.18 us, where a nearly balanced cell (row 12, column
14, Q at 0.40 V and QB at 0.53 V) was still resolving, and after the sense latch change below
three of six function power-ups at ss and sf stopped (ss seed 1 at 2.14 us, seed 2 at 2.91 us,
sf seed 1 at 1.28 us). So any regenerative event that a 10 ns step runs into can end the run. On
the ss, seed 2 deck a 5 ns maximum step ran through in 5.4 minutes; an absolute current tolerance
of 1e-10 A stopped at 1.73 us instead; first-order Gear ran through but took 30 minutes instead
of about 5. The shared power-up step is now 5 ns (``benches/startup.inc`` and
``scripts/startup_bench.py``). The halving check of 5 against 2.5 ns changed no start-up value
at enrollment or at any of the four corners on both CI seeds, nor had the earlier one of 10
against 5 ns (doc/runs/step_check.txt).
With the detector's feedback and the 5 ns step, the ten powerup runs of the stack-gate fault (five
corners, two seeds, ``signoff run signoff/keyram.toml --only faults``) all ran through, and the
mode-off current at ff is 15.6 and 16.5 nA against 10, so the row catches the fault; the
clean-clone ``.ci/run`` of the circuits committed in 06267e9 reports the fault caught (faults: 1
of 1 passed).

Sequencer stores synthesised to constants
-----------------------------------------

The first sequencer held its reference and flag words in unpacked arrays of 16-bit words. Icarus
ran it correctly, but Yosys with read_slang and synth turned the reference_word and flag_word
outputs into constant x without a warning. The stores are now two packed 256-bit vectors that
rotate by one word at every read, so the row being read is always in the lowest word and the
compare needs no row multiplexer. Synthesis keeps all 512 store registers, and the stock flow
times and routes them.

Model bench power-up that stops at ss
-------------------------------------

The model bench's transistor power-up of keyram_core at ss, sample 4, stopped with 'timestep too
small' on node clear at 2.90 us, where RDY_RAW rises at ss (2.85 to 2.91 us in the powerup bench),
and the sf training power-up of sample 90001 at 1.2 V and 27 C stopped the same way at 2.36 us.
These are the same deck and controls as the start-up bench's power-up, after the ready detector's
feedback and the 5 ns step, so the stop that those fixes removed from the scored function,
powerup and fault runs is still met on other draws. The model_agreement row is judged at tt, where
it is met; the stopped run and the other corners' agreement are recorded in the README. The cause,
in the ready detector, is given in the next entry.

Power-ups stopped at the ready detector's edge
----------------------------------------------

The stops at 2.3 to 2.9 us, as RDY_RAW rises, in the entries above had one cause in the ready
detector. Its feedback PMOS (0.15/1 um) conducted only once GATE_LOW_B had fallen by a PMOS
threshold, and then closed a loop over GATE_LOW, a node fed by 0.2 uA, and GATE_LOW_B, a node of a
few femtofarads. GATE_LOW_B fell at about 75 mV/ns, and the time step that this ramp allowed, 1.5 to
2 ns, carried it into the RDY_RAW inverter's window while the loop regenerated, with the ready gates
of keyram_control behind RDY_RAW. Newton's method failed on that step. ngspice retries a failed step
from the last iterate, and the PSP transistors, loaded through OSDI, are evaluated there with
neither a predictor nor voltage limiting, so once that iterate held NaN every retry failed, down to
a step of 6e-21 s. The node named in the message (clear, or pwr_en in a smaller deck) is only the
first free node of the deck.

The powerup bench at ss, sample 4 (``signoff sim signoff/keyram.toml powerup --corner ss --samples
4`` on c99a6f4) stopped at 2.9007 us. Its deck rerun with the ready path saved shows accepted steps
of 3.0, 1.9, 1.5, 1.5 and 2.0 ns before the stop, with GATE at 0.386 V, GATE_LOW at 0.557 V,
GATE_LOW_B at 0.715 V, RDY_RAW at -0.6 mV and 0.3 nA in the feedback PMOS against 183 nA in the
pull-up, and 1,313 Newton iterations spent on the last time point. A deck of the switch and the
control block alone, with 2 pF and 200 kohm on VDDA, stopped the same way in 6 of 120 power-ups (ss
and sf, seeds 1 to 60), in 5 of 120 with the Sparse solver, and in none with RDY_RAW disconnected
from the control block. After such a stop every transistor's operating point reads NaN. In 55 of the
120, runs that completed among them, a step was cut to an eighth as GATE_LOW_B entered the RDY_RAW
inverter's window, and time points forced 20 ps apart through the edge let a stopped run complete. A
Schmitt trigger on GATE or on GATE_LOW, four inverters without feedback, or 50 fF on GATE_LOW_B or
on RDY_RAW alone still stopped 2 to 5 of 120 power-ups.

Every node of the loop now carries a capacitor: 50 fF on GATE_LOW, whose pull-up grew to 0.15/2 um
to keep the trip point, and 40 fF on GATE_LOW_B, with the inverter at 0.15/1 um and the feedback
PMOS at 0.15/4 um. The loop's gain over one 5 ns step, the product of gm h / C at its two nodes, is
at most about 0.55 (sf, from the transconductances at the inverter's trip), so no time step meets a
loop that flips within it. RDY_RAW is driven by a 0.15/2 um PMOS into 96 fF and rises in 38 to
63 ns, and an NMOS gated by OFF holds GATE_LOW low while PWR_EN is low. The detector trips with GATE at
0.16 to 0.35 V, its hysteresis is 40 to 110 mV on the gate (a 0.54 V/us ramp, no mismatch), and
RDY_RAW falls 11 to 17 ns after PWR_EN. The small deck completed 245 of 245 power-ups (190 at ss and
sf, 55 over the five corners) with no cut step, and at a 10 ns maximum step 40 of 40 at ss and sf,
where the former detector stopped 2 of the same 40 and had a cut step in 21.

``make powerup-completion`` (doc/runs/powerup_completion.txt, fbc4b45, and again on 545eebc) completed 16 of 16 power-ups
at ss and sf, samples 1 to 8, with t_ready at 2.93 to 3.01 us at ss, where it was 2.85 to 2.91 us,
and 2.37 to 2.43 us at sf. At tt, ff and fs on samples 1 and 2 (``signoff sim signoff/keyram.toml
powerup --corner tt,ff,fs --samples 2``) the ramp is 0.92 to 0.94, 0.69 and 0.86 us, and t_ready
2.33 to 2.36, 1.96 to 1.97 and 2.35 to 2.37 us. Copies of six of those decks (ss samples 1, 4 and 7,
sf samples 1, 2 and 6) with a 10 ns maximum step also completed, with the same fraction of ones and
t_ready within 0.4 ns. The shared power-up step stays at 5 ns; a return to 10 ns would first
need the halving check of ``make step-check`` run at 10 against 5 ns.

Power-ups stopped at the MID edge and at the clear release
----------------------------------------------------------

With the charge tolerance at 1e-16 C, the reproducibility bench (``make sweep``, tt samples 50001
to 50008) stopped 11 of 72 power-ups with 'timestep too small': ten skewed power-ups at 1.29 to
1.33 us and the 1.32 V, -40 C power-up of sample 50007 at 40.27 ns. This entry records the cause
as far as it is shown. Neither stop is fixed in the circuit, so the charge tolerance of every
power-up is back at 1e-18 C, where these decks complete.

In the skewed power-up of sample 50001 (polarity 0), rerun with the switch and the WL_ALL path
saved, VDDA rises at about 0.85 mV/ns and the half-supply detector gains about 26, so MID_B falls
at 25 to 35 mV/ns and MID, behind a full-strength inverter, rises 0.10, 0.25 and 0.46 V over three
accepted steps of 1.1 ns. The stop follows the first step in which the NOR gate of the bench
starts to pull WL_ALL down (1.195 V). The next step would carry the force path of the decoder,
the predecoders, the row gates and all sixteen wordline drivers through their switching windows
in one Newton solve.

In the 1.32 V, -40 C power-up of sample 50007 the last accepted steps after the 40 ns breakpoint
of the CLEAR source are 0.09 and 0.18 ns, with CLEAR at 1.02 V and nothing switched. The same deck
at 1e-18 C shows what the failed step, to about 40.63 ns, spans: clear_b and the control block's
hold_bl_b enter their windows at 40.43 ns, and the decoder's release chain (release_b, release,
supply_ok, gate_supply, gate_sink, sink_on, busy_b) and the precharge hold (hold_bl, pcbl_b, PCBL
and EQ_N) switch within the next 0.6 ns. No latch decides there; about a dozen minimum-size gates
driven by a 1 ns edge switch within one step.

A small deck (the switch, decoder, control block and sixteen bitline pull-downs, 2 pF and
200 kohm on VDDA, 40 fF on every wordline, 100 fF on every bitline, the bench's two NOR gates)
did not stop in 154 power-ups. In the 100 normal ones (five corners at 1.32 V and 1.08 V, -40 C,
at 1.32 V, 125 C and at 1.2 V, 27 C, seeds 1 to 5, run to 80 ns) no step was cut at the clear
release, because its first step after the 40 ns breakpoint is four times shorter than in the full
deck. In 8 of the 54 skewed ones (ss, sf and tt at 1.2 V, 27 C, at 1.32 V, -40 C and at 1.08 V,
125 C, seeds 1 to 6) a step was cut to an eighth at the MID edge. MID driven through 50 kohm of
rppd into 500 fF, with the half-supply detector at 1.0/0.5 um and 0.8/0.5 um to keep VDDA at the
release, did not help: 6 of the same 24 runs had a cut against 7 before. In an ss run with that
MID, moving at 8 mV/ns, the cut came where WL_ALL fell through 0.87 V into the decoder's force
NOR, so a slower MID only moves the fast edge to the next gate. The remaining fix has to keep the
force path and the release chain from switching within one step, and the full array, which the
small deck leaves out, has to be in the count.

KLU with a pivot tolerance of 0.9 completed 2 of 6 of the stopped decks, so the linear solver is
not the cause. A 10 ns maximum step with 1e-17 C stopped the 1.32 V, -40 C power-up of sample 1 at
1.02 us, while the cells decided at a VDDA of 0.45 V with every step at the 10 ns limit. Both
tolerances stay as they were, 1e-18 C and 5 ns, and with them ``make sweep`` on 545eebc ran all 72
power-ups and ``make powerup-completion`` all 16 (doc/runs).

Power-ups stopped by a charge tolerance relaxed before the cells decide
-----------------------------------------------------------------------

Before 330 ns the clear holds or has just set every cell node, so the tolerance there need not
follow a cell's decision charge, and the supply ramp, the clear release and the PWR_EN edge took
about 60% of a power-up's CPU time at 1e-18 C (doc/runs/powerup_phases.txt). The first phased run
took ngspice's default 10 fC from 0 to 330 ns: 9 of 18 powerup runs stopped with 'timestep too
small' while VDD passed 0.25 to 0.5 V, where the steps grew to about 1 ns and no step from the last
accepted point converged down to 6e-21 s. With 0.1 fC through the ramp and 10 fC from 15 to 330 ns
every start-up value stayed equal, and a power-up took about 45% less CPU time, but ``make sweep``
stopped 2 of its 72 power-ups, one at the clear release (40.3 ns) and one at the PWR_EN edge
(300.5 ns). Both edges switch a dozen minimum-size gates within one long step, as in the 1e-16 C
stops above. Every stop names CLEAR, the first node of the deck's node order that no source fixes;
ngspice names the first node that fails its convergence test, so the name does not locate the
cause. The power-ups now take 0.1 fC only through the supply ramp and the PWR_EN edge, where
1e-16 C had stopped none of the sweep's power-ups, and 1e-18 C through the clear release: 18%
fewer Newton iterations than at 1e-18 C throughout, at tt over 3.6 us.

Near-tie cell at ss that flips late into a long step
----------------------------------------------------

With the phased tolerance, the ss powerup run of sample 5 stopped with 'timestep too small' at
2.167 us, while the same sample had completed at 1e-18 C throughout. Cell (1, 2) had sat near its
tie, Q at 0.42 V and QB at 0.46 V with VDDA at 0.77 V, for 0.5 us after every other cell had
decided, and was starting to regenerate. The truncation error test let the steps grow to the 5 ns
limit while the split grew slowly, the next step ran into the flip, and from the last accepted
point no step converged down to 6e-21 s. A deck that differed only in where its output starts,
which places one more time point, ran through, and the cell flipped within 13 ns. So any ss
power-up with such a cell can stop, and the phases had only moved its steps. From 330 ns every
power-up now takes a truncation error factor of 2 instead of 7, which ran the stopped deck through
at 13% more iterations than without it (doc/runs/powerup_phases.txt); a relative tolerance of
3e-4 there did the same at 12% more.

Function power-up with its stops tested only at written points
--------------------------------------------------------------

The function bench writes its power-up from 3590 ns only, to seed the clocked run. ngspice tests
a 'stop when' condition only at written points, so in the CI run of d7d2c45 the phased run's
first stop (15 ns) came at 3.59 us: the whole power-up ran at the supply ramp's 0.1 fC, the later
stops were refused as set in the past, and the last resume started a new run that wrote no
vector, so all twelve function and function_margin runs gave no value. The function power-up
runs at 1e-18 C throughout again, as before the phases, and benches/powerup_run.inc says that a
deck that includes it writes from 0 s; a unit test holds both.

Function power-up stopped in a late regeneration at ss
------------------------------------------------------

With the function power-up written from 3590 ns and run plainly at 1e-18 C, the truncation error
factor stayed at ngspice's 7 where every other power-up takes 2 from 330 ns (entry above). At ss
sample 1 cell (15, 15) regenerated last, at 2.11 us with VDDA at 0.78 V, the steps grew to 2.3 ns
into it, and the run stopped there with 'timestep too small' (trouble named at node clear) once
the divider had the 4 um tracking device. The same deck with the 90 um device followed the same
regeneration, its split and VDDA within 4 and 0.5 mV of the stopped run's, in other steps, and ran
through; with margining off that device only loads the divider taps. The function power-up now
includes benches/powerup_run.inc like the others, written from 0 with every node saved, and keeps
every node over its last nanosecond for the clocked run. The stopped deck with the phased run in
place of 'run', run by hand, ran through with either device in 224 CPU seconds, against 218 for
the plain run with the 90 um device, and gave the same 256 start-up values with both.

Clocked function runs that stop at the sense edge
-------------------------------------------------

Looser tolerances for the clocked part stopped with 'timestep too small' 2 to 3.3 ns after a read
edge, as SAE rose: gear with trtol 14 at a chgtol of 1 fC, or 28 at 0.15 fC, at ss, sample 1, and
trapezoidal integration, plain or damped, at ss on one sample each. In every case the last accepted
steps were 0.1 to 0.19 ns long, SAE rose by 0.6 V in one of them and the sense inputs DIL fell by
0.4 V in the next, and no step converged after that. The Sparse solver and a higher iteration limit
stopped at the same point. The clocked part now keeps a chgtol of 0.3 fC, below which the delay
chain and the sense latches are followed in short steps, and relaxes only trtol, to 14; it
completes at ss on both samples with 15 to 17% fewer iterations than before
(doc/runs/function_tolerances.txt). Why no shorter step recovers is not shown.

The comparison against tighter runs also showed that at the falling edge after a write the
equaliser turns on while the write driver still holds the low bitline and the wordline is still
high. At tt, sample 1, the other bitline falls from 0.77 to 0.14 V and the high node of the cell
just written from 1.20 to 1.07 V before both recover. The clocked options, old and new, show a dip
to about 0.4 V, so the function bench could miss this disturb if it grew at another corner. The
overlap is in the control block and is not mended yet.

Read power run stopped at the sense edge
----------------------------------------

The read power bench ran with gear, reltol 1e-3 and the default chgtol, and on a clean clone its
run at tt, sample 1, stopped with 'timestep too small' at 263.7 ns, as SAE rose in the fourteenth
read. The saved waveforms show the signature of the clocked function runs: steps of 0.07 to
0.1 ns while the sense latches regenerate, each node moving by up to 0.4 V in a step, and no step
converging after that. The bench now takes the clocked function run's tolerances (chgtol 0.3 fC,
trtol 14, 5 ns maximum step), which were within 0.4% of the tight reference on read power
(doc/runs/function_tolerances.txt).

Access bench with an output latch in the read state
---------------------------------------------------

At sf, -40 C, the operating point of the access bench fell back to gmin stepping, which kept the
nodesets of the array but not those of the output latches, and column 14's latch settled high.
Its read of a 1 then never moved Q14, and the access figure was void. The starting states of the
sixteen output latches are now initial conditions (benches/access_start.inc), so every Q moves in
the read at every corner. The operating point at sf, -40 C still falls back to gmin stepping, which is
listed in signoff/pending.

Sense amplifier offset above its budget
---------------------------------------

The sense_offset bench finds the input-referred offset of 32 sense amplifiers a sample by
bisecting the bitline split, with the split applied before SAE rises. ``make sense-offset`` on
07e5eb8 measured an offset sigma of 12.3 to 18.4 mV at tt and 8.3 to 30.4 mV over the five
corners (six samples each, doc/runs/sense_offset.txt), against the 10 mV budget. With the kit's
mismatch on one device group at a time (``make sense-offset-shares``,
doc/runs/sense_offset_shares.txt), the latch's cross-coupled PMOS pair and its hold NMOS pair each
weigh about as much as the input pair or more. The latch is supplied and released only once DIL
and DIR are both a threshold below VDD, and by then the input pair has brought both close to
ground, so the difference that it hands to the latch is small against the latch's own mismatch.
The cells are not changed yet. A larger latch pair and hold pair, or a latch released while DIL
and DIR are still far apart, is needed for the budget; the row stands in signoff/pending.

Offset bench operating point through gmin stepping
--------------------------------------------------

The first sense_offset runs at ss, sf and fs reached their operating point only through gmin
stepping, which dropped the nodesets of the output latches and left them in either state. The
bench now gives every internal node of the two cells a nodeset, with the values of a converged
operating point, and no run falls back to gmin stepping. At ss the output latch of a near-tie
read had not resolved 1.5 ns after SAE, so the transient runs to 4 ns, and the bench counts the
reads whose Q ends within 30% of VDD of mid-rail (``undecided_reads``, 0 in every run).

Model terms scaled by the reference cell's own mismatch
-------------------------------------------------------

The model agreed with the transistors on 94.14 to 99.22% of bits at ss, ff, sf and fs on 90ca7b7
(doc/runs/model_corners.txt of that commit), under 97% on 7 of the 16 samples. Of its 118 missed
bits, 105 lie within 5 mV of the tie on the pull-down term, whose spread is 36 to 44 mV, so the
pull-down pair decides them as the sensitivity run says (access weight under 0.004). The misses
came from the conversion to volts. Each term was divided by the current slope of a reference cell
that is drawn after the array and carries its own mismatch, and the reference's Q side pull-down
conducted 0.06 to 6.2 times its QB side, so the pull-down term's scale changed by up to 14 times
between samples at ss and sf while the pull-up term's stayed within 10%. The pull-up weights
fitted on the training samples (0.6 at ss, 0.9 at sf) then stood for a different mix on every
scored sample. Each cell's current ratio is now referred to volts by the reference's logarithmic
slope, which its mismatch leaves unchanged, and on the same runs the pull-down term alone missed 68
bits instead of 118.

The near-tie misses that remain fall on the edge columns at 1.6 times their share of the cells.
There the extracted Q node couples 79 to 90 aF to VSS where the other cells couple to a
neighbour's node, which rises with the ramp, so Q rises later. The model's imbalance gains a ramp
term, the wire capacitance from Q to the nets held at ground during the ramp less that from QB,
taken from the extracted netlist, with a weight fitted per condition (doc/runs/model_training.txt).

Model miss at ff after the ramp term
------------------------------------

With the logarithmic reference and the ramp term, ``make model-corners`` on a437839
(doc/runs/model_corners.txt) met model_agreement on 19 of its 20 runs, 97.27 to
100%, and missed at ff, sample 2, with 96.09% (10 bits). All ten lie within 4.1 mV of the tie,
eight of them were predicted as ones, and three sit on an edge column, where the weights fitted
at ff on two samples put a ramp weight of +10 mV/fF and an offset of +0.5 mV. At ff the fit rests
on the few near-tie cells of two samples, so the ff corner was refitted on six training samples
(90001 to 90006). The six-sample fit returned the same row (0.35 V, pull-up 0.4, ramp
+10 mV/fF, offset +0.5 mV) and agreed with 97.27 to 99.61% of the training samples'
bits (doc/runs/model_training.txt). More training samples do not move the ff weights, and the
make target's figures stand.

Probes on the six ff training samples then looked for the missing term, fitting on three samples
and scoring the other three, with 98.24% on average and 97.27% at least for the kept model. A
second pull-down level (0.3 to 0.5 V, weights -0.6 to 1), the Q to QB split of the forced DC
bench, through which the access pair reaches the pull-down term, a pull-up level apart from the
pull-down level, and the coupling of each node to its neighbours' predicted values each gave at
most 98.24% on average, no better. The power-up of ff, sample 2, rerun from the bench's own deck
with the maximum step halved to 2.5 ns, and again with reltol 1e-4, gave the same 256 bits, so
the misses are not numerical. They lie up to 4.1 mV from the tie, no measured term carries them,
and the miss at ff is listed in signoff/pending.

Replica column fired after a 0.6 V split
----------------------------------------

The first replica column fired SAE through a minimum detector, two buffers, a three-input gate
and the SAE driver, 0.43 ns after the replica bitline crossed the detector's trip at sf, -40 C.
The bitlines of this short array fall at about 1.1 V/ns there, so the split at SAE was 627 mV
and the wordline, closed four decoder stages later, let the bitlines swing 0.9 V. The replica
wordline now comes from the control block four gates ahead of a selected wordline, which covers
the detector and the sense enable gates, and five replica cells set the trip time. The split at
sf is 259 to 265 mV over the three temperatures.

Wordline held open by the decoder after SAE
-------------------------------------------

Closing the wordline from DONE passes through WLEN and four decoder stages, 0.39 ns at sf,
-40 C, so the bitlines kept falling for about as long as the split took to form. The sense
enable now waits four stages after DONE while WLEN falls one gate after it, so the wordline
closes soon after SAE, and the swing at tt is 540 mV against 1.2 V with the delay chain. The
decoder's own fall time stays in the path, and the swing is still about twice the split.

Stale operating-point guesses after a netlist change
----------------------------------------------------

The access and read power benches start from .nodeset guesses. Once the sense enable chain was
removed from the control block, the guesses named nodes that no longer exist and ngspice stopped
with a .nodeset syntax error. The guesses are now typed out by scripts/op_guesses.py from an
operating point printed with 'op' and 'print all', and are regenerated with the netlist.

Read power above the plan's 100 uW
----------------------------------

With the replica column and the self-timed wordline the read power at tt is 127.4 and 127.7 uW
against 135.9 uW with full swing. A copy of the read power deck with a zero-volt source in each
block's supply (eight reads at tt, not committed) split 132.8 uW of an intermediate version
into 31.6 uW for the control block and clock, 29.2 uW for the sixteen sense latches, 26.3 uW
for their input pairs, 22.3 uW for the array supply, 9.1 uW for the decoder and 7.5 uW for the
replica column. The sense amplifiers draw 55 uW, because DIL and DIR both fall to ground and
are reset in every read and carry the large gates of the latch supply and hold devices. Three
attempts are recorded: the replica column with the wordline closed through the old gates
(130.2 and 130.3 uW), the sense latch devices shrunk to 0.5 to 0.6 um wide (115.5 uW over eight
reads, not kept because those devices set most of the offset, as the next entry shows), and a
latch of the regenerative type on the input pair's drains (not kept, next entry). The figure is
listed in signoff/pending.

Sense amplifier offset above 10 mV
----------------------------------

``make sense-offset`` on 07e5eb8 measured sigmas of 8.3 to 30.4 mV, most of it from the latch's
PMOS and hold pairs, which are released only when DIL and DIR have both fallen near ground. A
latch with its NMOS pair on DIL and DIR, reset by SAE and read through two NOR gates, gave 22.5
to 29.9 mV at tt, sf and fs (two samples each), worse, most likely because both outputs dip
through the isolation inverters' trip before they separate. The latch PMOS pair at four times
its area (2 by 0.4 um) with the hold pair at twice its width gave 10.4 to 13.4 mV at tt and
19.3 to 24.3 mV at fs (two samples each), still above 10 mV and at more read power. The hold pair at half and at twice its
width gave 19.1 to 22.4 and 12.3 to 16.4 mV at tt. A latch supplied through a PMOS on SAE, so that
it is powered before DIL and DIR move and the hold pair lets go while the input pair is still in
saturation, with the latch PMOS pair at 2 by 0.4 um, gave 7.9 to 9.5 mV at tt, ss and sf and 11.1
to 14.7 mV at fs and ff (two samples each), but its crowbar current through the hold pair raised
the read power to 145.7 and 145.9 uW. None is kept. The split at SAE is instead set for 100 mV
plus six of the measured sigmas at every corner, and the row sense_offset is listed in
signoff/pending.

Remanence power-up from an operating point with the supply up
-------------------------------------------------------------

The remanence power-up starts with VDD and PWR_EN up and every cell held at the complement of its
enrollment value. With only the cells given, Newton did not converge from zero: ngspice fell back
to gmin stepping after a singular matrix at a decoder row node, and left VDDA at 1.13 V with
1.3 mA drawn from VDD. The enrollment power-up now writes every node at its end, and the remanence
deck takes those values as nodesets beside the cells' initial conditions. The operating point then
converges directly, with VDDA within 3 uV of VDD, RDY_RAW high and 4.5 uA drawn from VDD (tt,
sample 1).

The same power-up stopped with 'timestep too small' 0.5 ns after its charge tolerance was relaxed
to 0.1 fC ahead of the PWR_EN edge, as in the other power-ups. A trial that relaxed it only while
CLEAR was high stopped 0.5 ns after the tight tolerance came back. Each time ngspice started the
run again from 0 s and completed it, so only the log shows the stop, and the bench fails on it.
The cause was not found. The remanence power-up keeps 1e-18 C from the operating point to 30 ns
past the PWR_EN edge, and then takes the truncation error factor of 2 of the other power-ups.
