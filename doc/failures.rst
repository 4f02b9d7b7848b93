Design failures
===============

Each entry is a failure met while the design was built, with its cause and
its fix. Figures name the run that showed them. All runs are on the
schematic.

VCM off by 41 mV at the first sampling edge after power-down
-------------------------------------------------------------

``signoff sim signoff/joisar.toml wake --corner tt`` printed
``vcm_error_mv = 41.2`` against the project row's ±20 mV, although the
first code was right.

- Cause: the top plates float while ``pd`` is high and leakage takes them
  towards ``vssa``. Tracking began only once the synchronised reset had
  released, two clock edges after ``pd`` fell, and the 0.5 V step of the top
  plates then kicked VCM through the DAC capacitors 200 ns before the first
  sampling edge. VCM recovers through the buffer's isolation resistor with a
  time constant near 45 ns and was not back in time.
- Fix: ``sample`` is cleared by ``pd`` itself and set on the first rising
  clock edge after release, ahead of the synchronised reset, so the kick
  comes 200 ns earlier. The ``wake`` runs then gave -2.3 mV at tt, 2.8 mV
  at ss_cold and 0.7 mV at ff_hot.

CM buffer too slow to wake
--------------------------

A class-A flipped voltage follower sources only its bias current (about
0.75 uA), which charges the 1 pF decoupling and 2 pF of bottom plates from
0 V in several microseconds, against 0.35 us.

- Cause: the buffer's sourcing current is its bias, and the bias node itself
  starts from the power-down state.
- Fix: a plain follower beside the FVF (``M_boost``) charges VCM, and two
  small MIM capacitors from ``pd`` and its inverse kick the bias and
  level-shift nodes close to their operating points as ``pd`` falls.
  The ``cmgen`` runs of the whole ``signoff run`` then gave
  ``vcm_ready_us`` of 0.18, 0.30 and 0.22 at tt, ss_cold and ff_hot, with
  both DAC halves as load.

PMOS leakage in power-down
--------------------------

A minimum-length pfet_01v8 leaks about 57 nA per um at ff and 85 C, so a
single idle comparator or driver PMOS would have spent a large part of the
200 nA budget.

- Cause: short-channel leakage of the kit's standard PMOS at the fast hot
  corner.
- Fix: every PMOS that is off with the supply across it in power-down has
  L = 0.25 um or more, which leaks about 2 pA per um there.

Comparator hysteresis through the NOR latch
-------------------------------------------

With the NOR set-reset latch driven straight from the second-stage nodes,
the stored state of the latch loaded those nodes unequally and added about
1.2 mV of offset at ff_hot that depended on the previous decision.

- Cause: the latch's input gates sat on the regenerating nodes, so the
  previous decision set their load.
- Fix: two inverters on each side between the second stage and the NOR
  latch, so the latch's load no longer sits on the regenerating nodes.

Open gates in the first drawn comparator
----------------------------------------

The first extraction of the drawn comparator (``signoff extract`` on its own
configuration) found 61 NMOS groups against 33 in the schematic and 119 nets
against 37, because most gate stubs ended beside their gate contacts.

- Cause: the kit's MOS generator centres the bounding box of a device on its
  origin. With a gate contact on one side only, the gate sits 0.155 um
  (NMOS) or 0.1775 um (PMOS) off the origin. Two fingers shorter than
  0.26 um also get their gate contacts on alternate sides, so one finger of
  M6 and of M3 had no contact facing the gate channel.
- Fix: every device is placed half the contact overhang off its gate
  centre, and M6 and M3 are drawn as two single-finger halves, one each side
  of the axis. The extraction then matched the schematic.

Logic highs below vdda leave DAC drivers and the sampling inverter on
---------------------------------------------------------------------

With ``vddd`` at 1.62 V and ``vdda`` at 1.98 V,
``signoff sim build/crossings/joisar_crossings.toml power --corner
ff_hot_vddd_low`` gave 38.5 uW on ``vdda`` (sampling switches 8.5 uW, DAC
drivers 16.3 uW).

- Cause: the PMOS of the ``sample`` inverter in the bootstrap and of the
  DAC control inverters and NOR gates had L = 0.15 um and sit on ``vdda``,
  while their gates are driven by logic highs from ``vddd``. An operating
  point of one such device at ff and 85 C gave about 3.5 uA per um with its
  gate 0.36 V below its source, so it fights the NMOS that holds its output
  low.
