Design failures
===============

Each entry is a failure met while building the circuit and its sign-off, with
its cause and the fix. Figures are from the schematic at the corner named.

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

The linear branch had a second DC solution with the output near the input,
above about 1.1 to 1.25 V, where the feedback tap drives its amplifier into
the rail and the pass device stays fully on. The OTA's native-NMOS mirror
returned to the output, so a high output lifted the whole amplifier with it
and the gate could never fall below vout. A plain operating point found
this state in ``lin_loop`` at ss_cold, 1 uA and 3.6 V (output about 2.5 V,
loop gain 0.017), and the bench first steered round it with node sets on
the OTA's own nodes.

The mirror is now a pair of g5v0d10v5 NMOS returned to vss, and the switch
that opened the old return is gone. While the output is high the mirror
pulls the gate to ground and cuts the follower at every corner, so
``lin_loop`` solves from a plain operating point with no node set. At
ss_cold, 1.8 V and 10 uA the gate sits at 1.211 V and the pair's common
source at 1.531 V, so the pair's output side keeps 0.32 V and the tail
0.27 V (the operating point of ``lin_loop``'s deck from the CI run of
9298064, printed by hand). The same change gave the input pair and the
mirror their area as single devices (640 um2 and 320 um2), and the larger
pair gate got 2 pF speed-up capacitors on its tap in the divider's ratio.
In the CI run of 9298064, with KLU and the default charge tolerance,
``lin_loop`` gives 62.2 to 84.5 degrees over its twelve points, and the
project's own row ``branch_powerup_peak`` (div_stop high, 0 to 3.6 V in
10 us) stays at or below 0.784 V.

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
divide-by-three to divide-by-two within one time step while neither its set
nor its reset input moved, and the mode leaf then ran a full ratio change.
It showed as 38 % overshoot in ``freq_loop`` at tt and as a ratio change
20 us into a steady run at ss, -40 C. A latch node held a few femtofarads,
so a 3 V flip moved less charge than ngspice's default charge tolerance of
10 fC, and the step was never rejected for its truncation error. The first
fix was a charge tolerance of 0.1 fC, which doubled the run time and hid
other faults (the second operating point of the linear branch above, and
part of the light-load bursts below).

With the default tolerance and 35 fF of MIM on each latch node, the latch
still flipped once in 24 steady runs: at ff_hot, 3.6 V and 10 uA, q fell from
3.6 V to 0.09 V in one 13 ns step at 87 us with set and reset both at 0 V,
and the break sequence set it back 0.6 us later. By our estimate, gear
integration puts the truncation error of a flip in one step at roughly a
fifth of the charge moved, and the step passes while that error stays under
about seven times the charge tolerance, so a 3.6 V flip must move more than
about 90 fC to be caught. Each latch node now carries about 220 fF (a 10 x 10 um MIM), which
costs nothing in power because the latch switches only at a ratio change,
and stretches its switching to a few tens of nanoseconds inside the 0.6 us
break. No flip was seen in the 30 steady runs of ``reg`` over every corner,
input and load that followed, nor in the 39 of the CI run of 9298064, and
every ``reg`` run now counts the latch's changes for the project's own row
``ratio_latch_steady``.

The other cross-coupled pairs of the circuit are the level shifters of the
unit drivers. Each has complementary inputs, one of which is always high
while run is high, and a reset while run is low, so one side is always
pulled down and they hold without added capacitance.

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

Operating points that needed the transient fallback
---------------------------------------------------

With KLU and the default charge tolerance, the operating point of the
steady-state benches failed in two ways. At ff_hot, 3.6 V and 10 uA the
first Newton step from the ``.ic`` state drove a node of the detector
string so far that the body term of the res_xhigh_po model overflowed
(``-1.7e157 out of range for ^``), and ngspice reported an error, which
voids the run. At ss_cold, 1.8 V and 1 uA (``reg`` and ``load_step``) both
kinds of gmin stepping ran out of iterations, source stepping met a
singular matrix at the gain node of the linear branch's boost comparator,
and the transient fallback took over, which signoff notes because it can
leave a node unsettled.

