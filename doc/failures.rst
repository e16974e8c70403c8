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