- Fix: these PMOS have L = 0.25 um, which conducts about 8 nA per um in the
  same state, and are 1.65 times as wide so their edges keep the same
  slope. The same run then gave 14.4 uW (switches 0.25 uW, DAC drivers
  0.42 uW), and the ``power``, ``convert``, ``dac`` and ``sampling`` runs
  at tt still met their rows.

Trim range short at ss_cold once the comparator was extracted
--------------------------------------------------------------

``signoff sim signoff/joisar.toml trim --corner ss_cold``, the first run on
the extracted comparator, gave a smallest bank reach of 11.35 mV over its 20
samples, against the 12 mV row. The schematic had given 13.7 mV.

- Cause: the drawn Di wiring carries about 14.5 fF on each node, where the
  schematic had held a 3 fF estimate. The step of a trim unit falls with
  the total capacitance of its node, to 0.79 mV at ss_cold.
- Fix: the trim units are 0.3 um long in place of 0.22 um, in the schematic
  and the layout. The width stays at 0.42 um, so the overlap capacitance
  that a unit adds in both states does not grow. With the same wiring the
  ss_cold run gave 16.0 mV and a step of 1.07 to 1.11 mV, and ff_hot a
  step of 1.64 to 1.68 mV.

Clock and tail coupling gave the drawn comparator a systematic offset
---------------------------------------------------------------------

With mismatch switched off, the trip-point search of the trim bench on the
extracted comparator (``signoff extract signoff/joisar_comparator.toml``)
tripped at -3.95 mV at tt, while 20 mismatch samples of the schematic
averaged about +0.1 mV.

- Cause: the Di risers stood over the drains of the clock buffer, di_p over
  ``clkb`` and di_n over ``clki``, which swing in opposite directions at the
  start of evaluation. The buffer was not mirrored (``clk`` to ``clkb`` on
  the left, ``clkb`` to ``clki`` on the right), so lp and ln also sat beside
  different clock nets, and the track order under the input pair put di_p
  nearer to ``tail`` than di_n.
- Fix: the clock buffer is drawn in mirrored halves with M20 on the axis,
  the Di risers stand over M4, M5 and the dummies, and the two Di tracks
  under the input pair swap levels on the axis, with the ``tail`` track
  below both. vssa shields lie on both sides of the lp and ln tracks and
  between the input gate tracks and the Di tracks.

The extracted couplings that differed between the halves, in fF:

=========================  ===========  ===========
coupling                   before       after
=========================  ===========  ===========
di_p, di_n to ``tail``     1.03, 0.64   0.91, 0.90
di_p, di_n to ``clkb``     0.74, 0.11   0.00, 0.01
di_p, di_n to ``clki``     0.07, 0.81   0.13, 0.13
lp, ln to ``clki``         1.67, 0.86   0.94, 0.94
lp, ln to ``clkb``         0.37, 0.10   0.37, 0.37
di_p to inn, di_n to inp   0.15, 0.24   0.03, 0.03
=========================  ===========  ===========

The same search then tripped at +0.05 mV at tt, near +0.04 mV at ss_cold
and +0.08 mV at ff_hot, and ``signoff run signoff/joisar_comparator.toml``
passed. The total wiring capacitance on di_p and di_n went from 14.6 and
14.2 fF to 14.8 and 14.7 fF, and a full trim bank moves the trip point by
20.3 mV at tt.

Timestep too small at a fine maximum step
------------------------------------------

A three-conversion copy of the ``convert`` deck, run with ``signoff sim``
with a 0.05 ns maximum step (``tran 0.05n 3.8u`` or ``tran 0.5n 3.8u 0
0.05n``), stopped at 1.8 us at tt and at ss_cold with "Timestep too small",
timestep 6.25e-23. The time is the start of a falling clock edge, in
tracking, where nothing else moves. The same deck ran through at 0.1 ns.