The simulator options now skip the direct Newton step (``noopiter``) and
give each operating-point attempt 1000 iterations in place of 100
(``itl1=1000``). Both failing cases then converge by gmin stepping, and no
run of the sign-off needs the fallback. More gmin or source steps
(``gminsteps=100``, ``srcsteps=100``) did not help. A 1 TOhm shunt on every
node (``rshunt``) also converged, but it adds a path to every node of a
circuit that runs on nanoamperes, so it was not kept.

Light-load bursts that follow numerical detail
----------------------------------------------

At 1 uA the ring runs at its floor and the skip comparator holds the
divider. When the output falls below the skip threshold, the skip
comparator (67 nA of tail current at tt) takes about 2 us to decide, and one to three phase edges pass
in that time, each lifting the output by about 18 mV at 2.4 V in
divide-by-two. Which it is depends on where the edges fall relative to the
comparator's decision, and that follows numerical detail: the 10 us window
at 2.4 V moves by up to 30 mV between runs that differ only in the
simulator's options. The fix is the decision
taken before each phase edge (design review case 16), which is not built
yet, so ``output_average`` stays open.

The worst points of the CI run of 9298064 (default charge tolerance) were
run once more with a charge tolerance of 1 fC
(``chgtol=1e-15`` added to the options, ``signoff sim ... reg`` at 2.4 V):

.. list-table::
   :header-rows: 1

   * - Point (2.4 V)
     - 10 us windows, default
     - 10 us windows, 1 fC
     - Lowest and highest, default
     - Lowest and highest, 1 fC
   * - ss_cold, 1 uA
     - 0.8310 to 0.8535 V
     - 0.8220 to 0.8231 V
     - 0.8144 to 0.8685 V
     - 0.8136 to 0.8319 V
   * - ff_hot, 1 uA
     - 0.8272 to 0.8436 V
     - 0.8247 to 0.8321 V
     - 0.8131 to 0.8579 V
     - 0.8131 to 0.8429 V
   * - tt, 10 uA
     - 0.8139 to 0.8300 V
     - 0.8162 to 0.8229 V
     - 0.8032 to 0.8503 V
     - 0.8011 to 0.8576 V
   * - tt, 1 uA
     - 0.8227 to 0.8229 V
     - 0.8226 to 0.8233 V
     - 0.8140 to 0.8308 V
     - 0.8138 to 0.8309 V

The 1 fC runs meet ``output_average`` at every point and the default runs
miss it at ss_cold and ff_hot, 1 uA, so the row's margin is numerical in
both directions. ``output_bounds`` is met in both (highest 0.8685 V), with
up to 26 mV of its margin decided the same way.

Several units transfer before the skip comparator decides
---------------------------------------------------------

Once the output has passed 0.76 V it must stay within 0.72 to 0.88 V, but it
leaves that window in three ordinary cases. In the CI run of 3b0fba9 a cold
start passes 0.88 V at 7 of 24 points, every one a start into
divide-by-two at 2.4 or 2.7 V, a restart from a brown-out passes it at every
corner (0.908 to 0.972 V), and a steady run on slow devices at 125 C
averages 0.853 V over one 10 us window. On a cold start to 2.7 V at ff_hot
and 1 uA (``startup_peak``), the units start to transfer at about 26.4 us,
when the ring rail reaches 0.75 V. The linear branch holds the output at
0.734 V, below the sag threshold, so the ring runs at its top rate and the
three units transfer on successive edges about 0.1 us apart, lifting the
output by 10 to 17 mV each. The output passes the skip threshold at
27.03 us, the skip comparator decides at 27.40 us, and the output peaks at
0.911 V. After a brown-out to 1.2 V at tt and 10 uA (``restart_peak``), the
output has fallen to 0.13 V when run rises again. The sag comparator forces
the top rate, the control has risen to about 0.9 V, and packets of about
30 mV land every 0.1 us. The skip comparator holds the ring 0.31 us after
the output passes its threshold, at 0.910 V, and the packets already under
way take the output to 0.960 V. At the ratio change that follows, two units
transfer together when run rises. On slow devices at 125 C and 2.8 V
(``slow_hot_average``) the skip comparator regulates, and one 10 us window
at 1 uA averages 0.853 V. At 10 uA one release of the ring let three
packets through before the hold, and the output reached 0.871 V.

