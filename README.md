# joisar

joisar is a 5-bit differential SAR ADC hard macro for SKY130. It digitises the
envelope-detector output of a 915 MHz super-regenerative wake-up receiver once
per quench cycle, at 1 MS/s from a 10 MHz clock. Its main figure is the
comparator offset left after trim, at most 1.5 mV against an 8 mV LSB,
because the receiver sums soft decisions and offset does not average out of
that sum. Two 4-bit NMOS capacitor banks on the comparator's precharged nodes
trim the offset in steps of about 1 mV, and their codes are pins.

The input is ±128 mV differential about 0.9 V. It is sampled on the top
plates of two binary capacitor DACs by bootstrapped NMOS switches. The DACs
use Vcm-based switching with NMOS bottom-plate switches, and the references
and VCM are centred near 0.4 V, so that every switch keeps its gate drive at
1.62 V and -20 C. A double-tail latch comparator with a NOR set-reset latch
decides each bit, and a synthesisable SystemVerilog state machine runs the
conversion. A `cal` request runs a foreground trim search on the shorted
top plates and returns the trim code on `data`, which the chip then drives
on the trim pins. The datasheet is `doc/datasheet.rst`.

```
                      vrefp  vrefn         pd
                        |      |           |
                   +----+------+-----------+----+
                   |         joisar_cmgen       |
                   +--------------+-------------+
                                  | vcm
             +--------------+     |     +--------------+
 vinp --10k--| bootstrap P  |--+  |  +--| bootstrap N  |--10k-- vinn
             +--------------+  |  |  |  +--------------+
                          top_p|  |  |top_n
                   +-----------+--+--+-----------+
                   | joisar_cdac P | joisar_cdac N|  <-- up[3:0], dn[3:0]
                   +-----------+-----+-----------+
                               |     |
                       +-------+-----+-------+
      bank_p, half_p ->|  joisar_comparator  |<- bank_n, half_n
                       +----------+----------+
                          comp_p  |  comp_n
                       +----------+----------+
    clk, start, cal -->|     joisar_sar      |---> data[4:0], valid,
    pd, trim_p[3:0] -->|   with joisar_cal   |     cal_busy
    trim_n[3:0] ------>|                     |
                       +---------------------+
```

A third bootstrapped switch, driven by the logic's `cal_short`, joins
`top_p` and `top_n` during a search. The logic drives the comparator's
banks from the trim pins, or from the search's trial code while
`cal_busy` is high.

## Results

The view column says what each figure is simulated on: `extracted` is a
drawn block from its extracted layout, with its next stage as the load
(the comparator alone; the DAC half with the comparator; the switch with
its DAC half and the comparator); `circuit` is the whole circuit or a block
in it, with the comparator, the DAC halves and the switches extracted and
the CM generator as its schematic; `model` is the real-number model on
parameters from block simulations of the same kind; `logic` is the RTL in
Icarus or its gate netlist from the flow.