- Cause: the co-simulated logic tied its events to the simulator's time
  points. The adc_bridge turns a crossing into an event at the first time
  point after it, the bridge and d_cosim delays were their 1 ns defaults
  (a whole number of steps for any round step), and no device sat on the
  bridged pins, so nothing in the circuit responded to a logic edge. In a
  quiet stretch every time point then followed from breakpoints and the
  maximum step alone. From the end of the ``valid`` edge at 1752.275 ns the
  simulator took 954 steps of 0.05 ns, and rounding left the last one
  1.0e-19 s short of the clock breakpoint at 1.8 us. ngspice takes a
  breakpoint as reached only within 100 units in the last place of the
  time (about 2e-20 s there) or within its minimum step, 1e-11 of the
  maximum step (5e-22 s), so it stepped 1.0e-19 s. On a step that short
  the transistor charges differ by rounding noise only, Newton does not
  converge, and the step falls below the minimum. ngspice 45 takes its
  minimum step from the maximum step and ignored ``.options delmin`` and
  ``minbreak`` here. With pin stages but 1 ns delays, a 0.02 ns run failed
  the same way at 1.052 us, on a logic event that fell within one unit in
  the last place of a time point 2 ns (100 steps) after the one at which
  its clock edge was seen.
- Fix: the logic's delay moved from the event domain into the circuit.
  The bridges and d_cosim delay by 1 ps, less than any step, and every
  logic output is driven through two inverters of kit devices and every
  logic input loads its net with one, as the cells of the gate netlist
  will. A logic edge is now a transient whose time points follow the
  truncation error, and no event lands a whole number of steps after the
  time point that raised it.
- Run: ``signoff sim signoff/joisar.toml fine_step --corner tt``, and the
  same at ss_cold and ff_hot, ran three conversions at 0.05 ns and gave
  ``codes_exact = 3`` at each corner (comparator from its extracted
  layout, the other blocks from their schematics). Copies of that deck at
  0.01, 0.02, 0.025, 0.04 and 0.1 ns gave 3 of 3 at tt on the schematics,
  where the copy with bare bridges still stopped at 1.8 us at tt and
  ss_cold. The ``convert``, ``wake``, ``pd`` and ``power`` runs still met
  their rows. The ``fine_step`` row holds the 0.05 ns run.

Slow decision on the drawn comparator
-------------------------------------

``signoff sim signoff/joisar.toml decision --corner ss_cold`` gave a
decision time of 8.41 ns on the extracted comparator against 4.08 ns with
``--schematic``, so the stretch row of 5 ns was missed. The decision deck
with extra measures on the inner nodes put the loss in two places. The
latch took 2.7 ns from ln leaving ground to lp reaching 0.81 V (1.1 ns on
the schematic), and the buffers and NOR latch took 2.7 ns from there to
outp (0.9 ns).

- Cause: the drawn routing adds 12 to 16 fF of wire to lp, ln, outp and
  outn, and about 6 fF to lpb, lnb, setp and setn, because the
  cross-coupled nets of the latch and of the NOR latch cross the axis in
  C2. After Di falls, lp and ln rise together and stall near 0.4 V, where
  only M7 and M8 drive the regeneration, with little gate overdrive at
  ss_cold. The extra load stretched that stall, and the minimum-size
  buffers and NOR latch drove several times their own gate load. Wider M9
  and M10 made the decision slower, because they pull lp and ln down during
  the common-mode rise.
- Fix: M7 and M8 keep their gate area, and so about their mismatch, with
  2.25 times the W/L. The latch tail and the clock inverter that drives it
  are wider, and the buffers and the NOR latch are sized for their wire
  load. M9 and M10 stay at W = 1 um. In the layout M7 and M8 have two
  fingers, and M9 moves in by half a finger pitch so that its gate stub
  meets one of M7.

=====================  ==================  ==================
devices                before W / L (um)   after W / L (um)
=====================  ==================  ==================
M7, M8                 4 / 0.6             6 / 0.4, 2 fingers
M6                     3 / 0.25            6 / 0.25
M20                    0.42 / 0.15         1 / 0.15
M13, M15               0.42 / 0.15         1 / 0.15
M14, M16               0.42 / 0.25         0.84 / 0.25
M17, M19               0.42 / 0.15         0.84 / 0.15
M18, M24               0.84 / 0.25         2 / 0.25
M30, M31, M34, M35     0.84 / 0.25         2.5 / 0.25
M32, M33, M36, M37     0.42 / 0.15         1 / 0.15
=====================  ==================  ==================

Runs at ss_cold on the extracted layout, before and after:

==================================  ==========  ==========
figure                              before      after
==================================  ==========  ==========
decision time                       8.44 ns     4.20 ns
lp at 0.81 V after the clock        5.75 ns     3.07 ns
comparator power (decision bench)   4.70 uW     6.00 uW
input noise estimate                0.394 mV    0.221 mV
trim range, smallest of 20          16.0 mV     15.7 mV
==================================  ==========  ==========