In every case the charge that reaches the output between two decisions is
not bounded. The skip comparator takes 0.3 to 0.5 us to decide on these
slopes, which is three to five edges at the top rate, and a packet in
divide-by-two is 25 mV at 2.7 V and 36 mV at 3.1 V. The decision taken
before each phase edge, with one unit released per edge (design review
cases 16 and 17), is the planned fix. Each attempt below was run on the
schematic outside CI (start-up to 2.7 V at ff_hot and 1 uA unless named)
and none is landed.

1. The ring kept running, with a gate in front of each unit driver that
   lets the unit follow its phase only at its own edge and only if the
   skip decision sampled just before that edge allowed it. The output
   peaked at 0.924 V, because the decision itself was no faster. The
   small latches of these gates flipped in one time step with the default
   charge tolerance, as the ratio latch had, until their keepers were
   starved by the ring's bias mirrors.
2. The same gates with a clocked skip comparator: a cascoded PMOS pair
   from vin integrating onto a cross-coupled NMOS latch, reset after every
   phase edge by a pulse from the parity of the three phases, with its tail
   current following the ring's bias. It decided within 50 to 90 ns, and
   the peak fell to 0.860 V. One ``reg`` run at tt, 3.3 V and 10 uA then
   took 351 s of CPU against 73 s, with 42.5 % efficiency against 46.9 %
   and 32.5 mV of ripple against 7.9 mV. The latch needed a reset pulse
   about twice as long as the first one, and the pair drains equalized
   during reset, because at ff_hot its last decision otherwise biased the
   next one by 7 to 13 mV. The comparator alone, with its phase inputs
   tied, made the run 40 % slower. At that cost every switching run of
   the sign-off would take about five times as long, which CI on 2 cores
   cannot hold.
3. The skip comparator at four times its current: 0.910 V, and 0.926 V
   with its second stage scaled as well. Its delay is set by the slewing
   of its high-impedance nodes, not by the current alone. A first-stage
   resistor of a half or a quarter of its value gave 0.918 and 0.934 V.
4. In a trial run with an ideal clamp holding the control at zero until
   the divider starts, and one sag unit in place of eight, the peak was
   0.872 V at this point. The clamp alone left 0.917 V. The sag boost
   carries the load step, so this was not built.

The rows ``startup_peak`` and ``restart_peak`` stay open in
``signoff/pending`` until a per-edge decision fits the sign-off's time.
``slow_hot_average`` reads as met (0.833 V) since the skip comparator was
resized (next entry).

Skip threshold without a matching design
----------------------------------------

At ff_hot the ring's floor already supplies 10 uA (design review case 18),
so the control rails low and the skip comparator, not the frequency loop,
sets the output at its own threshold. That threshold was first sized for
speed alone. The input pair was 4 x 2 um, the first-stage mirror and the
second stage were 0.5 x 1 um thin-oxide devices, the gain device and its
copy were two instances each that share one mismatch draw in the kit's
model, and the tap ratio about doubles their offset at the output.
``skip_trip`` ramps the output through the feedback string at 1 mV/us with
the divider stopped. Nominally the comparator held the ring at 0.820 to
0.822 V, but over 30 mismatch samples the threshold spread from 0.754 to
0.908 V, with a sigma of 33 to 34 mV at every corner
(``skip_threshold_mismatch``, CI run of 402c654). A cold start at ff_hot,
3.6 V and 10 uA with mismatch then averaged up to 0.868 V over 10 us in
sample 2 and reached 0.891 V (``skip_set_average_mismatch`` and
``skip_set_bounds_mismatch``). The four samples of the specification's own
mismatch rows run at tt, where the frequency loop sets the output, so they
read as met.

Three sizings were tried, each with 30 mismatch samples (the seeds of
``signoff``) and the start-ups. The first two were run outside CI.

1. The pair at 8 times its area and the mirror and second stage at 16 times,
   with the same 67 nA tail. Resizing one group at a time showed the
   first-stage mirror as the largest part of the spread (sigma from 32.4 to
   18.0 mV alone), with the pair and the second stage about equal. All three
   together left 7.3 mV, but the comparator became much slower: a start-up
   to 2.7 V at ff_hot and 1 uA peaked at 1.009 V (0.911 V before). Left out.