| row | limit | view | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| residual offset after trim, worst of 20 samples | ≤ 1.5 mV | extracted | 0.68 | 0.55 | 0.70 |
| pre-trim offset sigma, 20 samples | ≤ 3 mV | extracted | 2.07 | 2.10 | 2.14 |
| trim range, smallest of 20 samples | ≥ 12 mV | extracted | 19.55 | 15.60 | 23.77 |
| trim headroom, smallest of 20 samples | ≥ 0 mV | extracted | 15.15 | 11.25 | 19.27 |
| comparator noise, estimate from .noise | ≤ 0.6 mV rms (stretch 0.4) | extracted | 0.27 | 0.22 | 0.34 |
| decision time at 1 mV (stretch) | ≤ 5 ns at ss_cold | extracted | | 4.21 | |
| DNL of one DAC half's own transfer, worst of 20 samples (`cdac_dnl`) | ≤ 0.25 LSB | extracted | 0.0089 | 0.0091 | 0.0091 |
| tracking error after a full-scale step (`tracking`, in both `joisar_bootstrap.toml` and `joisar.toml`) | ≤ 0.1 mV | extracted | 0.002 | 0.021 | 0.003 |
| exact codes at the ten code centres (`codes`, `codes_typical`) | 10 of 10 | circuit | 10 | 10 | 10 |
| wake-up | ≤ 2 us | circuit | 1.05 | 1.05 | 1.05 |
| power-down current on vdda | ≤ 200 nA at ff_hot | circuit | | | 1.89 |
| active power on vdda at 1 MS/s | ≤ 40 uW at tt | circuit | 15.1 | | |
| CM buffer phase margin | ≥ 45 deg | circuit | 69.6 | 71.2 | 66.0 |
| model codes equal to transistor codes | 10 of 10 | model and circuit | 10 | 10 | 10 |
| DNL over a 4,096-point ramp, worst of 20 samples | ≤ 0.25 LSB | model | 0.054 | 0.044 | 0.074 |
| INL beside it, worst of 20 samples (no row) | | model | 0.059 | 0.046 | 0.074 |
| logic bench failures | 0 | logic | 0 | | |
| outputs unknown after reset | 0 | logic | 0 | | |
| worst slack, slow and fast corners, 5 % derate | ≥ 0 ns | logic | 0.111 | | |
| violations after detailed routing | 0 | logic | 0 | | |
| model's transitions 0\|1, 14\|15, 15\|16, 16\|17 and 30\|31 against the transistors' (project row) | ≤ 0.3 mV | model and circuit | 0.037 | | |
| VCM error at the first sampling edge (project row) | ±20 mV | circuit | -2.4 | 3.5 | -0.4 |
| top-plate CM shift at the last decision (project row) | ±30 mV | circuit | -2.1 | -1.0 | -3.3 |
| DAC settling error 50 ns after a move (project row) | ≤ 0.2 mV | circuit | 0.041 | 0.037 | 0.047 |
| code change with trim_p = 8 at code 17 (project row) | ≤ -1 | circuit | -1 | -1 | -2 |
| code change with trim_n = 8 at code 14 (project row) | ≥ 1 | circuit | 1 | 1 | 2 |
| the same on the model (project rows) | ≤ -1, ≥ 1 | model | -1, 1 | -1, 1 | -2, 1 |
| exact codes at a 0.05 ns maximum step (project row) | 3 of 3 | circuit | 3 | 3 | 3 |
| spread of the 8-unit top-plate step (project row) | ≤ 2 % | circuit | 1.35 | 1.25 | 1.47 |
| DNL at tt without mismatch (project row) | ≤ 0.25 LSB | model | 0.045 | | |
| exact codes 0, 31 and 3 on the delivered netlist `spice/joisar.spice` (project row) | 3 of 3 | circuit and gate netlist | 3 | | |
| exact codes 26, 20 and 13 on the delivered netlist (project row) | 3 of 3 | circuit and gate netlist | 3 | | |
| vddd current of the delivered netlist in power-down, clock running (no row, `make side-runs` on 2026-12-22, comparator extracted and the other blocks schematic) | | circuit and gate netlist | | | 13,072 nA |
| LSB measured in the convert bench (no row) | 8 mV | circuit | 7.94 | 7.98 | 7.90 |
| trim search residual, worst of 5 samples (project row `cal_residual`) | ≤ 1.5 mV | circuit | 0.56 | 0.44 | 1.44 |
| the same, worst of 20 samples outside CI (`make cal-samples`, 2026-12-23, a miss at ff_hot) | ≤ 1.5 mV | circuit | 1.06 | 0.81 | 1.69 |
| trim search residual at tt without mismatch (project row) | ≤ 1.5 mV | circuit | 0.062 | | |
| plates' difference at the search's first comparison (project row) | ≤ 0.1 mV | circuit | | 0.005 | |
| search length from the first edge after release (project row) | ≤ 64 cycles | circuit and logic | 34 | | |
| search code with 128 mV against 0 mV at the hold (project row) | 0 codes | circuit | 0 | 0 | 0 |
| model's noiseless search code against the transistors' (project row) | ≤ 1 code | model and circuit | 0 | 0 | 0 |
| worst residual of 1,000 searches with noise, worst of 20 samples (project row) | ≤ 1.5 mV | model | 0.99 | 1.02 | 1.43 |

Each drawn leaf passes its own configuration: no DRC error in the kit's
KLayout deck or Magic's full rules, an LVS match and a capacitance-only
extraction. The comparator (`signoff/joisar_comparator.toml`) is 1,615 um²
with 253 fF of extracted wiring, the DAC half (`signoff/joisar_cdac.toml`)
3,184 um² with 191.5 fF, and the sampling switch
(`signoff/joisar_bootstrap.toml`) 274 um² with 40.6 fF. The DAC half's
array puts 10.3 fF of its top plate on ground and couples it to each group
in the group's proportion within 1.5 %.

Every figure above comes from one `.ci/run` on a clean clone on 2026-12-23
(commit bfbc476), which ran `signoff run` whole on all four
configurations, except the rows that name their own runs. The comparator,
the DAC halves and the sampling switches, the top-plate short among them,
are simulated from their extracted layouts (capacitance only) in every
row. The CM generator is not drawn yet and is simulated from its
schematic, with junction areas from the kit's symbols, and the wiring
between the blocks is an estimate in `spice/joisar_core.spice` (5 fF on
each top plate, 15 fF on VCM). signoff labels the whole-circuit rows "met
on the schematic" for that one schematic. The noise figure is an estimate
from `.noise`, because ngspice has no periodic noise analysis and its
devices are silent in transient. The model's parameters come from block
simulations in the same run, at the same corner and mismatch sample. All
four configurations end in SIGNOFF PASS. `signoff/pending` lists no open
row of a configuration; it holds the miss of the 20-sample trim search
outside CI (below) and the CM generator, the core and the macro, still to
be drawn.

The trim search has the least margin. With the drawn short the shorted
plates sit 17 to 21 mV below a conversion's common mode, against 14 to
16 mV on the schematic, and the worst of 5 transistor samples at ff_hot is
1.44 mV against 0.69 mV on the schematic views; the model's worst over
20,000 searches at ff_hot is 1.43 mV. Both still meet 1.5 mV, but over 20
samples outside CI (`make cal-samples` on 2026-12-23) ff_hot sample 18
leaves 1.69 mV, a miss that stands in `signoff/pending`.