The decision time, the power and the lp crossing come from the decision
deck (a rerun of the old layout gave 8.44 ns), the noise from ``signoff sim
signoff/joisar.toml noise --corner ss_cold`` and the trim range from
``signoff sim signoff/joisar.toml trim --corner ss_cold -j 2``, which after
the change also gave a worst residual offset of 0.48 mV and a pre-trim
sigma of 2.33 mV. With the new sizes the schematic decides in 2.39 ns at
ss_cold, and the extracted layout in 2.99 ns at tt and 2.49 ns at ff_hot,
with ``held_through_precharge = 1`` at all three corners. The wiring on lp
and ln went from 15.5 to 16.3 fF, the couplings of di_p and di_n and of lp
and ln still agree between the halves within 0.05 fF, and the trip point
with mismatch switched off stays at +0.05 mV at tt. ``signoff run
signoff/joisar_comparator.toml`` passed, with a worst noise estimate of
0.34 mV at ff_hot.

Top-plate step taken without the comparator running
----------------------------------------------------

The first capacitance deck for the model moved the 8-unit group with the
comparator's clock held low from the start. It gave a differential step of
63.85 mV at tt, while ``convert`` measured 63.32 mV at code 17 and 31.63 mV
(not half of 63.85) for the 4-unit group.

- Cause: once the comparator has evaluated, its input pair in precharge
  holds about 1 % more capacitance on each top plate than before the first
  clock. Each evaluation also kicks the top plates by an amount that grows
  with the differential voltage (0.6 mV at 120 mV over a whole clock cycle
  at tt), which is most of the step spread that ``convert`` prints.
- Fix: the deck moves the group on the falling edge that ends a second
  evaluation, as in a conversion, and takes the parasitic from that move
  less the kick of the cycle before. The kick is measured at ten levels in
  cycles of its own and the model applies it at each evaluation. The deck
  then gave 63.30 mV at tt. The model's first step still falls 0.3 to
  0.5 mV short of the transistors' at full scale at tt, because the kick's
  recovery during precharge depends on where the DAC has moved the plates.

Group capacitances off by 4 % at ss_cold
----------------------------------------

``signoff sim signoff/joisar.toml model --corner ss_cold`` gave the 8-unit
group 561 fF on the P side against 538 fF on the N side, and the parasitic
spread from 35 to 56 fF over the 20 samples, while ff_hot agreed to 0.7 %.

- Cause: the charge of each move was read 190 ns after it, and the leakage
  through the input source was taken from slopes just before and after.
  Through the 10 kohm source and the switch at ss_cold the top plate settles
  with a time constant near 45 ns, so part of the charge was still flowing
  and the slopes carried the last move's tail.
- Fix: each group now moves up and back with 400 ns on each edge, and the
  charge of the two edges is subtracted, which cancels a steady leakage
  without any slope. The P and N groups then agreed to 0.3 % and the
  parasitic spread fell to 44 to 50 fF at ss_cold.

Noise deck with mismatch decided the wrong way
----------------------------------------------

In 6 of 20 mismatch samples at tt the noise deck, run with the sample's
mismatch, either stopped on a failed measure or printed 0 mV.

- Cause: the deck's transient holds a 1 mV overdrive and expects the latch
  to resolve one way. ngspice draws mismatch in the order that each deck
  sets out its devices, so the comparator in the noise deck is not the one
  that the offset search measured, and its offset can exceed 1 mV.
- Fix: the model's noise is taken without mismatch, as the noise row is,
  and a figure that is not positive stops the bench.

Icarus and Verilator gave different codes from one seed
-------------------------------------------------------

The model gave 141 of 4,096 ramp codes differently in the two simulators
with the same noise seed.

- Cause: in Icarus ``comp_clk`` goes from 0 to x on the first clock edge,
  before power-down has reset the logic, and the model counted that as an
  evaluation and drew a noise sample. Verilator, with two states, did not,
  so every later draw was shifted by one.
- Fix: the model evaluates only on a clean rise to 1. Both simulators then
  gave the same 4,096 codes, and ``tests/test_model.py`` keeps that check.

Code 3 read as 2 on the delivered netlist
-----------------------------------------