2. The area went only where its capacitance does not slow the decision, and
   current was added with it: the tail doubled to twelve units, the pair
   16 x 4 um, the mirror 2 x 8 um, the gain device and its copy single
   1 x 1 um devices, and the second stage's PMOS loads 0.84 x 2 um. On a
   bench of the comparator alone at 3.3 V it decided as fast as before, and
   the threshold spread fell to a sigma of 6 to 8 mV (0.8392 V at worst in a
   sign-off run of that tree on 6 cores). In the whole circuit, though, a
   start-up to 2.7 V at ff_hot and 1 uA peaked at 0.944 V. The second stage
   runs from vring, which is still near 0.77 V when the units start to
   transfer, and the long PMOS loads slow it there. Left out.
3. The same with the PMOS loads at 0.84 x 1 um, which is what is built. In
   the CI run of 1fdc6b3 the start-up above peaks at 0.915 V (0.911 V
   before), the threshold spreads from 0.799 to 0.840 V with a sigma of 6.9
   to 8.1 mV, and the mismatch cold start averages at most 0.834 V and peaks
   at 0.864 V. The quiescent current rises from 1.013 to 1.152 uA, and the
   efficiency at tt falls from 46.9 to 45.2 %. ``output_average`` (0.834 V,
   was 0.854 V) and ``slow_hot_average`` (0.833 V, was 0.853 V) now read as
   met. Both follow how many packets pass in a light-load burst, which also
   moves with numerical detail (Light-load bursts that follow numerical
   detail), so this is not taken as a repair of their cause. ``line_ramp``
   reads 0.896 V (was 0.889 V) and ``restart_peak`` 1.023 V (was 0.972 V).

Sample 25 stays at 0.837 to 0.840 V at every corner, so
``skip_threshold_mismatch`` misses by 0.2 mV at ff_hot. The next step is a
larger pair with a matching increase in tail current, or the cut-off of
the ring's floor of case 18, so that the frequency loop sets the output at
10 uA.

Skip tap that lags after the comparator's resizing
--------------------------------------------------

Once the skip comparator was sized for matching, two cases left the output
window that ``signoff`` did not run. A 10 us start from the DC operating
point at zero input, rather than from uic, peaks at 0.924 V at ff_hot, 2.7 V
and 1 uA, and at 0.887 V in divide-by-three at 3.6 V
(``startup_peak_dc``). With the input lowered from 3.3 to 2.86 V, just above
the falling ratio threshold, one 10 us window at ff_hot and 1 uA averages
0.854 V (``low_range_average``). Both figures are from ``signoff sim`` of
the two benches on 3ccad00, at every corner.

In the start-up at 2.7 V the linear branch holds the output near 0.73 V, the
sag comparator forces the top rate, and once the units transfer the output
rises at about 0.2 V/us. The output passes 0.82 V at 21.87 us, but the tap
crosses vref only at 21.96 us, with the output at 0.839 V, and the hold
follows 0.35 us later at 0.905 V. The speed-up capacitors of the skip tap
were sized in the divider's ratio with the old input pair on the tap. The
resized pair has eight times that gate area, so during the rise the tap
stands at about 0.47 of the output instead of 0.49, and it trips about
20 mV late at the output.

Five changes were tried on the schematic. The fifth is built.

1. Cskip_top from 16 x 16 to 20 x 20 um, so the tap leads a fast rise a
   little. ``startup_peak_dc`` at ff_hot still reads 0.891 V at 2.7 V and
   10 uA, and ``frequency_loop_overshoot`` at ff_hot reads 124.8 %
   (109.4 % before).
2. Cskip_top 24 x 24 um. At ff_hot, 2.7 V and 1 uA the tap now crosses vref
   with the output at 0.71 V, the hold comes at 0.79 V, and the start-up
   peaks at 0.858 V. In a
   sign-off run of that tree on 8 cores, ``load_step_high``,
   ``restart_peak`` and ``skip_threshold_mismatch`` were met and
   ``line_ramp`` read 0.880 V, but ``output_average`` (0.851 V at tt,
   2.4 V, 1 uA), ``slow_hot_average`` (0.849 V) and ``slow_hot_bounds``
   (0.898 V), all met before, failed, and ``frequency_loop_overshoot`` rose
   to 128.5 %.
