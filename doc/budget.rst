Sign-off budget
===============

CI stops at 120 minutes and may run on a machine with only 2 cores, so the
sign-off must end within 105 minutes of ``time taskset -c 0,1 make test`` on a
clean clone, and no ngspice run may take more than 10 CPU-minutes. signoff
runs as many simulations at once as it has cores, in the order in which it
reads the rows, so the project's own rows at the end of
``signoff/luvran.toml`` run last. Their longest run takes 6 minutes, so the
two cores end close together.

Cost per bench
--------------

CPU-minutes per bench, summed over its runs, with the longest run. The two
earlier columns are from CI runs of ec48e35 on 8 cores, as configured
(0.1 fC charge tolerance, ngspice's own solver) and with only the options
changed to ``method=gear klu``. The later columns are from this layout of
the benches: the sign-off run of 9298064 on 8 cores (``signoff run`` of the
working tree that became that commit), and ``.ci/run`` on clean clones of
9298064, 3b0fba9, 402c654, 1fdc6b3, 7c567dc and e1af780 under
``taskset -c 0,1`` with an empty HOME, of the tree with the arming of
the unit drivers, which is not landed (Design failures, "Units that close
on the output when run rises"), and of 1c95961.
3b0fba9 adds the start-up peak at 2.4, 2.7 and 3.6 V, the brown-out and the
run on slow devices at 125 C, 402c654 the skip comparator's threshold and
two mismatch samples at ff_hot, and each gave the same figures as the run
before it on every row that both have. 1fdc6b3 resizes the skip comparator
and adds no run. 7c567dc adds ``startup_dc`` and ``low_range``. During the first
hour of its CI run another sign-off ran on the other six cores, and the
benches that ran then took 20 to 40 % longer than in the run of 1fdc6b3. Each run's time is taken from its folder, from the deck
written to the log's last line, so on a loaded machine it is close to its
CPU time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - ec48e35, 8 cores
     - ec48e35 with KLU, 8 cores
     - 9298064, 8 cores
     - 9298064, 2 cores
     - 3b0fba9, 2 cores
     - 402c654, 2 cores
     - 1fdc6b3, 2 cores
     - 7c567dc, 2 cores
     - e1af780, 2 cores
     - arming (not landed), 2 cores
     - 1c95961, 2 cores
     - Longest run, e1af780
   * - reg
     - 39
     - 182
     - 118
     - 65.6
     - 50.6
     - 54.2
     - 53.2
     - 55.2
     - 66.9
     - 48.0
     - 71.4
     - 70.3
     - 2.6
   * - freq_loop
     - 3
     - 42
     - 21
     - 14.9
     - 12.6
     - 11.5
     - 12.5
     - 11.4
     - 14.5
     - 14.7
     - 22.2
     - 14.6
     - 6.7
   * - ramp
     - 3
     - 37
     - 20
     - 13.6
     - 12.4
     - 11.3
     - 11.9
     - 11.6
     - 16.6
     - 13.4
     - 17.1
     - 13.9
     - 4.7
   * - load_step
     - 9
     - 34
     - 18
     - 16.2
     - 14.0
     - 13.4
     - 13.3
     - 12.2
     - 16.0
     - 16.4
     - 23.5
     - 16.1
     - 3.3
   * - startup_offsets
     - 3
     - 30
     - not recorded
     - 8.8
     - 8.4
     - 6.7
     - 6.4
     - 6.4
     - 7.8
     - 8.8
     - 12.1
     - 8.9
     - 4.3
   * - startup
     - 24 (6 before 3b0fba9)
     - 19
     - not recorded
     - 10.5
     - 8.8
     - 25.1
     - 25.7
     - 26.0
     - 31.6
     - 35.3
     - 46.9
     - 35.8
     - 4.4
   * - held (and normal before)
     - 3 (6 before)
     - 29
     - not recorded
     - 5.3
     - 4.5
     - 4.1
     - 4.2
     - 3.8
     - 4.9
     - 4.4
     - 7.0
     - 5.5
     - 1.8
   * - eff
     - none (3 before)
     - 20
     - not recorded
     - folded into reg
     - folded into reg
     - folded into reg
     - folded into reg
     - folded into reg
     - folded into reg
     - folded into reg
     - folded into reg
     - folded into reg
     -
   * - brownout (from 3b0fba9)
     - 3
     -
     -
     -
     -
     - 5.6
     - 5.9
     - 5.7
     - 6.0
     - 9.7
     - 15.8
     - 9.9
     - 3.9
   * - cold_reg (from 3b0fba9)
     - 4 (2 in 3b0fba9)
     -
     -
     -
     -
     - 2.9
     - 13.5
     - 13.5
     - 13.9
     - 20.7
     - 22.3
     - 23.8
     - 8.2
   * - skip_trip (from 402c654)
     - 93
     -
     -
     -
     -
     -
     - 8.8
     - 9.1
     - 10.8
     - 13.0
     - 13.5
     - 13.0
     - 0.2
   * - startup_dc (from 7c567dc)
     - 24
     -
     -
     -
     -
     -
     -
     -
     - 20.5
     - 19.1
     - make slow
     - make slow
     - 2.2
   * - low_range (from 7c567dc)
     - 6
     -
     -
     -
     -
     -
     -
     -
     - 16.9
     - 13.9
     - make slow
     - make slow
     - 4.0
   * - branch_powerup
     - 6
     -
     -
     - 2.3
     - 2.3
     - 1.7
     - 1.7
     - 1.6
     - 2.4
     - 2.1
     - 3.1
     - 2.0
     - 0.3
   * - offsets
     - 33
     - 35
     - 2
     - 2.0
     - 1.9
     - 1.6
     - 1.5
     - 1.5
     - 1.9
     - 2.0
     - 2.1
     - 1.7
     - 0.6
   * - quiescent, det, osc_start, lin_loop
     - 50
     - 5
     - not recorded
     - 3.7
     - 3.5
     - 2.5
     - 2.8
     - 2.6
     - 4.4
     - 3.6
     - 4.4
     - 3.8
     - 0.4
   * - Total
     - 303
     - 409
     - 202
     - 142.9
     - 118.9
     - 140.5
     - 161.4
     - 160.6
     - 235.1
     - 225.9
     - 261.5
     - 219.3
     - 8.2

Wall time of the whole ``make test``: 62 minutes on 8 cores for ec48e35 as
configured, 32 minutes with KLU (84 minutes on 2 cores), and for 9298064
20 minutes on 8 cores and 61.5 minutes on 2 cores (119 CPU-minutes). The
same work on a clean clone of e159429 took 71.8 minutes on 2 cores
(140 CPU-minutes, longest run 7.2 minutes of ``ramp`` at ff_hot), with the
same figures, so the budget has to allow for a sixth more than the best run.
3b0fba9, with its 23 more runs, took 71.5 minutes on 2 cores
(141 CPU-minutes, longest run 5.5 minutes of ``freq_loop`` at ss_cold), and
402c654, with 95 more, 81.3 minutes (161 CPU-minutes, longest runs
5.8 minutes of ``freq_loop`` at ss_cold and of ``cold_reg`` at ff_hot). 1fdc6b3,
with the skip comparator resized, took 80.8 minutes (160 CPU-minutes,
longest run 5.6 minutes of ``freq_loop`` at ss_cold). 7c567dc took 118.3 minutes
(235 CPU-minutes, longest run 7.2 minutes of ``freq_loop`` at ss_cold),
over the 105 minutes. Its two new benches alone took 37.4 CPU-minutes on
an otherwise idle machine, so even the benches before them at their
earlier cost would have taken about 100 minutes. ``startup_dc`` and
``low_range`` therefore left ``signoff/luvran.toml``. e1af780 adds the skip
tap's lead and the hold capacitors, and brings the two back cut to 70 and
90 us of simulated time. Its CI run took 113.7 minutes (226 CPU-minutes,
longest run 8.2 minutes of ``cold_reg`` at ff_hot with mismatch), again over
the 105 minutes; one other simulation ran on another core during its first
3 minutes. The two benches
took 33.0 CPU-minutes, and the lead and the hold capacitors made the other
switching runs dearer than in the run of 1fdc6b3 (``startup`` by a third,
``cold_reg`` by a half, ``brownout`` by 70 %), while ``reg`` became
cheaper.
So ``startup_dc`` and ``low_range`` are out of ``signoff/luvran.toml``
again, and ``signoff/pending`` lists their figures from that run. The CI run
of f7951bb, the tree without them, took 114.7 minutes (227 CPU-minutes,
longest run 8.4 minutes), also over the 105 minutes, with nothing else
running. Its runs took up to 50 % longer than the same runs of e1af780
(``reg`` 66.0 against 48.0 CPU-minutes, ``held`` 6.7 against 4.4), so the
cost of the same work varies by that much between runs on this machine, and
the sign-off as it stands does not fit the budget with any margin.

The tree with the arming of the unit drivers took 131.0 minutes under the
same ``.ci/run`` (261 CPU-minutes), and its longest run, ``freq_loop`` at
ss_cold, took 10.5 minutes: over both limits. ``make slow`` ran on four
other cores during its last 50 minutes. With ten other simulations
running, the arming made ``reg`` runs at 3.0 and 3.3 V about 12 % dearer
than the same runs without it, so of the rise over the same benches in the
run of e1af780 (261 against 193 CPU-minutes) about a third is the arming
and the rest the machine's speed on that day. 1c95961 has the cells,
benches and sign-off configuration of f7951bb, and runs ``startup_dc`` and
``low_range`` under ``make slow`` outside CI. Its ``.ci/run`` on 2 cores,
with nothing else running, took 111.5 minutes (219 CPU-minutes) and gave
the same figures as the run of e1af780 on every row that both have: over
the 105 minutes again. Its longest run, ``cold_reg`` at ff_hot with
mismatch sample 2, took 11.2 minutes, over the 10 minutes that one ngspice
run may take; the same run took 8.4 minutes or less in the runs of e1af780
and f7951bb. So the sign-off as it stands meets neither limit on this
machine.

Reserve for later steps
-----------------------

.. list-table::
   :header-rows: 1

   * - Step
     - Estimate, 2 cores
     - Basis
   * - Drawn flying cell put back into every row
     - about 8 % more on every switching run, about 9 CPU-minutes
     - one ``reg`` run at tt, 1.8 V and 10 uA with the extracted cell
       (capacitance only, the drawing kept outside the project until it is
       put back) took 167 s beside 155 s on the schematic, each alone on
       one core
   * - The model's command bench at three corners, with its own efficiency
       deck, its planted fault rerun, and the flow of the mode logic
     - 20 to 40 CPU-minutes
     - three ``reg``-length efficiency decks and the block simulations,
       doubled for the fault rerun, and a few minutes of flow
   * - Row of the slow ratio change at 1 uA
     - about 10 CPU-minutes
     - three slow ramps of ``ramp``'s length. The start-up peak rows,
       estimated together with it at 15, took 25 CPU-minutes
   * - A decision taken before each phase edge
     - about five times every switching run
     - one ``reg`` run at tt, 3.3 V and 10 uA took 351 s with a clocked
       skip comparator and a gate per unit, against 73 s (Design failures,
       "Several units transfer before the skip comparator decides")