``signoff sim signoff/joisar.toml macro --corner tt``, the first run on
``spice/joisar.spice`` with the gate netlist from the flow, gave code 2 for
the centre of code 3 when it followed a code-31 conversion. The same
sequence with the RTL in d_cosim gave 3.

- Cause: when the comparator's clock rises its input pair kicks both top
  plates down by about 40 mV in common mode for a nanosecond. Each top
  plate's share of that kick depends on the on-resistance of the
  bottom-plate switches behind it, and an NMOS switch to ``vrefp`` has less
  gate drive and more body effect than one to ``vrefn``. Whenever the two
  halves sit on different references the common-mode kick becomes a
  differential one, up to 3.2 mV at 0.5 ns after the edge and 1.1 mV on
  average over the first 2 ns, while the comparator decides. The last
  decision of code 3 came at a residue of +3.4 mV, and 0.1 ns of timing
  between the two logic views settled it either way.
- Fix: the bottom-plate switches are twice as wide, and the ``vrefp`` and
  ``vcm`` switches are 1.25 and 1.12 times as wide as the ``vrefn`` switch,
  so that the three on-resistances match. In the same kick deck the
  differential kick that depends on the DAC state fell to about 0.1 mV on
  average, with peaks near 1 mV at 0.5 ns.

The delivered netlist still gave code 2 after that fix, and a sweep of the
input put its last decision's trip point at +4.1 mV, while the same
sequence with the RTL in d_cosim tripped at -0.1 mV.

- Cause: the simulator, not the circuit. At ngspice's default trtol of 7
  the time step grows through the comparator's first nanoseconds, and with
  the gate netlist's many edges the first stage's small difference was lost.
  The same run at a 0.1 ns maximum step, or with trtol = 1, gave code 3,
  and the same run ended 0.2 us earlier decided the other way.
- Fix: the ``macro`` deck sets trtol = 1 (and KLU, which takes a third off
  its run time). The datasheet gives the setting under Simulating the
  macro. The d_cosim decks keep the default. Their trip point in the same
  sweep, run at tt only, was the -0.1 mV above, and they were not rerun
  with trtol = 1.

Half-weight unit at 0.46 of a step
----------------------------------

The first half-weight units of the trim search were the bank units at the
kit's minimum length, 0.42/0.15 um, for half the gate area of a 0.42/0.30 um
unit. The ``trim`` runs on the extracted comparator gave a half unit's step
of about 0.46 of a bank step.

- Cause: the gate's fringe and overlap capacitance does not halve with the
  length, and the drawn unit's wiring to its node does not halve at all.
- Fix: the half units are 0.16 um long. The extracted ratio is then 0.494 to
  0.504 at the three corners (``half_p_step_mv`` and ``half_n_step_mv`` of
  the ``trim`` runs against the mean step).

Search input gone before the hold
---------------------------------

The first ``cal`` deck printed ``search_input_mv = 0`` at tt, so the short
was never tested against a full-scale difference.

- Cause: the deck set the input back to zero at 1000 ns, but the search
  holds on the ninth edge after release (1050 ns), because its tracking only
  counts from the fifth edge.
- Fix: the input stays at full scale until 1200 ns, after the hold, and the
  deck prints the input at the search's sampling edge so that the bench
  shows it. The tt run then printed 128 mV.

Trim search deck too long for CI
--------------------------------

The first ``cal`` deck bisected the mid-scale transition from ±32 mV in ten
conversions, 13.8 us of simulation, which took 5 min 18 s at tt. With
17 runs in CI that was over the time aim.

- Cause: each conversion is a microsecond of the whole circuit on
  transistors, at about 23 s a microsecond.
- Fix: the bisection starts from ±2 mV and takes five conversions, which
  leaves a bracket of 0.125 mV. A transition outside ±2 mV is printed as
  that bound, which already fails the 1.5 mV row. The deck is 8.8 us and
  took 3 min 42 s at tt.

Outputs unknown at the first check under pd
-------------------------------------------

The logic bench failed its power-up case once the trim search was added,
with ``comp_clk``, ``cal_short`` and the half units unknown in the first
high clock phase.

- Cause: the bench declared ``pd`` high from time zero, so no rising edge of
  ``pd`` ever reached the asynchronous resets. The search's falling-edge
  registers were first cleared at the first falling clock edge, after that
  check.
- Fix: the shared bench harness starts ``pd`` unknown and raises it at 1 ns,
  as a supply ramp with ``pd`` held would. The RTL was not changed.