3. Cskip_top 24 x 24 um and Cskip_bot 12 x 12 um, so a fast rise reaches the
   tap at 0.72 of its size. In a sign-off run on 8 cores ``startup_peak``
   fell to 0.901 V and ``restart_peak`` and ``skip_threshold_mismatch`` were
   met, but ``frequency_loop_overshoot`` at ss_cold rose from 1.7 to
   42.6 %, ``slow_hot_average`` (0.859 V) and ``slow_hot_bounds`` (0.898 V)
   failed, and ``line_ramp`` rose to 0.898 V.
4. The third change with 50 fF of MIM (5 x 5 um) on hold and on hold_n
   (next entry). In a
   sign-off run stopped before ``cold_reg``, ``skip_trip`` and
   ``low_range`` had finished, ``startup_peak_dc`` was met at every point (0.870 V at
   worst) and ``line_ramp`` read 0.885 V, but ``frequency_loop_overshoot``
   at ss_cold read 48.8 %, ``output_average`` 0.855 V at ss_cold, 2.4 V and
   1 uA, and ``load_step_high`` 0.908 V (0.8985 V before).

5. The second change with 50 fF of MIM on hold and hold_n, built. A fast
   rise now reaches the tap at about 0.65 of its size. A sign-off run of the
   built tree on 8 cores, with ``startup_peak_dc`` cut to 70 us and
   ``low_range`` to 90 us, and the CI run of e1af780 with the same
   figures, met ``startup_peak_dc`` (0.864 V at worst),
   ``restart_peak`` (0.835 V) and ``skip_threshold_mismatch`` (0.836 V),
   and every row met before stayed met. ``startup_peak`` fell to 0.899 V,
   ``line_ramp`` to 0.881 V, ``load_step_high`` to 0.890 V and
   ``frequency_loop_overshoot`` to 95.0 %. The efficiency is 45.7 % at tt
   and 40.3 % at ff_hot, and the quiescent current 1.153 uA. One corner
   of a row went the other way: ``load_step_high`` at ss_cold rose from
   0.837 to 0.890 V, while its worst figure fell from 0.8985 V at ff_hot to
   0.8903 V. In that run, at 97.2 us, the ring stood with all three taps
   low, and at the next release all three rose together, so the three
   units transferred at once and lifted the output by 80 mV. This was first
   put down to a hold that met a ring edge. It is a ring latch flipping
   within one 50 ns time step with the hold steady: the same case at
   ss_cold and 2.85 V with ``reltol=1e-4``, or with a 5 ns largest step,
   keeps the ring's sequence, and only the coarse run flips a latch. So the
   ss_cold figure is the simulator's, not the circuit's.

In that run the 10 us windows in divide-by-three at 2.86 V stay at or below
0.821 V at every corner and load, so the bursts after a release are gone.
``low_range_average`` still misses at ff_hot, for another cause. There the
detector's comparator stands 0.8 mV from its falling trip at 2.86 V, and
about 67 us after the input settles it changes the ratio. When run rises in
divide-by-two, a unit closes on the output with no ring edge and lifts it by
45 mV, to 0.863 V, and the window from 80 to 90 us averages 0.844 V at 1 uA
(entry "Units that close on the output when run rises"). The ramp of
``det`` reads the same threshold as 2.832 V, because the comparator takes
tens of microseconds to decide that close to its trip.

A lead on the tap moves the skip decision earlier on every fast rise, so it
also moves the light-load bursts and the drift of the control while the
skip comparator regulates. In the first four changes a row that was met
before fails, or a listed miss grows by more than a tenth. The rows
``startup_peak_dc`` and ``low_range_average`` stand in ``signoff/pending``
with their figures on the built circuit.

Ring latches that flip when hold rises
--------------------------------------

