# luvran

luvran is a hybrid switched-capacitor and linear regulator in SKY130 for the
always-on 0.80 V domain of a tire-pressure sensor node. It runs from a 1.8 to
3.6 V cell across -40 to 125 C and supplies 1 to 10 uA. A series-parallel
capacitor divider does the conversion at divide-by-three or divide-by-two, and
the frequency of a current-starved ring oscillator regulates its output. A
native-NMOS follower driven by a five-transistor OTA regulates 30 mV lower and
conducts only when the divider sags: at start-up, on a load step or across a
ratio change.

```
 vin ──┬──────────────┬────────────────────┬───────────────────────┐
   ┌───┴────┐    ┌────┴─────┐  run,div3 ┌───┴──────────┐      ┌─────┴──────┐
   │  det   │in_ok│  mode    ├─────────►│ power_stage  │ vout │    lin     │
   │string +├────►│ break on │          │ 3 x unit_    ├──┬───┤ 5T OTA +   ├─► lin_flag
   │2 comps │in_hi│ ratio chg│          │ driver and   │  │   │ native     │
   └───▲────┘    └──────────┘          │ flying_cell, │  │   │ follower   │
       │vref       run │               │ vboot_pump   │  │   └──▲───▲─────┘
       │               │               └───▲──────────┘  │      │   │
       │             ┌─┴───────────┐       │ph0..2       │      │   │tap_boost
       │             │    osc      ├───────┘             │      │   │
       │             │ 5T OTA, ring│◄── tap_osc ─┬───────┴─┐    │   │
       │             │ skip and sag│◄────────────┤fb_string├────┴───┘tap_lin
       │             │ comparators │  tap_skip,  └─────────┘
       │             └─────────────┘  tap_sag
  ibias ─► bias (vbn, vbp to every block)         out_cap (own decap on vout)
```

Each of the three divider units is a `flying_cell` (C1, C2 and the switches
S1 to S9) with its own `unit_driver` (level shifters and break-before-make
drivers), clocked from one of the three ring taps, 120 degrees apart, so
every phase edge moves the charge of one unit. A small `vboot_pump` lifts
the gates of the switches whose source sits at vout.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vin | supply | 1.8 to 3.6 V | Cell input, supplies every block |
| vss | supply | 0 V | Ground and substrate |
| vout | output | 0.80 V | Regulated output, 1 to 10 uA |
| vref | input | 0.40 V | Reference from the node |
| ibias | input | 100 nA | Bias current sunk into the IP, drawn from vin |
| lin_off | input | 0 or vin | Test pin, holds the linear branch off (pulled down inside) |
| div_stop | input | 0 or vin | Test pin, stops the divider (pulled down inside) |
| lin_flag | output | 0 or vin | High while the linear branch carries more than a few microamperes (the trip point is set by the mirror ratio and not measured). With 1.8 V in on slow devices at -40 C it stays low |
| in_ok, in_hi | output | 0 or vin | Detector decisions, for production test |

## Results

Figures from `signoff run signoff/luvran.toml`, run by `.ci/run` under
`taskset -c 0,1` (2 cores) on a clean clone of commit e1af780 with an empty
HOME: every corner (tt, ss_cold, ff_hot) and the mismatch samples that a row
asks for. A sign-off run of the same tree on 8 cores gave the same table.
Every figure is from the schematic, since no layout is extracted yet. The
first row, `function_typical`, is the regulator at typical (3.3 V in,
10 uA). The table is signoff's own `spec/table.md` of that run, copied
unchanged. Rows marked missed, and rows not measured because their bench is
not built, stand in `signoff/pending` with their reasons.