Macro deck over signoff's time-out
----------------------------------

In the clean-clone CI run with the trim search, the ``macro`` deck on
``spice/joisar.spice`` did not finish within signoff's 30 minutes, and
``macro_codes`` gave no value. A lone run at tt had given 6 of 6.

- Cause: the gate netlist now carries the search's logic as well as the
  conversion's, so every clock edge moves many more cells, and in CI the
  deck shared eight cores with the other benches.
- Fix: a clock tree of clkbuf_4 without dummy loads (``flow/config.mk``)
  took the lone run at tt from 1,404 s to 1,056 s, still 6 of 6, and the
  next CI run met ``macro_codes``. The six code centres then went into two
  decks of three, ``macro`` (0, 31 and 3, so that 3 still follows 31) and
  ``macro_second`` (26, 20 and 13), which run side by side, each with its
  own row.

CI over its half-hour aim
-------------------------

The CI run with the trim search took 3,473 s, 2,972 s of it in the
``spec`` check of ``signoff/joisar.toml``, against an aim of 30 minutes
for the whole run.

- Cause: the work outgrew eight cores. The 17 ``cal`` runs, the ``agree``
  bench's two full ``cal`` decks a corner and the 60 ``model`` runs together
  came to several core-hours. signoff also starts the runs of a bench in
  the order of the rows that first use it, the locked rows first, so the
  project's long runs (``macro``, ``cal``, ``fine_step``) started only
  after every model run had started, and ran on alone at the end.
- Fix: the ``convert`` and ``wake`` decks let the step grow to 2 ns
  between edges, which at tt took two fifths off the convert deck and
  moved no code; the ``fine_step`` row still converts three codes at
  0.05 ns at every corner. The ``agree`` bench runs its two searches to
  the end of the search only (3.9 us against 8.8 us) and its three decks
  one after another, in the one core that signoff gives it. The
  capacitance deck of the model's block simulations uses KLU, a fifth
  faster there with the same figures to four digits. The macro deck is
  split in two (above), and the project rows whose benches run longest
  come first in ``signoff/joisar.toml``.
- Not taken: a shorter capacitance deck moved the model's kickback by up
  to 17 %, because the comparator's kick depends on how long it rested
  before the decision, and ngspice's device bypass took a fifth off the
  macro deck but moved its residues by 0.1 mV.
- Result: the next clean-clone run took 2,704 s, still over the aim. Its
  simulations' run times add up to about 17,600 s, eight at a time, so the
  ``spec`` check cannot end much before 2,200 s however they are ordered;
  the 60 ``model`` runs (4,500 s) and the 17 ``cal`` runs (4,100 s) alone
  fill over 1,000 s of the eight cores. Meeting the aim needs fewer
  simulated microseconds in those two benches, whose sample counts the
  locked ``dnl`` row and the ``cal_residual`` row set, and was left open.
- Later result: the same sources (only the failure notes changed) took
  1,226 s in a clean-clone run on a later machine of the same kind, with
  eight cores: 1,011 s in the ``spec`` check and 92 s in the faults, every
  figure as before and the plots redrawn byte for byte; the next two runs,
  of the README's reflow and of the macro decks sharing their run, took
  1,145 s and 1,098 s with the same figures. Each run was about
  2.4 times as fast there (a ``cal`` run 88 to 118 s against about 240 s,
  a ``model`` run 26 to 36 s against about 75 s, the two ``macro`` decks
  484 s each), so the aim is met on that machine, and a machine as slow
  as the earlier one would still take about 2,600 s. A check of ngspice
  alone on that machine found eight one-thread runs of the comparator's
  search deck side by side as fast as one; with ngspice's default of two
  threads they ran nine times slower, so the one thread that signoff's
  ``[spice] init`` sets matters to this figure.

Trim search decided the other way at a coarse step
--------------------------------------------------

With the ``cal`` deck's step allowed to grow to 2 ns between edges, as in
the convert deck, the CI-sized run gave a residual of 1.437 mV at ff_hot
sample 4, where the same sample had given 0.062 mV at 0.5 ns.

- Cause: the search's last magnitude decision (code -3 with the half unit
  of the P bank, 2.5 steps) had a margin below the error that a 1 or 2 ns
  step leaves in the comparator's decision, so the search kept -2. The
  same deck at 0.25 ns and 0.5 ns found -3 and the same transition, in
  runs of that sample's deck by ngspice alone with only the step changed.