With the second change above, ``reg`` at tt, 2.4 V and 1 uA showed a release
of the ring that let three packets through. The hold edge itself fits in one
20 ns time step, because the skip comparator's Schmitt stage and the hold
gate switch within it, and in that step ph0 fell and ph2 rose, although the
input of ph2's stage had not changed. The same run with ``chgtol=1e-16``,
and the same run with 50 fF of MIM on hold and on hold_n, let one packet
through at every release and peaked at 0.833 V against 0.861 V. So some of
the extra packets in light-load bursts are false flips of the ring's latches
at the default charge tolerance, as in the ratio latch before (Ratio latch
that flipped by itself). 50 fF on each node is built with the fifth change
above. In ``load_step`` at ss_cold a ring latch still flips
within one 50 ns time step with the hold steady (fifth change above); a
run with ``reltol=1e-4`` or a 5 ns largest step does not show it. At 0.2 pF on each node it slowed the hold at start-up,
where the ring rail is near 0.78 V, and a start-up to 2.7 V at ff_hot and
1 uA peaked at 0.948 V against 0.924 V. 50 fF was tried only with a lead on
the skip tap, in the fourth and fifth changes above.

Units that close on the output when run rises
---------------------------------------------

Each unit driver follows its ring tap as soon as run is high, so when run
rises after the break of a ratio change, every unit closes at once on the
output in whichever phase its tap stands, with no ring edge and no skip
decision. In ``low_range`` at ff_hot and 1 uA the detector changes the
ratio to divide-by-two about 67 us after the input settles at 2.86 V; when
run rises, one unit lifts the output by 45 mV, to 0.863 V, and the window
from 80 to 90 us averages 0.8443 V, for 0.84 (design review case 17).
Three attempts at releasing the units one per edge after run rises are
recorded below. Each met ``low_range_average`` and each raised a start-up
from the operating point at 2.7 V above the 0.865 V that the built circuit
reaches, so none is built, and ``low_range_average`` stands in
``signoff/pending`` as unmet with the built circuit's 0.8443 V.

1. Each unit driver held its unit in break until it was armed: a first
   latch set once the tap was low with run high, a second set at the tap's
   next rising edge, and run low cleared both (five devices each). The
   level shifter's enable and reset and the parallel gate took the armed
   pair in place of run, and ``steady_state.ic`` set the armed state beside
   the ring's, since the operating point left the latches unarmed. The
   tree with the arming was run by ``.ci/run`` on a clean clone under
   ``taskset -c 0,1``, and by ``make slow``; every figure below is from
   the schematic. ``low_range_average`` was met at every corner (0.8259 V
   at worst, ff_hot and 1 uA), ``load_step_high`` was met at every corner
   (0.8608 V at ff_hot), and ``startup_peak`` fell to 0.8914 V at worst
   (0.8990 V before), with four of 24 points above 0.88 V against three.
   But the sign-off ended SIGNOFF FAIL: ``slow_hot_average`` read 0.8944 V
   and ``slow_hot_bounds`` 0.9021 V (ss_cold at 125 C, 2.8 V, 1 uA), both
   met before at 0.8367 and 0.8596 V. ``startup_peak_dc`` rose from 0.8644
   to 0.8777 V (ss_cold, 2.7 V, 1 uA), above the 0.865 V that the
   start-ups from the operating point reach without the arming, and
   ``line_ramp`` rose from 0.8808 to 0.8872 V at tt and from 0.8674 to
   0.8872 V at ff_hot, where it was met. After the falling ratio change
   the output has sagged below the sag threshold, so the ring runs at its
   top rate once the units are armed, and six to eight packets land within
   about 1 us before the skip comparator holds the ring. In a shortened
   ramp from 3.6 V at 0.04 V/us (one run each outside the sign-off,
   without its ngspice start-up file and so without the ``hsa``
   compatibility mode) that
   burst peaked at 0.8885 V at tt with the arming and 0.8766 V without it,
   and at 0.8924 V at ff_hot with it and 0.8977 V without it, so the number
   of packets follows the timing of the edges, as in the light-load bursts
   above; the decision taken before each phase edge (design review case
   16) is their fix. That CI run took 131.0 minutes on 2 cores
   (261 CPU-minutes; ``make slow`` ran on four other cores during its last
   50 minutes), and its longest run, ``freq_loop`` at ss_cold, took
   10.5 minutes. Not landed: two rows met before failed, and a start-up
   from the operating point and ``line_ramp`` at ff_hot got worse. The same
   ``cold_reg`` deck at ss_cold, 125 C, 2.8 V and 1 uA, run outside the
   sign-off, gave the sign-off's figures with its start-up file (0.8367 V
   at worst over the 10 us windows without the arming, 0.8944 V with it),
   and without that file the two trees swapped: 0.8908 V (highest
   0.9057 V) without the arming, 0.8364 V (highest 0.8441 V) with it. The
   ring stands held for about 90 % of that run, so whether these two rows
   are met follows numerical detail, as in the light-load bursts above.

