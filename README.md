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

RESULTS_TABLE

## Using it

Two commands set up and check a fresh clone:

    make sim     # simulates the regulator at typical, 3.3 V and 10 uA, and prints its output, ripple and efficiency
    make test    # builds every netlist and runs signoff on every configuration in signoff/, then the project's own tests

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