- Fix: the ``cal`` deck keeps a 0.5 ns maximum step. The bisection's other
  samples had moved by 0.125 to 0.25 mV at 2 ns too.

Transfer plot drawn from the search's output
--------------------------------------------

``doc/plots.py`` stopped with "the ramp does not reach both end codes"
when it redrew the datasheet's plots from the CI run with the split macro
deck.

- Cause: the ``model`` bench wrote every runner call to the same
  ``model_inputs.txt`` and ``model_codes.txt``, so after the trim search
  was added the files held the last bisection's conversions, not the
  4,096-point ramp that the plot reads.
- Fix: the ramp keeps ``ramp_inputs.txt`` and ``ramp_codes.txt`` of its own
  (``tests/test_model.py`` checks that a tagged run keeps its files). For
  that run's plot the ramp was run again by the model on the worst tt
  sample's parameters and seed, and gave the DNL that the bench printed.


Flow broken under a parallel make
---------------------------------

The first clean-clone run with ``make -j4 test`` stopped in the flow after
73 s with "No rule to make target ... 2_1_floorplan.sdc".

- Cause: the caller's ``-j4`` reached the OpenROAD flow's own make through
  MAKEFLAGS, and the flow's steps do not declare every file they read, so
  they ran out of order.
- Fix: ``flow/run.sh`` calls the flow's make without MAKEFLAGS and MFLAGS,
  so its steps run one after another; the next run passed the flow.

Kit models refused with a run folder's own .spiceinit
-----------------------------------------------------

While checking the thread count of the command benches, a ``.spiceinit``
with ``set num_threads=1`` written into the ``agree`` run folder made the
convert deck stop with "Dsub = -0.197221 is negative" in the CM
generator's nfet.

- Cause: ngspice reads the ``.spiceinit`` of the folder it runs in before
  the one that signoff names with SPICE_USERINIT_DIR, so the folder's file
  hid signoff's ``ngbehavior=hsa``, which the kit's model cards need.
  signoff's file already sets one thread and reaches the command benches
  too.
- Fix: the change was dropped; no bench writes a ``.spiceinit``.

DAC top plate out of proportion
-------------------------------

In the first drawing of the DAC half the metal4 bus that joins the
top-plate spines ran in the gap beside the north row of units. Its
extraction gave those units 0.23 to 0.36 fF more coupling to their bottom
plates than the others, so group 3 was 0.8 fF and group 2 0.36 fF over its
share.

- Cause: the bus faced the bottom plates of one row only, and that row
  holds units of groups 3 and 2 but none of groups 1 and 0.
- Fix: the bus runs outside the ring of dummies and the spines cross the
  north dummies. Every unit then couples 1.11 to 1.13 fF to its own bottom
  plate, whatever its group, and the top plate's capacitance to ground
  rose from 7.3 to 10.3 fF.

DAC array off its common centroid
---------------------------------

The unit map of ``layout/joisar_cdac.tcl`` as first committed had one
unit of group 3 and one of group 2 exchanged in the north row, so the
8-unit group's centroid lay 0.125 unit pitches west of the array's centre
and the 4-unit group's 0.25 pitches east of it, while the comment above the map called
both groups point-symmetric.

- Cause: a typing slip in the map. LVS cannot see it, since every unit
  keeps its group, and the extracted couplings are per unit, so they did
  not show it either.
- Fix: found by reading the map against its comment; the two units were
  exchanged back. A gradient across the array now cancels in every group.

Design-rule errors in the first drawn DAC and switch
----------------------------------------------------

The first builds of both cells failed the kit's rules in four places.