The run ended SIGNOFF OPEN after 113.7 minutes of wall time on 2 cores (226
CPU-minutes), over the 105 minutes that CI can spend on a 2-core machine.
One other simulation ran on another core during its first 3 minutes. Its
rows `startup_peak_dc` (highest output after a start from the operating
point at zero input) and `low_range_average` (the light-load average at 2.86
V in divide-by-three) cost 33 CPU-minutes, so they are out of
`signoff/luvran.toml` again: `make slow` runs them outside CI, and
`signoff/pending` lists them with their figures from this run. The tree
without them, f7951bb, took 114.7 minutes under the same `.ci/run` (227
CPU-minutes) and ended SIGNOFF OPEN, also over the 105 minutes: with nothing
else running, its runs took up to 50 % longer than the same runs in the run
of e1af780 (`reg` 66.0 against 48.0 CPU-minutes), so the same work varies
that much from run to run on this machine. In that run no ngspice run took
more than 8.4 minutes. Some operating points converge only by ngspice's
transient fallback (`op_fallback` in `signoff/pending`). The cost of each bench, and the
reserve that later steps need, are in `doc/budget.rst`. The commits after
f7951bb change documents and add `make slow`, not the cells, benches or
sign-off configuration. The same `.ci/run` on a clean clone of 1c95961,
with nothing else running, gave the same figure on every row of the table
that it runs (all but `startup_peak_dc` and `low_range_average`) and ended
SIGNOFF OPEN after 111.5 minutes (219 CPU-minutes), over the 105 minutes;
its longest ngspice run, `cold_reg` at ff_hot with mismatch sample 2, took
11.2 minutes, over the 10 minutes that one run may take.
`make sim` prints 0.805 V, 7.9 mV of ripple and 45.7 % efficiency at tt, 3.3
V and 10 uA.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output averaged over each 10 us window, 3.3 V in, 10 uA load | at least 0.76, at most 0.84 | 0.80509 | V | tt iload=1e-05 vdd=3.3 | 0.80494 | 0.80509 | met on the schematic |
| output averaged over each 10 us window, 3.3 V in, 10 uA load | at least 0.76, at most 0.84 | 0.81586 | V | ff_hot iload=1e-05 vdd=3.3 | 0.78606 | 0.81586 | met on the schematic |
| output averaged over each 10 us window after start-up | at least 0.76, at most 0.84 | 0.8364 | V | ff_hot iload=1e-06 vdd=2.4 | 0.78696 | 0.8364 | met on the schematic |
| lowest and highest instantaneous output after start-up | at least 0.72, at most 0.88 | 0.84586 | V | ff_hot iload=1e-06 vdd=2.4 | 0.7731 | 0.84586 | met on the schematic |
| output averaged over each 10 us window, with mismatch | at least 0.76, at most 0.84 | 0.81324 | V | tt iload=1e-05 vdd=3.6 sample 2 | 0.78929 | 0.81324 | met on the schematic |
| lowest and highest instantaneous output, with mismatch | at least 0.72, at most 0.88 | 0.82 | V | tt iload=1e-05 vdd=3.6 sample 3 | 0.78711 | 0.82 | met on the schematic |
| output power over input power, bias included, 3.3 V in, 10 uA load | at least 40 | 45.659 | % | tt iload=1e-05 vdd=3.3 | 45.659 | 45.659 | met on the schematic |
| output power over input power, bias included, 3.3 V in, 10 uA load | at least 35 | 40.334 | % | ff_hot iload=1e-05 vdd=3.3 | 40.334 | 46.46 | met on the schematic |
| input current with no load, bias included | at most 1.5 | 1.1532 | uA | tt vdd=3.3 | 1.1532 | 1.1532 | met on the schematic |
| input current with no load at 125 C, bias included | at most 1.5 | 1.2632 | uA | tt temp=125 vdd=3.3 | 1.2632 | 1.2632 | met on the schematic (stretch) |
| from the start of a 10 us input step from 0 to 3.3 V until the output is above 0.76 V | at most 100 | 59.855 | us | ss_cold iload=1e-06 vdd=3.3 | 25.013 | 59.855 | met on the schematic |
| lowest and highest output while the input ramps 1.8-3.6-1.8 V at 0.04 V/us under 10 uA | at least 0.72, at most 0.88 | 0.88084 | V | tt | 0.76869 | 0.88084 | missed on the schematic |
| lowest output after the load steps from 1 to 10 uA in 5 us | at least 0.7 | 0.76885 | V | ss_cold vdd=3.6 | 0.76885 | 0.80818 | met on the schematic |
| highest flag voltage in normal mode, 3.3 V in, 10 uA load | at most 0.3 | 3.5105e-08 | V | ff_hot iload=1e-05 vdd=3.3 | 1.8197e-08 | 3.5105e-08 | met on the schematic |
| linear-branch pass current averaged over each 10 us window in normal mode | at most 0.5 | 6.0543e-10 | uA | ff_hot iload=1e-05 vdd=3.3 | 1.8478e-20 | 6.0543e-10 | met on the schematic |
| lowest output with the linear branch held off by its test pin | at least 0.74 | 0.78369 | V | ss_cold iload=1e-05 vdd=3.3 | 0.78369 | 0.80812 | met on the schematic |
| phase margin of the linear loop with the divider stopped | at least 45 | 62.227 | deg | ff_hot iload=1e-06 vdd=3.6 | 62.227 | 84.468 | met on the schematic |
| overshoot of the oscillator control after a small load step, linear branch held off | at most 30 | 95.041 | % | ff_hot | 3.3125 | 95.041 | missed on the schematic |
| from enable to the third full-swing phase edge at the lowest control current | at most 20 | 6.3529 | us | ss_cold | 1.5427 | 6.3529 | met on the schematic |
| input at which the divider is enabled, rising | at most 1.78 | 1.7265 | V | ff_hot | 1.6953 | 1.7265 | met on the schematic |
| input at which the divider is disabled, falling | at least 1.55 | 1.6188 | V | tt | 1.6188 | 1.6214 | met on the schematic |
| input at which divide-by-three is selected, rising | at most 3.1 | 2.9869 | V | ff_hot | 2.9327 | 2.9869 | met on the schematic |
| input at which divide-by-two is selected again, falling | at least 2.7 | 2.8273 | V | ss_cold | 2.8273 | 2.8324 | met on the schematic |
| enable_rise_mismatch | at most 1.78 | 1.7303 | V | tt sample 25 | 1.68 | 1.7303 | met on the schematic |
| enable_fall_mismatch | at least 1.55 | 1.5886 | V | tt sample 10 | 1.5886 | 1.6477 | met on the schematic |
| ratio_rise_mismatch | at most 3.1 | 2.9928 | V | tt sample 28 | 2.9139 | 2.9928 | met on the schematic |
| ratio_fall_mismatch | at least 2.7 | 2.7859 | V | tt sample 3 | 2.7859 | 2.8716 | met on the schematic |
| input offset of the oscillator control amplifier | at least -5, at most 5 | 1.1994 | mV | ss_cold | 0.18774 | 1.1994 | met on the schematic |
| input offset of the linear-branch amplifier | at least -5, at most 5 | 0.44063 | mV | ss_cold | 0.095077 | 0.44063 | met on the schematic |
| frequency_ota_offset_mismatch | at least -5, at most 5 | 7.7444 | mV | tt sample 19 | -6.038 | 7.7444 | missed on the schematic |
| linear_ota_offset_mismatch | at least -5, at most 5 | 2.9273 | mV | tt sample 5 | -1.1436 | 2.9273 | met on the schematic |
| model efficiency less transistor efficiency, in points, 3.3 V in, 10 uA load | at most 3 |  | points |  |  |  | not measured |
| efficiency at 2 uA load from the model | at least 30 |  | % |  |  |  | not measured (stretch) |
| failed checks of the self-checking bench around the model | at most 0 |  |  |  |  |  | not measured |
| outputs unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| worst setup or hold slack at the slow corner | at least 0 |  | ns |  |  |  | not measured |
| worst setup or hold slack at the fast corner | at least 0 |  | ns |  |  |  | not measured |
| routing, DRC and antenna violations after the stock flow | at most 0 |  |  |  |  |  | not measured |
| changes of the ratio latch during a steady run at a constant input | at most 0 | 0 |  | tt iload=1e-06 vdd=1.8 | 0 | 0 | met on the schematic |
| highest output after a 10 us input step to 3.6 V with the divider stopped, once the output has first passed 0.76 V | at most 0.88 | 0.78364 | V | ff_hot iload=0 vdd=3.6 | 0.76744 | 0.78364 | met on the schematic |
| highest output after the load steps from 1 to 10 uA in 5 us, in divide-by-two near the top of its range | at most 0.88 | 0.89032 | V | ss_cold vdd=2.85 | 0.83697 | 0.89032 | missed on the schematic |
| linear-branch flag over the last 50 us of a 150 us start-up at 10 uA, with 5 mV offsets that lift the linear set point above the sag threshold | at most 0.3 | 3.8536e-08 | V | ff_hot iload=1e-05 vdd=3.3 | 1.7641e-08 | 3.8536e-08 | met on the schematic |
| average pass-device current over the same last 50 us: the divider, not the linear branch, carries the load | at most 0.5 | 0.062827 | uA | ff_hot iload=1e-05 vdd=3.3 | 0.048589 | 0.062827 | met on the schematic |
| highest output after a 10 us input step from 0, once the output has first passed 0.76 V | at most 0.88 | 0.89903 | V | tt iload=1e-06 vdd=2.7 | 0.8167 | 0.89903 | missed on the schematic |
| highest output within 70 us of a 10 us input step from 0, started from the operating point at zero input, once the output has first passed 0.76 V | at most 0.88 | 0.86444 | V | ss_cold iload=1e-05 vdd=2.7 | 0.81383 | 0.86444 | met on the schematic |
| output averaged over each 10 us window from 40 to 90 us, after the input has fallen from 3.3 V to 2.86 V by 15 us, divide-by-three just above its falling threshold | at least 0.76, at most 0.84 | 0.8443 | V | ff_hot iload=1e-06 | 0.78398 | 0.8443 | missed on the schematic |
| highest output once back above 0.76 V after the input falls from 3.3 V to 1.2 V in 5 us, stays 30 us and returns in 5 us | at most 0.88 | 0.83451 | V | ss_cold iload=1e-05 | 0.82442 | 0.83451 | met on the schematic |
| output averaged over each 10 us window from 100 to 300 us after a cold start at 2.8 V, slow devices at 125 C | at least 0.76, at most 0.84 | 0.83667 | V | ss_cold iload=1e-06 temp=125 vdd=2.8 | 0.82166 | 0.83667 | met on the schematic |
| lowest and highest output from 100 to 300 us after a cold start at 2.8 V, slow devices at 125 C | at least 0.72, at most 0.88 | 0.8596 | V | ss_cold iload=1e-05 temp=125 vdd=2.8 | 0.807 | 0.8596 | met on the schematic |
| output at which the skip comparator holds the ring, output rising at 1 mV/us | at most 0.84 | 0.81678 | V | ff_hot | 0.81621 | 0.81678 | met on the schematic |
| output at which the skip comparator holds the ring, with mismatch | at most 0.84 | 0.83637 | V | ff_hot sample 25 | 0.79943 | 0.83637 | met on the schematic |
| output averaged over each 10 us window from 100 to 300 us after a cold start at 3.6 V and 10 uA, with mismatch | at least 0.76, at most 0.84 | 0.83336 | V | ff_hot iload=1e-05 vdd=3.6 sample 2 | 0.81547 | 0.83336 | met on the schematic |
| lowest and highest output from 100 to 300 us after a cold start at 3.6 V and 10 uA, with mismatch | at least 0.72, at most 0.88 | 0.85645 | V | ff_hot iload=1e-05 vdd=3.6 sample 2 | 0.80561 | 0.85645 | met on the schematic |

