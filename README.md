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
   │string +├────►│ break on │          │ 3 units, 120°├──┬───┤ 5T OTA +   ├─► lin_flag
   │2 comps │in_hi│ ratio chg│          │ 6x8 pF MIM   │  │   │ native     │
   └───▲────┘    └──────────┘          │ BBM, vboot   │  │   │ follower   │
       │vref       run │               └───▲──────────┘  │   └──▲───▲─────┘
       │             ┌─┴───────────┐       │ph0..2       │      │   │tap_boost
       │             │    osc      ├───────┘             │      │   │
       │             │ 5T OTA, ring│◄── tap_osc ─┬───────┴─┐    │   │
       │             │ skip and sag│◄────────────┤fb_string├────┴───┘tap_lin
       │             │ comparators │  tap_skip,  └─────────┘
       │             └─────────────┘  tap_sag
  ibias ─► bias (vbn, vbp to every block)         out_cap (own decap on vout)
```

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
| lin_flag | output | 0 or vin | High while the linear branch carries more than about 2 uA |
| in_ok, in_hi | output | 0 or vin | Detector decisions, for production test |

## Results

Figures from `signoff run signoff/luvran.toml`, run by `.ci/run` on a clean
clone of commit e68f322 on 2026-12-22, with 8 cores: every corner (tt,
ss_cold, ff_hot) and the mismatch samples that a row asks for. Every figure is
from the schematic: no layout is extracted yet. The first row,
`function_typical`, is the regulator at typical (3.3 V in, 10 uA): 0.805 V.
The table is signoff's own `spec/table.md` of that run, copied unchanged.
Rows marked missed, and rows not measured because their bench is not built,
stand in `signoff/pending` with their reasons, and the run ends SIGNOFF OPEN.

CI wall time of that run: 3560 s (59 minutes). The plan budgets 30 to 36 minutes; the
transient runs take longer because of the tight charge tolerance that keeps
the ratio latch from flipping on its own (Design failures, "Ratio latch that
flipped by itself").

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output averaged over each 10 us window, 3.3 V in, 10 uA load | at least 0.76, at most 0.84 | 0.80514 | V | tt iload=1e-05 vdd=3.3 | 0.80462 | 0.80514 | met on the schematic |
| output averaged over each 10 us window, 3.3 V in, 10 uA load | at least 0.76, at most 0.84 | 0.81652 | V | ff_hot iload=1e-05 vdd=3.3 | 0.7903 | 0.81652 | met on the schematic |
| output averaged over each 10 us window after start-up | at least 0.76, at most 0.84 | 0.85139 | V | ss_cold iload=1e-06 vdd=2.4 | 0.7843 | 0.85139 | missed on the schematic |
| lowest and highest instantaneous output after start-up | at least 0.72, at most 0.88 | 0.88012 | V | tt iload=1e-05 vdd=2.4 | 0.77502 | 0.88012 | missed on the schematic |
| output averaged over each 10 us window, with mismatch | at least 0.76, at most 0.84 | 0.77168 | V | tt iload=1e-05 vdd=1.8 sample 1 | 0.77168 | 0.81536 | met on the schematic |
| lowest and highest instantaneous output, with mismatch | at least 0.72, at most 0.88 | 0.75746 | V | tt iload=1e-05 vdd=3.6 sample 1 | 0.75746 | 0.83238 | met on the schematic |
| output power over input power, bias included, 3.3 V in, 10 uA load | at least 40 | 45.558 | % | tt iload=1e-05 vdd=3.3 | 45.558 | 45.558 | met on the schematic |
| output power over input power, bias included, 3.3 V in, 10 uA load | at least 35 | 40.389 | % | ff_hot iload=1e-05 vdd=3.3 | 40.389 | 46.44 | met on the schematic |
| input current with no load, bias included | at most 1.5 | 0.97763 | uA | tt vdd=3.3 | 0.97763 | 0.97763 | met on the schematic |
| input current with no load at 125 C, bias included | at most 1.5 | 1.136 | uA | tt temp=125 vdd=3.3 | 1.136 | 1.136 | met on the schematic (stretch) |
| from the start of a 10 us input step from 0 to 3.3 V until the output is above 0.76 V | at most 100 | 32.807 | us | ss_cold iload=1e-06 vdd=3.3 | 16.553 | 32.807 | met on the schematic |
| lowest and highest output while the input ramps 1.8-3.6-1.8 V at 0.04 V/us under 10 uA | at least 0.72, at most 0.88 | 0.89977 | V | ss_cold | 0.76257 | 0.89977 | missed on the schematic |
| lowest output after the load steps from 1 to 10 uA in 5 us | at least 0.7 | 0.76849 | V | ss_cold vdd=3.6 | 0.76849 | 0.80101 | met on the schematic |
| highest flag voltage in normal mode, 3.3 V in, 10 uA load | at most 0.3 | 1.3452e-07 | V | ss_cold iload=1e-05 vdd=3.3 | 2.0765e-08 | 1.3452e-07 | met on the schematic |
| linear-branch pass current averaged over each 10 us window in normal mode | at most 0.5 | 0.14079 | uA | ff_hot iload=1e-05 vdd=3.3 | 1.927e-06 | 0.14079 | met on the schematic |
| lowest output with the linear branch held off by its test pin | at least 0.74 | 0.77453 | V | ss_cold iload=1e-05 vdd=3.3 | 0.77453 | 0.80507 | met on the schematic |
| phase margin of the linear loop with the divider stopped | at least 45 | 55.631 | deg | ff_hot iload=1e-06 vdd=3.6 | 55.631 | 82.9 | met on the schematic |
| overshoot of the oscillator control after a small load step, linear branch held off | at most 30 | 416.39 | % | ff_hot | 1.8111 | 416.39 | missed on the schematic |
| from enable to the third full-swing phase edge at the lowest control current | at most 20 | 6.239 | us | ss_cold | 1.5325 | 6.239 | met on the schematic |
| input at which the divider is enabled, rising | at most 1.78 | 1.7268 | V | ff_hot | 1.6953 | 1.7268 | met on the schematic |
| input at which the divider is disabled, falling | at least 1.55 | 1.6184 | V | tt | 1.6184 | 1.6211 | met on the schematic |
| input at which divide-by-three is selected, rising | at most 3.1 | 2.9869 | V | ff_hot | 2.9322 | 2.9869 | met on the schematic |
| input at which divide-by-two is selected again, falling | at least 2.7 | 2.8263 | V | tt | 2.8263 | 2.8314 | met on the schematic |
| enable_rise_mismatch | at most 1.78 | 1.7334 | V | tt sample 25 | 1.6823 | 1.7334 | met on the schematic |
| enable_fall_mismatch | at least 1.55 | 1.5892 | V | tt sample 10 | 1.5892 | 1.6469 | met on the schematic |
| ratio_rise_mismatch | at most 3.1 | 3.0136 | V | tt sample 12 | 2.9247 | 3.0136 | met on the schematic |
| ratio_fall_mismatch | at least 2.7 | 2.787 | V | tt sample 3 | 2.787 | 2.8858 | met on the schematic |
| input offset of the oscillator control amplifier | at least -5, at most 5 | 1.1994 | mV | ss_cold | 0.18774 | 1.1994 | met on the schematic |
| input offset of the linear-branch amplifier | at least -5, at most 5 | -1.1108 | mV | ff_hot | -1.1108 | -0.15383 | met on the schematic |
| frequency_ota_offset_mismatch | at least -5, at most 5 | 5.0247 | mV | tt sample 14 | -3.3401 | 5.0247 | missed on the schematic |
| linear_ota_offset_mismatch | at least -5, at most 5 | 13.586 | mV | tt sample 17 | -10.425 | 13.586 | missed on the schematic |
| model efficiency less transistor efficiency, in points, 3.3 V in, 10 uA load | at most 3 |  | points |  |  |  | not measured |
| efficiency at 2 uA load from the model | at least 30 |  | % |  |  |  | not measured (stretch) |
| failed checks of the self-checking bench around the model | at most 0 |  |  |  |  |  | not measured |
| outputs unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| worst setup or hold slack at the slow corner | at least 0 |  | ns |  |  |  | not measured |
| worst setup or hold slack at the fast corner | at least 0 |  | ns |  |  |  | not measured |
| routing, DRC and antenna violations after the stock flow | at most 0 |  |  |  |  |  | not measured |
| highest output after the load steps from 1 to 10 uA in 5 us, in divide-by-two near the top of its range | at most 0.88 | 0.88153 | V | tt vdd=2.85 | 0.8353 | 0.88153 | missed on the schematic |
| linear-branch flag over the last 50 us of a 200 us start-up at 10 uA, with 5 mV offsets that lift the linear set point above the sag threshold | at most 0.3 | 1.2333e-07 | V | ss_cold iload=1e-05 vdd=3.3 | 2.0652e-08 | 1.2333e-07 | met on the schematic |
| average pass-device current over the same last 50 us: the divider, not the linear branch, carries the load | at most 0.5 | 0.3817 | uA | ss_cold iload=1e-05 vdd=3.3 | 0.17189 | 0.3817 | met on the schematic |

## Using it

Two commands set up and check a fresh clone:

    make sim     # simulates the regulator at typical, 3.3 V and 10 uA, and prints its output, ripple and efficiency
    make test    # builds every netlist, runs the project's own tests, then signoff on every configuration in signoff/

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
| cells/ | leaf cells, one xschem schematic each |
| spice/ | hand-written SPICE above the leaves, `luvran.spice` is the top |
| benches/ | ngspice testbenches and the Tcl that takes their figures |
| signoff/ | the signoff configuration, the copy of the specification's limits, the open items |
| doc/ | design review, design failures |
| tests/ | tests of the project's own measurements; inputs in tests/cases |