- Metal1 stubs of one net 0.08 to 0.115 um apart (the DAC's switch gates
  against its PMOS drains, the switch's two ``gate`` stubs). Fix: an empty
  track level between the first pair, one x for the second.
- Via2 enclosure (via2.4a, via2.5) where the DAC's lane tracks ended flush
  with their via. Fix: metal2 extended by 0.3 um and metal3 by 0.25 um
  past the via.
- Wide-metal spacing (met3.3d) of 0.35 um between a unit's finger and the
  facing unit's contact metal3. Fix: the lane widened from 2.9 to 3.4 um.
- Metal3 that is no capacitor plate kept less than 1.34 um from a MIM
  (capm.11) in the switch. Fix: the gap between the two capacitors, the
  place of the small one and the ``boot`` metal3 island were set by that
  rule.

Model's DAC halves split by 3.6 fF at tt
----------------------------------------

At tt without mismatch the ``model`` bench gave the 8-unit group 482.1 fF
on the P half and 478.6 fF on the N half, and the fixed units 57.8 and
61.5 fF, with equal totals, so the model's DNL showed a dip at code 15
that the transistors do not have.

- Cause: the comparator's tail node floats while its clock is low, and
  after the plates start tracking it creeps up from 0.47 V to 0.57 V over
  4 us. The input pair then draws a slowly fading charge from both input
  sources alike. The move-and-return windows cancelled only a steady
  leakage, and the rest, of one sign on both sources, was divided by
  steps of opposite sign on the two halves. Tighter tolerances moved the
  group by 0.01 fF, and the split shrank when the windows started 2 us
  later or the comparator was taken out.
- Fix: each group, and then VCM, moves up, back, down and back 400 ns
  apart, and the four edges are weighted +1, -1, -1 and +1, which cancels
  a leakage that drifts linearly. The halves then agree within 0.12 fF on
  the schematic and on the extracted views at every corner. The deck also
  takes its top-plate wire loads from ``spice/joisar_core.spice``, since a
  copy of the old 12 fF estimate had made the whole circuit's steps 0.6 %
  larger than the model's.

Model's transitions inside the transistors' beside mid-scale
------------------------------------------------------------

The first run of the ``transitions`` bench at tt on the extracted views
gave the model's 14|15 and 16|17 transitions 0.49 and 0.54 mV inside the
transistors', and its ends 0.29 mV outside, against 0.3 mV allowed.

- Cause: the model kicked the top plates at all five evaluations of a
  conversion. The transistors kick only at the first evaluation after the
  sampling edge, because the comparator's tail floats while its clock is
  low and has settled by the later evaluations: at a fixed input of
  -120 mV the first evaluation kicked +0.71 mV and the next four -0.001 mV
  each. The kick table was also measured without the 8-unit move that
  follows the decision in a conversion.
- Fix: the model kicks at the first evaluation after each sampling edge
  only, and each kick hold of the capacitance deck moves the 8-unit group
  as the decision calls for, the kick being the change over the cycle less
  the DAC step that the model computes. The worst transition difference
  fell to 0.037 mV, and the model's DNL at tt without mismatch from 0.099
  to 0.045 LSB.

CI over its half-hour aim with the drawn leaves
-----------------------------------------------

The first clean-clone CI run with the DAC halves and switches extracted
took 2,105 s, 1,863 s of it in the ``spec`` check of
``signoff/joisar.toml``, against an aim of 30 minutes.

- Cause: the new configurations added about an hour of simulation, the 60
  ``cdac`` runs alone about 50 s each, and every whole-circuit run grew
  with the extracted leaves. The leaves' configurations waited for the
  flow, which runs on one core for about three minutes, and the
  ``transitions`` bench, listed last, ran on alone for four minutes at the
  end.
- Fix: the ``cdac`` bench holds each setting for 60 ns instead of 100 ns,
  which moved its DNL and LSB by under 0.001 LSB and 0.0001 mV at tt and
  ff_hot and took two fifths off each run. The leaves' configurations
  start as soon as their layouts are drawn, while the flow runs, and the
  ``transitions`` and ``tracking`` rows come next to the macro rows in
  ``signoff/joisar.toml``, so their runs start with the long ones.

Trim search over 1.5 mV at ff_hot with the drawn short
------------------------------------------------------

With the drawn switches, ``make cal-samples`` on 2026-12-23 left 1.69 mV
in ff_hot sample 18 after the search, against 1.5 mV, and eight of the 20
ff_hot samples over 1.1 mV, all with the transition above zero. The CI
row's five samples gave 1.44 mV at worst, against 0.69 mV on the
schematic views.

- Cause: the short's boost capacitor charges from the held ``top_p`` as
  it closes, and on the drawn switch that moves the shorted plates' common
  mode down by 21 mV at ff_hot, against 14 to 16 mV on the schematic. The
  trip point follows the input pair's common mode, so the code found on
  the shorted plates is off in a conversion, one way, by a part of a step.
- Fix: not made yet. The short is to close while both sampling switches
  still track, so that its charge comes from the sources. The miss stands
  in ``signoff/pending`` until then.
