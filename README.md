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
| exact codes at the ten code centres (`codes`, `codes_typical`) | 10 of 10 | circuit | 10 | 10 | 10 |
| wake-up | ≤ 2 us | circuit | 1.05 | 1.05 | 1.05 |
| power-down current on vdda | ≤ 200 nA at ff_hot | circuit | | | 1.88 |
| active power on vdda at 1 MS/s | ≤ 40 uW at tt | circuit | 14.6 | | |
| CM buffer phase margin | ≥ 45 deg | circuit | 69.2 | 70.8 | 65.5 |
| model codes equal to transistor codes | 10 of 10 | model and circuit | 10 | 10 | 10 |
| DNL over a 4,096-point ramp, worst of 20 samples | ≤ 0.25 LSB | model | 0.109 | 0.105 | 0.120 |
| INL beside it, worst of 20 samples (no row) | | model | 0.096 | 0.102 | 0.125 |
| logic bench failures | 0 | logic | 0 | | |
| outputs unknown after reset | 0 | logic | 0 | | |
| worst slack, slow and fast corners, 5 % derate | ≥ 0 ns | logic | 0.111 | | |
| violations after detailed routing | 0 | logic | 0 | | |
| VCM error at the first sampling edge (project row) | ±20 mV | circuit | -2.4 | 2.4 | 0.0 |
| top-plate CM shift at the last decision (project row) | ±30 mV | circuit | -2.2 | -1.1 | -3.4 |
| tracking error after a full-scale step (project row) | ≤ 0.1 mV | circuit | 0.002 | 0.018 | 0.002 |
| DAC settling error 50 ns after a move (project row) | ≤ 0.2 mV | circuit | 0.042 | 0.038 | 0.048 |
| code change with trim_p = 8 at code 17 (project row) | ≤ -1 | circuit | -1 | -1 | -2 |
| code change with trim_n = 8 at code 14 (project row) | ≥ 1 | circuit | 1 | 1 | 2 |
| the same on the model (project rows) | ≤ -1, ≥ 1 | model | -1, 1 | -1, 1 | -2, 1 |
| exact codes at a 0.05 ns maximum step (project row) | 3 of 3 | circuit | 3 | 3 | 3 |
| spread of the 8-unit top-plate step (project row) | ≤ 2 % | circuit | 1.37 | 1.26 | 1.50 |
| DNL at tt without mismatch (project row) | ≤ 0.25 LSB | model | 0.099 | | |
| exact codes 0, 31 and 3 on the delivered netlist `spice/joisar.spice` (project row) | 3 of 3 | circuit and gate netlist | 3 | | |
| exact codes 26, 20 and 13 on the delivered netlist (project row) | 3 of 3 | circuit and gate netlist | 3 | | |
| vddd current of the delivered netlist in power-down, clock running (no row, `make side-runs`) | | circuit and gate netlist | | | 13,072 nA |
| LSB measured in the convert bench (no row) | 8 mV | circuit | 7.97 | 8.01 | 7.93 |
| trim search residual, worst of 5 samples (project row `cal_residual`) | ≤ 1.5 mV | circuit | 0.44 | 0.56 | 0.69 |
| the same, worst of 20 samples outside CI (`make cal-samples`) | ≤ 1.5 mV | circuit | 0.94 | 0.69 | 1.44 |
| trim search residual at tt without mismatch (project row) | ≤ 1.5 mV | circuit | 0.062 | | |
| plates' difference at the search's first comparison (project row) | ≤ 0.1 mV | circuit | | 0.005 | |
| search length from the first edge after release (project row) | ≤ 64 cycles | circuit and logic | 34 | | |
| search code with 128 mV against 0 mV at the hold (project row) | 0 codes | circuit | 0 | 0 | 0 |
| model's noiseless search code against the transistors' (project row) | ≤ 1 code | model and circuit | 0 | 0 | 0 |
| worst residual of 1,000 searches with noise, worst of 20 samples (project row) | ≤ 1.5 mV | model | 1.12 | 0.96 | 1.38 |

The drawn comparator passes its own configuration, `signoff/joisar_comparator.toml`:
no DRC error in the kit's KLayout deck or Magic's full rules, an LVS match, a
capacitance-only extraction, 1,615 um² and 253 fF of extracted wiring.

Every figure above comes from one `.ci/run` on a clean clone on 2026-12-22,
which ran `signoff run` whole on both configurations, except the two rows
marked as outside CI, which name their own runs. The comparator is
simulated from its extracted layout (capacitance only) in every row, so the
offset, trim, noise and decision-time rows are on the extracted layout, as
the specification asks. The bootstrap switches, the DAC halves and the CM
generator are not drawn yet. They are simulated from their schematics with
junction areas from the kit's symbols and estimated wire loads on the top
plates and VCM, so the whole-circuit rows mix the extracted comparator with
those schematics. The noise figure is an estimate from `.noise`, because
ngspice has no periodic noise analysis and its devices are silent in
transient. The model's parameters come from block simulations in the same
run, at the same corner and mismatch sample. Both configurations end in
SIGNOFF PASS, and `signoff/pending` lists no open row, only the two leaves
still to be drawn.

Five planted faults are caught in that run: group 1 of the DAC's N half on
the P half's controls (`codes_typical`), a unit of the DAC drawn on the
wrong group, which moves the model's DNL to 2 LSB (`model_dnl_typical`), a
trim unit on the wrong node in the comparator's layout (LVS), a SAR bit
stored one cycle late (`logic_bench`), and the search's trial code put on
the bank of the other sign (`cal_residual_typical`).

The last clean-clone `.ci/run` took 1,098 s on eight cores, within the aim
of 30 minutes: the `spec` check of `signoff/joisar.toml` took 898 s and
its planted faults 93 s; the two runs before it took 1,226 and 1,145 s. In
the 1,226 s run the longest were the two macro decks (484 s each at tt),
the `agree` and `fine_step` decks (about 215 s a corner), the 17 `cal`
runs (88 to 118 s each) and the 60 `model` runs (26 to 36 s each). Nearly
the same sources had taken 2,589 and 2,704 s on an earlier machine of the
same kind whose runs were each about 2.4 times as slow (Design failures,
"CI over its half-hour aim").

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
| `make -j4 test` | what CI runs: the views and the unit tests of the measurement scripts side by side, then `signoff run` on every configuration in `signoff/`, side by side |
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