`output_bounds` reads as met because `reg` starts from the steady state. The
output does leave its window in other runs of this sign-off. After a start-up
from uic it passes 0.88 V at 2.7 V (`startup_peak`, up to 0.899 V at tt and
ss_cold with 1 uA). Started from the operating point at zero input it stays at
or below 0.865 V (`startup_peak_dc`, run by `make slow` outside CI for its cost).
In the uic starts several packets land before the skip comparator decides
(Design failures, "Several units transfer before the skip comparator
decides"). `output_average_mismatch` uses four samples at tt, where the
frequency loop sets the output. At ff_hot the skip comparator sets it, and
with mismatch there the 10 us averages stay below 0.834 V
(`skip_set_average_mismatch`). The skip comparator's threshold spreads from
0.799 to 0.836 V over 90 samples at the three corners
(`skip_threshold_mismatch`). `output_average` reads as met, but with the input
held at 2.86 V at ff_hot the detector changes the ratio to divide-by-two after
about 67 us, a unit closes on the output at once, and one 10 us average at 1
uA reaches 0.844 V (`low_range_average`, design review case 17, run by
`make slow` outside CI for its cost); it stands unmet after three
recorded attempts (Design failures, "Units that close on the output when
run rises"). `load_step_high` reads 0.890 V at ss_cold because
a ring latch flips within one 50 ns time step of that run, after which the
three units transfer together; a run with `reltol=1e-4` or a 5 ns largest
step does not show the flip, so the ss_cold figure is the simulator's.

## Using it

Two commands set up and check a fresh clone:

    make sim     # simulates the regulator at typical, 3.3 V and 10 uA, and prints its output, ripple and efficiency
    make test    # builds every netlist, runs the project's own tests, then signoff on every configuration directly in signoff/

`make slow` runs the two rows of the project's own that are kept out of CI
for their time, `startup_peak_dc` and `low_range_average`, at every corner
(`signoff sim` on `signoff/slow/luvran_slow.toml`, which adds their benches
and rows to `signoff/luvran.toml`), prints each row's verdict, and fails
while a row misses. On a clean clone of e644790 it gave the figures of the
table below, `startup_peak_dc` met at 0.8644 V and `low_range_average`
missed at 0.8443 V (ff_hot, 1 uA), and so it failed.

`make` alone builds the netlists of the leaf cells from their xschem
schematics into `build/cells/`. `.ci/run` installs the Debian packages that
the build uses, checks the tools below and runs `make test`.

The project needs these tools on the machine: `signoff` (the sign-off command),
ngspice 45, xschem, Tcl 8.6 with tcllib, GNU make, and the sky130A PDK under
`$PDK_ROOT`. `signoff` prints a verdict as its last line, and only
SIGNOFF PASS is signed off. Until every row is met the verdict is SIGNOFF OPEN,
and `signoff/pending` lists what is still open with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | leaf cells, one hand-drawn xschem schematic each |
| spice/ | hand-written SPICE above the leaves, `luvran.spice` is the top |
| benches/ | ngspice testbenches and the Tcl that takes their figures |
| signoff/ | the signoff configuration, the copy of the specification's limits, the open items; in slow/, the configuration of the rows run outside CI |
| doc/ | design review, design failures, sign-off budget |
| tests/ | tests of the project's own measurements; inputs in tests/cases |
