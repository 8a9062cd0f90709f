Design review
=============

The plan was read against the specification before any circuit was drawn, by
reviewers who worked concrete cases through it by hand. Each fault below was
shown with a failing case and fixed in the plan, and no limit of the
specification was eased. A second reading of the plan added cases 10 to 13.
Cases 14 to 21 come from a review of the first cut, read as netlists and run
outside CI at typical and at crossings of the corners. Cases 22 to 29 come
from a review of the sign-off's cost and of the budget plan that followed it.
The last column names the bench or run that covers the fault. Where the
cover is not yet met, ``signoff/pending`` says so, and where the fix is not
built yet the row says that too.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Divide-by-two with both capacitors of one cell switching together moves
       48 pF on every edge, so the ripple reaches 108 to 120 mV near 3 V and
       a 10 us window after an edge averages 0.87 V.
     - breaks the output rows
     - Three units of 2 x 8 pF on the three ring taps, 120 degrees apart, so
       one unit moves per edge (36 mV worst at 3.10 V).
     - ``reg`` at 3.0 V (``output_*``, ``ripple_mv``, ``normal_pass``)
   * - 2
     - At 1 uA the edges come tens of microseconds apart, so a 10 us window
       does not average the ripple, and the old budget added up to 0.89 V.
     - breaks ``output_average`` at 1 uA
     - Ripple budget of 40 mV p-p and DC error of 15 mV, with a light-load
       line in the budget.
     - ``reg`` at 1 uA at every input
   * - 3
     - The four switches with their source at vout see 0.8 V of body bias, so
       their threshold (1.1 to 1.23 V) is above the 1.0 V of drive that a
       0-to-vin gate gives at 1.8 V.
     - breaks the frequency loop at ss_cold
     - Gates of S3, S4, S6 and S8 swing to vboot (about vin + vout) from a
       small charge pump, through start-up-safe level shifters.
     - ``freq_loop`` and ``reg`` at 1.8 V, ss_cold
   * - 4
     - A 45 degree linear loop slews its gate at about 10 mV/us, so a 1 to
       10 uA step drops the output to 0.46 to 0.6 V, and the branch alone
       needs about 105 us to start the output.
     - breaks ``load_step``, risks ``startup``
     - Small-signal compensation kept; an adaptive tail raises the OTA's
       current about ten times during a sag, from a boost comparator and a
       share of the pass mirror, and a sag comparator forces the ring to its
       top rate.
     - ``load_step``, ``startup``, ``lin_loop``
   * - 5
     - The slow frequency loop cannot follow the line ramp: in divide-by-two
       the output tracks vin/2 and passes 0.88 V near 2.15 V, and the
       falling ratio change overshoots by about 120 mV.
     - breaks ``line_ramp``
     - A skip comparator holds every phase while the output is high, and the
       integrator is clamped against wind-up.
     - ``ramp``, ``freq_loop``
   * - 6
     - The ratio change waited for two slow phase edges, the detector taps
       lagged the input by up to 390 mV at 0.04 V/us, and the ratio could
       change inside a phase, where S1 may overlap S4.
     - breaks ``line_ramp``
     - A ratio mismatch drops run within 1 us, the latch changes only while
       every switch is open, and the detector string has speed-up MIM
       capacitors in the resistor ratio.
     - ``ramp``, ``det`` (``hi_lag_mv`` at 0.04 V/us)
   * - 7
     - With a 0.2 nA floor the third phase edge after enable comes about 1 ms
       later. A 50 kHz floor alone oversupplies light loads and lifts the
       output to about 1.09 V.
     - breaks ``oscillator_start``
     - Ring floor of about 75 kHz at ss_cold, with skipping below it.
     - ``osc_start``, ``quiescent``, ``reg`` at 1 uA
   * - 8
     - MIM over thin-oxide MOS gives 6.5 to 7.4 fF/um2 at 0.8 V, so the
       planned area holds 390 to 445 pF instead of 500 pF.
     - erodes the ripple margin
     - About 550 pF of out_cap in 0.08 mm2.
     - ``reg`` (``ripple_mv``); area once drawn
   * - 9
     - Steady-state runs that start from zero need 0.6 to 1 ms each, about
       290 CPU minutes in all, and a no-load run needs 10 to 20 ms.
     - erodes the 30 minute CI aim
     - Steady-state benches start from ``.ic`` at the operating point with a
       bounded TMAX, save only what they measure, and the quiescent bench
       averages over a bounded window.
     - CI wall time in the README
   * - 10
     - A skip threshold centred for light load sits below the set point, so at
       10 uA the control OTA always sees a low output, rails the ring, and
       the skip comparator regulates instead of the frequency loop.
     - defeats the frequency loop
     - One fixed skip threshold at 0.816 V (its own divider), above the
       ripple peak at 10 uA at most inputs, so the control settles off its
       rails there at tt and ss_cold; below the ring's floor the skip
       comparator holds the output in a band under 0.84 V. At ff_hot the
       floor itself supplies 10 uA and the skip comparator still regulates:
       open, in ``signoff/pending`` under ``frequency_loop_overshoot``.
     - ``reg`` at 10 uA, ``freq_loop``
   * - 11
     - A sag at 2.85 V in divide-by-two forces the top rate, nine edges per
       microsecond of 30 mV each, faster than 15 nA comparators behind a
       4 MOhm tap can stop them, so the output passes 0.88 V.
     - breaks ``output_bounds`` after a load step
     - Speed-up capacitors on the skip, sag and boost dividers of
       ``fb_string``. A clocked comparator deciding before each phase edge
       is not built yet.
     - ``load_step``, and the project's own row ``load_step_high`` at 2.85 V
   * - 12
     - Freezing the integrator while lin_flag is high can hold the ring at its
       floor with the linear branch carrying most of the load at 27 %
       efficiency, when tap offsets place the sag threshold below the linear
       set point.
     - locks the part in linear mode
     - The integrator is frozen only while run is low, and clamped against
       wind-up at the top rate.
     - ``startup``, ``reg`` (``normal_flag``, ``normal_pass``), and the project's own rows
       ``startup_offsets_flag`` and ``startup_offsets_pass``: a start-up at
       3.3 V and 10 uA with 5 mV offsets that lift the linear set point above
       the sag threshold
   * - 13
     - With the divider stopped the linear branch settles at 0.769 V, below a
       0.78 V sag threshold, so a sag-driven tail boost stays on and the
       loop is measured at one gain while it runs at ten times that.
     - leaves about 15 degrees of margin
     - The tail boost has its own comparator at 0.741 V (``tap_boost``),
       below the linear set point, and ``lin_loop`` runs with the boost
       circuit connected and settled.
     - ``lin_loop``
   * - 14
     - With the divider stopped, a plain operating point at ss_cold, 1 uA and
       3.6 V found the output near 2.5 V, because the linear OTA's native
       mirror returned to vout and its gate could never fall below vout. The
       ``lin_loop`` bench steered round it with node sets on the OTA.
     - a second operating point far above 0.88 V
     - The OTA's mirror is a pair of g5v0d10v5 devices returned to vss, so
       the gate falls to ground and cuts the follower while the output is
       high. ``lin_loop`` starts from a plain operating point.
     - ``lin_loop`` at every corner, and the project's own row
       ``branch_powerup_peak`` (div_stop high, 0 to 3.6 V in 10 us, 0 and
       1 uA)
   * - 15
     - A start-up from 0 to 3.6 V at ff_hot peaked at 0.916 V with 1 uA and
       0.928 V with no load, and no row looks at the start-up peak.
     - breaks the output window after start-up
     - The per-edge decision of case 16. Not built yet.
     - a start-up peak row at 3.3 and 3.6 V, 1 and 10 uA, with case 16
   * - 16
     - The 15 nA skip and sag comparators take about 2 us to decide, while
       the sag-forced top rate lands packets of up to 30 mV faster than
       that, so the number of packets in a burst follows numerical detail
       (``output_average`` at 1 uA, ``output_bounds``, ``line_ramp``,
       ``load_step_high``).
     - breaks the output rows at light load
     - Keep the ring running and let each unit transfer on its edge only on
       a decision taken before that edge. Not built yet.
     - ``output_*``, ``line_ramp``, ``load_step_high``
   * - 17
     - When run rises after a ratio change, all three units can close at
       once and lift the output by about 75 mV. A slow fall through the
       ratio change at tt and 1 uA peaked at 0.895 V.
     - breaks ``output_bounds`` in ordinary discharge
     - Release the units one per edge under the decision of case 16. Not
       built yet; three armings of the unit drivers were tried and left
       out (design failures, "Units that close on the output when run
       rises").
     - a row with the input falling slowly through the ratio change at
       1 uA, with case 16
   * - 18
     - At a control of zero the native V-to-I still passes about 25 nA at
       ff_hot, so the ring's floor supplies the load and the skip
       comparator regulates.
     - the frequency loop does not regulate at ff_hot
     - An enhancement device cuts the V-to-I off, and one sized source sets
       the floor. Not built yet.
     - ``freq_loop`` and ``osc_start`` at every corner (open in
       ``signoff/pending``)
   * - 19
     - Offsets over 30 samples reached 5.02 mV (control OTA) and 13.6 mV
       (linear OTA). Several matched devices were ``m`` copies, which share
       one mismatch draw in the PDK's model.
     - breaks both offset mismatch rows
     - Each matched device is one device with its area in W, L and fingers.
       Done in the linear OTA (640 um2 input devices, 320 um2 mirror), with
       2 pF speed-up capacitors on its tap. The control OTA is not resized
       yet.
     - ``*_ota_offset_mismatch``, ``lin_loop``
   * - 20
     - The ratio latch flipped in one step at a constant input, so every
       run used a charge tolerance of 0.1 fC, which doubled the run time.
     - distrusts every transient
     - About 220 fF of MIM on each node of the ratio latch, so a false flip
       moves more charge than the simulator's truncation check lets pass.
       The level shifters of the unit drivers hold by their complementary
       inputs. The default charge tolerance is back.
     - the project's own row ``ratio_latch_steady`` on every ``reg`` run
   * - 21
     - The power stage held its three units as flat copies, 251 devices in
       one grid, so the unit to be drawn was not a cell of its own.
     - blocks drawing the core
     - Leaves ``flying_cell``, ``unit_driver`` and ``vboot_pump``, with three
       units and the pump instantiated in ``spice/power_stage.spice``. The
       flying cell is not drawn yet.
     - the netlist comparison with the flat stage; DRC and LVS once drawn
   * - 22
     - The sign-off took 409 CPU-minutes (62 minutes on 8 cores, about 170
       on 2), against 120 minutes of CI on a machine that may have 2 cores.
       reg alone took 182 CPU-minutes, and the control's long settling set
       the wall time.
     - nothing lands
     - KLU and ngspice's default charge tolerance, runs cut to the windows
       they measure, operating points that converge without the transient
       fallback, and each step landed on its own.
     - the CI run's wall and CPU time in the README, and the ledger in
       ``doc/budget.rst``
   * - 23
     - With the default tolerance, ``lin_loop`` at ff_hot, 3.6 V and 1 uA
       settled in the linear branch's second operating point, and the
       frequency loop's overshoot rose to 218 % at tt. The tight tolerance
       had hidden case 14 and part of cases 16 to 18.
     - a row that passes by numerical accident
     - The option change lands together with cases 14 and 20, and the runs
       that it moves are recorded in the design failures.
     - ``lin_loop`` from a plain operating point at every corner
   * - 24
     - Each leaf schematic was written by a script from a Tcl netlist, with
       every device in one column under one label, so it read as a netlist.
     - blocks review
     - The writer and the descriptions are gone. Each leaf is drawn in titled
       groups by signal flow, with the reason for each size beside its
       device, and its netlist equals the one before apart from the repairs.
     - the netlist comparison of each leaf; the rendered leaves
   * - 25
     - With every settling window cut, the corners work still lands at 183 to
       206 CPU-minutes of an 8-core run before the extracted cell, and the
       model adds 20 to 40.
     - budget at its edge
     - A ledger with reserve lines for the extracted cell and the model.
       Trapezoidal integration was tried on the whole CI run and gave 21.4 %
       efficiency at tt against 45.6 % with gear, so gear stays.
     - ``doc/budget.rst``, updated at each landing
   * - 26
     - CPU-minutes do not give the wall time on 2 cores, because the runs
       start in a fixed order and their times change with load.
     - a gate on the wrong figure
     - The gate is the wall time of ``time taskset -c 0,1 make test`` on a
       clean clone, within 105 minutes.
     - the README's record of that run
   * - 27
     - With the default tolerance, ``output_bounds`` and ``output_average``
       moved by up to 44 mV and 10 mV on some runs, because the length of a
       light-load burst follows numerical detail.
     - margin is numerical
     - Both figures recorded side by side with a second run at a 1 fC
       charge tolerance, until case 16 makes the bursts deterministic.
     - the design failures, "Light-load bursts that follow numerical detail"
   * - 28
     - ``freq_loop`` at ss_cold settles with a time constant of about 50 us,
       so a run cut to 150 us read 27 % overshoot where 250 us read 2.4 %.
     - a cap that forces a wrong figure
     - At least 150 us after the step, and no run over 10 CPU-minutes.
     - the per-run times in ``doc/budget.rst``
   * - 29
     - CI runs every row at every corner on each landing, so repairs met at
       tt alone cannot land, and the offset repair moves the linear loop's
       margin at ff_hot.
     - steps cannot land
     - A step lands only when every row it touches holds at all three
       corners, the offset repair together with the compensation it moves.
     - each landing's CI
   * - 30
     - Start-ups and brown-out restarts land packets before the skip
       comparator decides (0.911 V at ff_hot, 2.7 V, 1 uA).
     - breaks the output window
     - Case 16's decision, tried but five times slower to simulate. Not
       built.
     - ``startup_peak``, ``restart_peak``, ``slow_hot_*``
   * - 31
     - The skip comparator's threshold spread with a sigma of 33 mV, and at
       ff_hot, where it sets the output, one sample averaged 0.868 V.
     - breaks the output average with mismatch
     - Pair, mirror and gain devices sized for matching, tail doubled to
       keep the speed. Sigma 6.9 to 8.1 mV.
     - ``skip_threshold_mismatch``, ``skip_set_*_mismatch``
   * - 32
     - From the operating point at zero input a start-up peaked at 0.924 V,
       because the resized skip pair's gate makes its tap lag a fast rise.
     - breaks the output window after start-up
     - A lead on the skip tap (24 x 24 um) with 50 fF on hold and hold_n.
       Built: 0.864 V at worst.
     - ``startup_peak_dc``, ``low_range_average``