2. The arming of the first attempt, with a second way to arm: while the
   sag comparator flags the output low, run high arms the unit at once
   (two devices per unit on the ring-level sag flag and on run), so that a
   sagging output gets its charge without waiting for an edge. Runs of
   ``signoff sim`` on the working tree at the corners named, and a
   ``signoff run`` of it on 8 cores stopped before its end (``line_ramp``
   at ss_cold), all outside CI and on the schematic:
   ``low_range_average`` was met at 0.8258 V (ff_hot, 1 uA), ``line_ramp``
   was met at every corner (0.8732 V at tt, 0.8522 V at ss_cold, 0.8758 V
   at ff_hot), ``load_step_high`` read 0.8521 V at ff_hot, and
   ``slow_hot_average`` stayed met at 0.8372 V.
   But ``make slow`` put ``startup_peak_dc`` at 0.8828 V (tt, 2.7 V, 1 uA;
   0.8548 V in the built circuit). In a start from the operating point the
   ring's rail rises slowly and the ring first runs with it near 0.8 V,
   where the sag flag and the taps barely beat the latches' long pull-ups,
   so the units armed 1 to 2 us apart. With the sag stack 4 um wide the
   three units armed together as the flag rose, and ``make slow`` still
   read 0.8737 V (tt, 2.7 V, 10 uA), 0.8701 V (ss_cold, 2.7 V, 10 uA) and
   0.8666 V (ss_cold, 2.4 V, 1 uA). Widths of 2, 4 and 8 um, each set in
   the netlist of signoff's deck for the start at tt, 2.7 V and 1 uA and
   run by ngspice with signoff's start-up file, gave 0.8580, 0.8652 and
   0.8720 V there, so the start-up peak follows the timing of the burst
   (case 16), not the width.
   Not built: start-ups from the operating point rose above 0.865 V.

3. Arming only after a ratio change: a latch in the mode leaf (seven
   devices) set when a ratio change starts with in_ok high and cleared by
   in_ok low, whose output arms every unit at once when run rises from
   power-up until the first ratio change, beside the sag flag of the
   second attempt (one more device per unit). Same kind of runs:
   ``low_range_average`` met at 0.8273 V, but ``startup_peak_dc`` read
   0.8821 V (ss_cold, 2.7 V, 10 uA) and 0.8807 V (tt, 2.7 V, 1 uA),
   ``slow_hot_average`` missed at 0.8587 V (ss_cold at 125 C, 2.8 V,
   1 uA), and ``line_ramp`` read 0.8871 V at ff_hot. The start at 2.7 V
   showed why the latch did not help: in that start the mode leaf selects
   divide-by-three about 1.4 us after run first rises and returns to
   divide-by-two about 8 us later, before the ring runs, so the start-up
   itself holds two ratio changes and its units wait for edges. The built
   circuit makes the same two changes in the same start, within 0.5 us of
   those times (``startup_ratio_flip`` in ``signoff/pending``). Not built:
   a row that was met failed and the start-ups from the operating point
   rose.

The three attempts moved single start-up peaks by up to 28 mV and the
10 us averages at ss_cold and 125 C by up to 58 mV, some up and some down,
as the timing of the bursts changed. So the release per edge waits for the
decision taken before each phase edge (design review case 16).

Sign-off too slow for CI
------------------------

The CI run of ec48e35 took 409 CPU-minutes and 62 minutes on 8 cores, where
CI stops at 120 minutes and may have 2 cores. The 0.1 fC charge tolerance
quadrupled the time points of every switching run, the steady-state
benches ran 60 us past a 40 us settling, ``ramp`` started from 0 V and
settled for 150 us before its 90 us ramp, ``eff`` and ``normal`` ran the
same deck as ``reg`` at 3.3 V and 10 uA, and the operating points of
``reg``, ``load_step``, ``freq_loop`` and ``offsets`` needed the transient
fallback.

