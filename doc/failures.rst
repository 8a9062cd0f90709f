Design failures
===============

Each entry is a failure met while building the first cut, with its cause and
the fix. Figures are from the schematic at the corner named.

Detector comparator without hysteresis
--------------------------------------

The first comparator had a cross-coupled NMOS load beside the diode loads,
sized 3:2, which gives hysteresis in strong inversion. At 10 nA every device
is in weak inversion, where both load currents are linear in the exponentials
of the two node voltages, so the load has a single solution and a DC sweep
showed one trip point with an 18 mV offset. The comparator now uses a plain
mirror load and switches a quarter more mirror sink onto its output while the
output is low. The trip points are then set by a mirror ratio and move with
the thermal voltage, from 24 mV of hysteresis at ss, -40 C to 30 mV at ff,
125 C at the tap.

Detector output too weak for its pin
------------------------------------

The current-starved output stage (20 nA) took about 40 us to drive the 1 pF
pin load through half the supply, so on the 2 mV/us detector sweep in_ok fell
at 1.51 V, below the 1.55 V limit, and in_hi rose at 3.14 V. A pair of small
inverters after the starved stage now drives the pin, and the starved stage
only drives their gates.

Detector offset from shared mismatch
------------------------------------

With the mirror devices written as ``m=4`` copies of a 4 um2 device, every
copy shared one mismatch draw, and 30 samples put the enable threshold within
6 mV of its 1.55 V limit. The mirror is now two 32 um2 devices and the input
pair 80 um2, which brought the spread of the falling enable threshold from
20 mV to 15 mV (one sigma), and the enable tap was moved up by 0.6 % to centre
the pair in its window.

Mode delay shorter than the switches' turn-off
----------------------------------------------

The break-before-make delay in the mode leaf charged a thick-oxide MOS
capacitor with 40 nA. Below threshold that capacitor is only a few
femtofarads, so at tt the ratio latch opened 60 ns after run fell. A 18 fF MIM
capacitor now sets the delay to about 0.6 us at 3.3 V.

Load that pulls the output below ground
---------------------------------------

The benches first loaded the output with an ideal current source. During
start-up, before the divider ran, the source pulled the output to about
-0.6 V through the output capacitance and forward-biased every switch
junction. A real load cannot draw its current without voltage across it, so
each bench's load is now a sink that needs about 50 mV to draw its full
current.

Linear branch with a second, latched operating point
----------------------------------------------------

The linear branch has a second DC solution with the output near the input,
above about 1.1 to 1.25 V, where the feedback tap drives its amplifier into
the rail and the pass device stays fully on. A plain operating point found it
in the ``lin_loop`` bench and gave a loop gain below one. That bench now
steers the operating point to the regulating one with a node set. The
latched point itself is still there and is open: no row of the specification
measures it, so it has no line in ``signoff/pending``. The circuit change (a
mirror returned to ground, or a clamp that pulls the gate down while the
output is high) is not made yet.

A node set on the output and taps alone was not enough: the signoff run of
2026-12-22 on 9016260 found the latched point again at ss_cold, 1 uA, 3.6 V,
with the output at about 2.5 V (the pass device at 0.65 V gate-source drop,
the tap-side input device with no drain-source voltage) and a loop gain of
0.017. The OTA's native-NMOS mirror returns to the output, so a high output
lifts the whole amplifier with it. The bench now sets the OTA's own nodes
(gate, mirror, common source) near the regulating point too, and the margin
there is 58 degrees (``signoff sim`` of ``lin_loop`` at every corner, 55.6 to
82.9 degrees over the twelve points).

First frequency loop: overshoot and a low efficiency
----------------------------------------------------

The first signoff run measured, at tt, 220 % overshoot of the control after
the 8 to 9 uA load step and 21.9 % efficiency at 3.3 V and 10 uA. With the control
preset at 0.4 V the loop fell into a limit cycle, and without a preset it
rested at 0 V, where the ring ran at its floor and skipping did the work.
The cause was not pinned on one device. The osc leaf was reworked as a
whole: a thin-oxide mirror in the control OTA, a native V-to-I with source degeneration, a replica clamp of
the top rate on the control, Schmitt-trigger skip and sag comparators, and
one fixed skip threshold at 0.816 V, above the ripple peak at 10 uA, in
place of a switched one. The steady-state benches preset the control at
0.44 V. The reworked schematic measured 11 % overshoot and 47 %
efficiency at tt.

False solutions of the feedback string
--------------------------------------

Runs at ss, -40 C (2.4 V and 3.6 V, 10 uA) and one mismatch sample at tt
jumped in one time step to taps of hundreds of volts and an output of 13 to
155 V, and others gave ngspice errors from the resistor model. The string
had pieces of 22 to 88 um between close taps. The kit model of res_xhigh_po
lowers a piece's resistance with the voltage across it and turns it
negative at about 7 V per um of length, so a short piece has a false
solution within reach of one Newton step. The step was set off by the ratio
change, when every switch gate of the power stage moves by 4 V at once.
Tap clamps did not cure it: a p+/n-well diode to the output pulled the taps
to 0.09 V at ss, -40 C in the kit model, and a thick-oxide transistor clamp
could not carry the current of a piece with near-zero resistance. The string
is now five separate dividers, one for each threshold, with no piece
shorter than 1000 um, at 200 nA more quiescent current.

Ratio latch that flipped by itself
----------------------------------

At a constant 3.3 V the ratio latch of the mode leaf flipped from
divide-by-three to divide-by-two within one time step of 0.8 ns while
neither its set nor its reset input moved, and the mode leaf then ran a
full ratio change. It showed as 38 % overshoot in ``freq_loop`` at tt and as
a ratio change 20 us into a steady run at ss, -40 C. A latch node holds a few
femtofarads, so a swing of 3 V moves less charge than ngspice's default
charge tolerance of 10 fC and the time step was never rejected for its
truncation error. The simulator options now set a charge tolerance of
0.1 fC. The same run then measured 10 % overshoot, and each run takes
about 1.8 times as long.

Steady-state preset of the control
----------------------------------

The steady-state benches first preset the frequency control at 0.44 V.
At 3.3 V and 10 uA the control settles near 0.16 to 0.18 V, and the
integrator took over 100 us to get there, so the measuring window of
``reg`` and ``eff`` saw a ring still running fast and an output held at
0.81 to 0.82 V by the skip comparator, with 43.7 % efficiency. The preset is
now 0.2 V; the same benches then measured 0.805 V and 47.1 % at tt.

Ring floor too fast at ff_hot
-----------------------------

The signoff run of 2026-12-22 on 9016260 measured 416 % overshoot of the
control after the 8 to 9 uA step at ff_hot, against 1.8 % at ss_cold and
10 % at tt. At ff_hot and 3.3 V the ring's floor already supplies the load:
the output sits at the 0.816 V skip threshold (``reg`` averages 0.8165 V at
10 uA there), the skip comparator regulates, and the control winds down
from its 0.2 V preset, still falling after 150 us with a 5 mV skip sawtooth.
The control's response to the step is about 2 mV and is lost in that drift.
The floor has to track the process and temperature, or the skip threshold
has to act only at the floor; neither is done yet, and the row stands open
in ``signoff/pending``.