Seven planted faults are caught in that run: group 1 of the DAC's N half
on the P half's controls (`codes_typical`), a unit of the drawn DAC on the
wrong group's bottom plate, which moves the model's DNL to 2.02 LSB
(`model_dnl_typical`) and which the DAC's LVS refuses, the same slip in the
DAC's schematic (LVS), a trim unit on the wrong node in the comparator's
layout (LVS), a SAR bit stored one cycle late (`logic_bench`), and the
search's trial code put on the bank of the other sign
(`cal_residual_typical`).

That clean-clone `.ci/run` took 1,511 s on eight cores, within the aim of
30 minutes. The `spec` check of `signoff/joisar.toml` took 1,255 s and its
planted faults 108 s, while the DAC half's configuration took 463 s and the
switch's 256 s beside it. The longest runs were the three `agree` runs
(about 570 s each), the two macro decks (about 490 s), the `convert` runs
(about 300 s a corner), `fine_step` and `transitions` (about 245 s), the
17 `cal` runs (110 to 140 s), the 60 `cdac` runs (about 58 s) and the 61
`model` runs (about 35 s). The first clean-clone run with the drawn leaves took 2,105 s
(Design failures, "CI over its half-hour aim with the drawn leaves").

The model, `model/joisar.sv`, runs in Icarus Verilog and in Verilator with
`--timing`, and both give the same codes from one seed. Its use is in the
datasheet.

## Tools

The project needs these tools on the path: `signoff` (the sign-off tool),
ngspice 45 with its XSPICE code models and `ivlng` for d_cosim, xschem,
Magic, Netgen and KLayout (with its Python module in `$PYTHON_EXE` for `make
layout-plot`), Icarus Verilog 13, Verilator 5, Yosys with `read_slang` and
OpenROAD, GNU make and Python 3 with pytest (and matplotlib for `make
plots`, which redraws the datasheet's plots from the last whole run);
`.ci/run` installs both from `requirements.txt`. The SKY130 kit must be
under `$PDK_ROOT` (default `/opt/pdk`) and OpenROAD-flow-scripts under
`$FLOW_HOME` (default `/opt/orfs/flow`).

`signoff` judges what the project builds against the specification's limits
in `signoff/joisar.limits.toml` and, for each drawn leaf, its own
`signoff/CELL.limits.toml`. Its last line is the verdict, and
only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing
item is on the list of open items, `signoff/pending`, which also names the
parts not built yet.

## Commands

| command | what it does |
| --- | --- |
| `make` | builds every view from source (xschem netlists, the drawn leaves' GDS from Magic, the compiled logic, the gate netlist from the flow) and runs the typical whole-circuit conversion, printing its codes |
| `make -j4 test` | what CI runs: the unit tests of the measurement scripts beside the views, and `signoff run` on every configuration in `signoff/` side by side, the leaves' configurations while the flow runs and `joisar.toml` after it |
| `make layout` | draws the comparator, the DAC half and the sampling switch with the scripts in `layout/` into `build/layout/` |
| `make flow` | runs `flow/run.sh`, the stock OpenROAD flow on `joisar_sar`, into `build/flow/` and writes its gate netlist as SPICE |
| `make layout-plot` | redraws the three layout PNGs in `doc/` from those GDS files |
| `make crossings` | runs the block benches and `convert` at the crossings of the corners (outside CI, about 40 minutes) |
| `make cal-samples` | runs the `cal` deck over 20 mismatch samples at each corner (outside CI) |
| `make side-runs` | runs the benches with no row: the top-plate short's load and leakage at each corner, and the delivered netlist's supply currents in power-down at ff_hot (outside CI) |
| `make wake-phases` | runs the `wake` deck with the first `start` at each of five phases after release, at each corner (outside CI) |

## Layout of the repository

| folder | contents |
| --- | --- |
| `xschem/` | leaf schematics and the xschemrc |
| `spice/` | `joisar_core.spice`, the analog core; `joisar.spice`, the macro with the gate netlist `joisar_sar.spice` (written by `flow/netlist_spice.py`) |
| `model/` | `joisar.sv`, the real-number model |
| `flow/` | `run.sh`, the OpenROAD configuration and SDC of `joisar_sar`, and `netlist_spice.py` |
| `layout/` | `joisar_comparator.tcl`, `joisar_cdac.tcl` and `joisar_bootstrap.tcl`, the Magic scripts that draw the leaves, and `wiring.tcl`, the track and stub procedures they share |
| `rtl/` | `joisar_sar.sv`, the SAR control, and `joisar_cal.sv`, its trim search |
| `benches/` | ngspice decks and the measurement scripts of the command benches |
| `signoff/` | `joisar.toml` and one configuration for each drawn leaf (`joisar_comparator.toml`, `joisar_cdac.toml`, `joisar_bootstrap.toml`), with their locked limits files, `pending` |
| `tests/` | tests of the measurement scripts, `cases/` with their inputs and the model's parameter files, `faults/` with the planted faults |
| `doc/` | datasheet, design review, design failures |