Once the ratio latch held by its own capacitance and the linear branch had
one operating point, the tight tolerance went, and KLU took over from
ngspice's own solver. ``reg`` now prints the efficiency and normal-mode
figures, and ``eff`` and ``normal`` are gone. The steady-state benches stop
30 us after the settling, which leaves three windows and one light-load
period. ``ramp`` starts from the steady state at 1.8 V. ``load_step`` and
``freq_loop`` step at 40 and 60 us, and ``freq_loop`` keeps 150 us after its
step, three of the control's time constants at ss_cold. ``startup_offsets``
runs 150 us. The cost of each bench before and after is in
``doc/budget.rst``.

The rows ``startup_peak_dc`` and ``low_range_average`` came back over the
budget. The CI run of 7c567dc, which added them, took 118.3 minutes on
2 cores. Another sign-off ran on the other six cores during its first hour
and slowed the benches that ran then by 20 to 40 %, but the two new benches
alone took 37.4 CPU-minutes on an idle machine, which leaves about
100 minutes even at the earlier cost of the rest. They left
``signoff/luvran.toml`` and came back once cut: ``startup_dc`` runs 70 us
rather than 100 us, which still leaves 15 us after the output passes
0.76 V at ss_cold, and ``low_range`` lowers the input from 5 to 15 us and
measures the windows from 40 to 90 us, rather than from 20 to 30 us and from
50 to 150 us. With the skip tap's lead and the hold capacitors (e1af780)
the CI run still took 113.7 minutes: the two benches took 19.1 and
13.9 CPU-minutes, and ``startup``, ``cold_reg`` and ``brownout`` took a
third to 70 % more than before. So the two rows left the sign-off again.
Bringing them back needs cheaper switching runs, or a stop of
``startup_dc`` a fixed simulated time after the output passes 0.76 V;
neither is tried yet.

Figures that moved with the default tolerance and the repairs
-------------------------------------------------------------

Against the CI run of ec48e35 (0.1 fC charge tolerance, old linear OTA),
the CI run of 9298064 moved these figures by more than
10 mV or one point:

- ``efficiency_typical`` rose from 45.56 % to 46.93 % at tt. The charge
  tolerance makes the difference: the same ``reg`` run at tt, 3.3 V and
  10 uA reads 45.43 % with ``chgtol=1e-16`` added and 46.93 % without
  (``signoff sim ... reg --corner tt``), so about 1.5 points of the
  efficiency rest on how finely the switch edges are integrated.
- ``output_bounds`` fell from 0.8801 V (tt, 2.4 V, 10 uA) to 0.8685 V
  (ss_cold, 2.4 V, 1 uA), and ``load_step_high`` rose from 0.8815 V (tt) to
  0.9049 V (ff_hot). Both follow the length of the bursts past the skip
  comparator (see "Light-load bursts that follow numerical detail").
- ``line_ramp`` fell from 0.8998 V (ss_cold) to 0.8887 V (tt). The ramp
  now starts from the steady state at 1.8 V, and its peak is set by the
  same bursts after the falling ratio change.
- ``output_average_mismatch`` and ``output_bounds_mismatch`` rose from
  0.7717 V and 0.7575 V to 0.7850 V and 0.7750 V at their lowest. The
  mismatch of each sample is drawn device by device in netlist order, and
  the redrawn leaves list their devices in another order and the linear
  OTA and the mode leaf have new devices, so the four samples are new draws.
- ``startup`` at ss_cold grew from 32.8 us to 58.7 us, still under its
  100 us limit. The larger linear OTA slows the start-up through the
  linear branch: with the old ``lin`` leaf in the same circuit the bench
  reads 30.0 us at ss_cold and 23.4 us at tt, against 58.7 us and 42.5 us
  (``signoff sim ... startup`` at 3.3 V and 10 uA).
- ``linear_phase_margin`` rose from 55.6 to 62.2 degrees and
  ``linear_ota_offset_mismatch`` fell from 13.6 mV to 2.79 mV with the new
  linear OTA.
- ``frequency_loop_overshoot`` fell from 416 % to 172 % at ff_hot, and rose
  from 10 % to 14 % at tt, with the shorter settling before the step and
  the default tolerance. At ff_hot it is still open for the reason in
  "Ring floor too fast at ff_hot".
