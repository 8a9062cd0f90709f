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
