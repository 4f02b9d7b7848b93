Design review
=============

The plan was reviewed before any design work by reviewers who had no part
in it and who read only the requirements and the plan. A second reading of
the plan and the specification followed. Each finding below came with a
failing case. The table keeps the case, its severity, the fix or the reason
for none, and the test or run that now covers it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The MIM corners move every unit by +16 % and -15 % while the gate,
       junction and wiring capacitance on the top plate does not follow.
       With that parasitic at 15 % of the array the 30/31 transition moves
       by +3.0 and -3.7 mV, which leaves code 31 about 1 mV of margin.
     - breaks ``codes`` at ss_cold and ff_hot
     - Top-plate capacitance that is not MIM held near 5 % of the array
       (unit about 60 fF, about 1 pF a side). Vr set at the mean of the
       ss_cold and ff_hot gains.
     - ``codes`` (codes 0, 1, 30 and 31 among the ten). ``convert`` prints
       the LSB it measures, and ``dac`` prints the gain and the non-MIM
       share.
   * - 2
     - VCM from a divider of ``vdda`` follows the supply, so each
       Vcm-based move shifts the top-plate common mode, by 73 mV at the
       fifth decision at ss_cold. The trim, set at 0.9 V, is then 20 to
       25 % off.
     - breaks the main figure in use, unseen by any locked row
     - The res_high_po divider hangs between ``vrefp`` and ``vrefn``, with
       a power-down switch, and the buffer cancels its level shift.
     - Project row ``top_plate_cm_shift`` (``convert.cm_shift_mv``, within
       ±30 mV). ``cmgen`` prints ``vcm_error_mv`` at each corner.
   * - 3
     - A NAND latch on the double-tail outputs is forced to (1,1) at every
       precharge, so capture at the falling clock edge races the reset.
     - breaks function
     - NOR set-reset latch, which holds on (0,0). ``comp_p`` high means
       ``vinp`` was above ``vinn``.
     - ``decision`` prints ``held_through_precharge``. ``convert``.
   * - 4
     - The code-centre split of the 4 mV margin did not add up: code 31
       after a code-0 conversion needed 4.5 to 5 mV.
     - costs margin, breaks ``codes`` with 1
     - New split: offset 1.5, gain 1.1, DAC mismatch 0.2, settling 0.2,
       kickback and injection 0.3, tracking 0.1, reserve 0.6 mV.
     - ``codes``, with code 31 run right after code 0. ``dac`` prints the
       settling error and ``sampling`` the tracking error.
   * - 5
     - The first sampling edge came 1 us after release, so the first valid
       code came at 1.5 us or later and one wrong code pushed wake-up past
       2 us.
     - one chance for a binding row
     - The macro is ready 0.35 us after release. The bench takes its first
       ``start`` 0.45 us after release, the latest phase at which the
       receiver may ask.
     - ``wake_up`` and project row ``vcm_at_first_sample``
       (``wake.vcm_error_mv``, within ±20 mV).
   * - 6
     - The trim step follows the input pair's I/gm, which at ss and -20 C is
       0.73 to 0.84 of its tt value. A 1 mV step at tt gives 11 to 12.6 mV
       of reach at ss_cold.
     - breaks ``trim_range`` at ss_cold
     - Step at least 0.85 mV at ss_cold (about 1.1 mV at tt) and at most
       1.6 mV at ff_hot, binary weights from identical units.
     - ``trim_range`` and ``residual_offset`` at every corner.
   * - 7
     - At ff and 85 C an off PMOS with the full supply across it leaks at
       least 3.3 nA/um. The DAC alone holds 24 idle drivers, 33 nA at
       minimum width.
     - puts ``power_down_current`` at risk
     - Budget by width off across the supply, with long channels or stacks
       in the DAC drivers and the clock buffer.
     - ``power_down_current``. ``pd`` prints each block's share.
   * - 8
     - ``valid`` was defined twice, so a steady input gave no ``valid`` and
       the wake-up figure could not be measured.
     - breaks function
     - One-cycle pulse in cycle 6 of every conversion.
     - ``wake`` (a steady input), ``convert``, and the repeated-code case
       of the logic bench (``logic_bench``).
   * - 9
     - Planted faults rerun their rows at every corner and sample, so a
       fault caught by ``dnl`` or the trim rows costs 30 to 40 CPU-minutes.
     - costs the CI time aim
     - Faults aimed at short rows: a DAC fault at ``codes_typical``, the
       layout fault at LVS, the logic fault at ``logic_bench``. The fault
       that must move a figure of the model can only be caught by ``dnl``
       or ``model_agreement``; a unit on the wrong group moves both views
       alike, so it is aimed at ``dnl`` and costs its 60 model runs.
     - CI wall time, printed by ``.ci/run``.
   * - 10
     - The plain flipped voltage follower cannot output 0.9 V from these
       supplies.
     - breaks function
     - Superseded by the second review's case 1: the references and VCM
       are centred near 0.4 V, where an NMOS follower has headroom. Its
       Vgs is cancelled by a matched device.
     - ``cmgen`` at ss_cold, ``wake``.
   * - 11
     - A drawn comparator judged only in the ``models`` configuration would
       get no DRC, LVS or extraction check.
     - breaks the rule for drawn blocks
     - Once drawn, the comparator gets a configuration of kind ``analog``.
     - ``signoff/joisar_comparator.toml``: DRC, LVS, extraction and
       ``comparator_noise`` on the drawn cell, and the planted layout fault
       caught by LVS.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With VREFP, VREFN and VCM at 0.9 V, the transmission-gate switches
       of the DAC and the CM buffer have no gate drive at ss_cold (1.62 V,
       -20 C, 0.97 V of body bias), while tt still works.
     - breaks ``codes`` at ss_cold
     - VREFP, VREFN and VCM are centred near 0.4 V and the bottom-plate
       switches are NMOS. With top-plate sampling the input and the
       comparator stay at 0.9 V.
     - ``codes`` at ss_cold, ``dac`` at ss_cold, ``cmgen``.
   * - 2
     - Nothing above the comparator exercises the trim pins, and their
       direction was not defined. A swap of ``trim_p`` and ``trim_n`` in the
       core or the model would double a part's offset instead of
       cancelling it.
     - breaks the main figure on silicon
     - ``trim_p`` raises the trip point and ``trim_n`` lowers it. The
       ``convert`` bench repeats code 17 with ``trim_p`` = 8 and code 14
       with ``trim_n`` = 8.
     - Project rows ``trim_p_direction`` and ``trim_n_direction`` on
       transistors, and ``model_trim_p_direction`` and
       ``model_trim_n_direction`` on the model in the ``agree`` bench.
   * - 3
     - The delivered macro netlist, joining the core to the gate netlist
       of the logic, is never simulated, so a reversed bus in it would go
       unseen.
     - breaks function
     - A project row at tt running code-centre conversions on
       ``joisar.spice`` itself, with the gate netlist from the flow.
     - Project rows ``macro_codes`` (codes 0, 31 and 3) and
       ``macro_codes_second`` (26, 20 and 13), whose low nibbles but
       those of 0 and 31 read differently backwards.
   * - 4
     - In ascending order the largest input step is 7 codes, so a weak
       boost (τ = 120 ns) leaves 2 mV of tracking error and passes, while
       a 0-to-31 step in the receiver leaves 8.8 mV.
     - breaks ``codes`` in use
     - The ten codes run in alternating order (0, 31, 1, 30, 3, 28, 10, 21,
       14, 17), and each input changes when tracking starts.
     - ``codes``. ``sampling`` prints the tracking error after a
       full-scale step.

Review of the first build
-------------------------

The first build was reviewed against the plan by reading its netlists and
waveforms and running short decks. Each case below was repaired before the
comparator was drawn, or with it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Nothing holds ``vddd`` and ``vdda`` equal. With ``vddd`` at 1.62 V
       and ``vdda`` at 1.98 V at ff and 85 C, the ``power`` bench gave
       38.5 uW on ``vdda`` against 14.9 uW with tied supplies, because
       minimum-length PMOS on ``vdda`` in the bootstrap's ``sample``
       inverter and the DAC control gates were driven by logic highs
       0.36 V below their source.
     - puts ``active_power`` at risk in use
     - Those PMOS are 0.25 um long and 1.65 times as wide. The datasheet
       states that the supplies may differ within their range.
     - ``make crossings`` runs ``power`` and ``pd`` with the supplies split
       both ways at ff and 85 C, and ``convert`` with them split both ways
       at ss and -20 C.
   * - 2
     - The ``dac`` bench loaded its top plate with an NMOS gate held in
       strong inversion, while the comparator's input pair sits near
       threshold in precharge with its tail floating. The 8-unit step on
       the whole circuit grows by 1.3 to 1.5 % from mid-scale to full
       scale, and the bench showed none of it.
     - costs code-centre reserve; the model would miss it
     - The ``dac`` bench is loaded by the comparator itself, held in
       precharge, with its other input on a second sampled top plate.
       ``convert`` prints the spread of the 8-unit step. The input stage is
       kept: the spread bends the transfer by about 0.3 mV (0.04 LSB) at
       every corner, far inside the code-centre margin, and holding the
       tail during precharge would cost static current or a new kick at
       the sampling edge. The model carries the spread through the
       comparator's kickback, which the model bench measures at ten
       levels (Design failures, "Top-plate step taken without the
       comparator running").
     - Project row ``top_plate_step_spread`` (at most 2 %). ``dac`` prints
       the non-MIM share for the moves up and down. ``model_agreement``
       holds the model's codes to the transistors'.
   * - 3
     - A whole-circuit deck stopped with "Timestep too small" at 1.8 us, a
       falling clock edge, at a 0.05 ns maximum step (tt and ss_cold).
     - a chip team's own simulation fails
     - The logic's delays moved from the event domain into the circuit:
       1 ps bridge and d_cosim delays, and kit inverters on every logic pin
       of the co-simulation, as the gate netlist will have. The cause is
       in Design failures, "Timestep too small at a fine maximum step".
     - Project row ``fine_step_codes``: three conversions at a 0.05 ns
       maximum step at every corner.
   * - 4
     - The plan's port table gave ``vrefp`` and ``vrefn`` at 0.9 V ± Vr/2,
       while the design centres them near 0.4 V after the second review's
       case 1.
     - misleads a user of the plan
     - The plan now gives 0.4 V ± Vr/2, as the datasheet does.
     - Datasheet port table.
   * - 5
     - The datasheet gave one phase (0.45 us) at which the macro is ready,
       and did not say what a ``start`` before the reset synchroniser
       releases does.
     - a receiver built on the datasheet could lose its first code
     - The datasheet states that a ``start`` on the first or second edge
       after release is ignored, and gives wake-up and VCM error against
       the phase of the first ``start``.
     - ``make wake-phases``, recorded in the datasheet. The ``wake_up``
       row and project row ``vcm_at_first_sample`` hold the 0.45 us phase
       in CI.

Review of the model, the logic and the delivered netlist
--------------------------------------------------------

The model, its block simulations, the logic bench, the flow and the
delivered netlist were reviewed against the first build by running short
decks of each block in its conversion context. These cases came out of it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A DAC bench with the comparator never clocked gives an 8-unit step
       of 63.85 mV at tt, while in a conversion the step is 63.32 mV near
       mid-scale and the 4-unit step 31.63 mV. A model built on it would
       carry a 0.8 % gain error and none of the step's growth toward full
       scale.
     - moves the model's transitions by up to 1 mV
     - The model's deck moves the group after an evaluation, takes the
       kickback over one comparator cycle at ten levels, and the model
       applies it at each evaluation. Since the review of the drawn
       signal path it applies it at the first evaluation only (row 2
       there).
     - ``model_agreement`` at every corner. ``tests/test_blocks.py`` holds
       the deck's reading to a known answer.
   * - 2
     - ngspice draws mismatch in the order that a deck sets out its
       devices, so a mismatch sample's comparator in the noise deck is not
       the one that the offset search measured. In 6 of 20 samples at tt
       the noise deck's 1 mV overdrive lay on the wrong side of its offset,
       and it stopped or printed 0 mV.
     - a model row fails on a good design, or takes zero noise
     - The model's noise comes from the noise deck without mismatch, as
       the noise row's does. A noise figure that is not positive stops the
       bench.
     - ``dnl`` over 20 samples at every corner.
   * - 3
     - The comparator's clock edge kicks both top plates down by about
       40 mV in common mode. NMOS bottom-plate switches to ``vrefp`` have
       less gate drive than those to ``vrefn``, so when the halves sit on
       different references the kick becomes differential: 3.2 mV at
       0.5 ns after the edge and 1.1 mV on average over the first 2 ns,
       with the DAC in the state of code 3's fourth decision.
     - costs most of the code-centre margin in some DAC states
     - The bottom-plate switches are twice as wide, and the ``vrefp`` and
       ``vcm`` switches 1.25 and 1.12 times the ``vrefn`` switch, so the
       on-resistances match. The state-dependent part fell to about
       0.1 mV on average.
     - ``codes`` and ``macro_codes``, which converts code 3 after code 31.
   * - 4
     - At ngspice's default truncation-error control the gate netlist of
       the delivered macro decided a residue of +3.4 mV the wrong way and
       gave code 2 for the centre of code 3. With a 0.1 ns maximum step,
       or trtol = 1, it gave 3.
     - a chip team's simulation of the delivered view gives wrong codes
     - The macro decks set trtol = 1 (``benches/delivered_macro.spice``),
       and the datasheet says so under Simulating the macro.
     - ``macro_codes`` and ``macro_codes_second``.
   * - 5
     - Left to itself, the stock flow buffers every port, ``comp_clk``
       among them, with clkdlybuf4s15_1, a delay cell with slow edges.
     - a slow comparator clock edge in the delivered netlist
     - ``flow/config.mk`` names buf_2 for the port buffers.
     - ``logic_slack``, ``macro_codes``, ``macro_codes_second``.
   * - 6
     - OpenSTA makes no clock-gating check on the gate that forms
       ``comp_clk``, so its ``evaluate`` enable is not timed by the flow.
     - a glitch on ``comp_clk`` would go unseen by timing
     - None in the logic: ``evaluate`` changes on the falling edge of
       ``clk``, while the gate's other input is low. The datasheet states
       the gap.
     - The logic bench counts five ``comp_clk`` pulses in every
       conversion; ``macro_codes`` and ``macro_codes_second`` on the
       gate netlist.
   * - 7
     - Powered up with ``pd`` low, the logic can wait to hold a search
       while ``sample`` stays low.
     - no conversion until ``pd`` is pulsed
     - The datasheet asks for ``pd`` high while the supplies come up.
     - No test; a datasheet requirement.

Review of the trim search plan
------------------------------

The plan's foreground trim search was read by one more reviewer, with the
built netlists, RTL and datasheet, looking for faults in ordinary
operation, mode changes and budgets. Each case was checked against the
project's measured figures before the search was built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the plates shorted the comparator gives only a sign, so a
       plain binary search keeps the last code before the trip point
       crosses zero, and the residual can reach a whole step. At ff_hot
       (step 1.61 mV, pre-trim sigma 2.3 mV) about 7 % of parts would
       exceed 1.5 mV. The ``trim`` bench does not show it, because it
       picks the nearest code.
     - breaks the residual in use
     - A half-weight unit on each precharged node. During the magnitude
       decisions the unit in the bank opposite the sign is on, so each
       trial sits half a step away and the search rounds to the nearest
       code.
     - Logic-bench cases at offsets 0.6 to 0.95 of a step past a code,
       both signs, against the nearest code. ``cal_residual``,
       ``cal_residual_typical`` and ``model_cal_residual``. The ``trim``
       runs print each half unit's step.
   * - 2
     - A short gated from ``vdda`` cannot conduct at ss_cold with the
       plates at 0.9 V (0.72 V of gate drive against about 0.85 V of
       threshold). The plates keep the input's difference and the search
       returns ±15. An off-state load of 5 fF a plate would move the
       30/31 transition by about 0.56 mV.
     - breaks the mode at ss_cold
     - The short is a third ``joisar_bootstrap`` between the plates. Off,
       it loads ``top_p`` with 0.63 fF and ``top_n`` with 0.31 fF at tt.
     - ``cal_short_settled`` (the plates' difference at the first
       comparison with 128 mV at the sampling edge, at ss_cold) and
       ``cal_input_independent`` (the code found with 128 mV equals that
       found with 0 mV, at every corner).
   * - 3
     - A ``cal`` on the first two edges after release would be dropped
       like ``start``, and ``data`` at 0 reads as s = 0. On edges 3 and 4
       tracking would end with VCM up to 147 mV off at ss_cold. A
       ``start`` right after a search tracks from zero difference and
       keeps 18 mV after one cycle.
     - breaks the residual in use
     - ``cal`` is held until taken and only ``pd`` clears it. A search's
       tracking counts from the fifth edge after release. The first
       ``start`` after a search is held until the plates have tracked for
       four cycles.
     - Logic-bench cases with ``cal`` on each of edges 1 to 5 after
       release and ``start`` on each of the first four edges after
       ``cal_busy`` falls.
   * - 4
     - Transistor searches over 20 samples at three corners would add
       about 10,800 CPU-seconds to CI. A magnitude rule copied from the
       conversion would drive a negative search to -15 and double the
       offset, which the direction rows cannot see.
     - costs the CI time aim, hides a sign fault
     - Five samples a corner on transistors in CI, 20 outside CI by
       ``make cal-samples``, and the statistics from the model. The
       longest benches are listed first.
     - CI wall time, printed by ``.ci/run``. Searches of both signs in
       the logic bench and among the transistor samples. The planted
       fault ``cal_trial_on_wrong_bank``.
   * - 5
     - The reset test drives only ``pd`` and ``start``. Once the trim bus
       runs through ``joisar_sar`` its eight bank outputs copy unknown
       pins, and an undriven ``cal`` can leave the search unknown.
     - breaks ``logic_reset``
     - The reset test drives ``cal`` low and the trim pins to a code. The
       logic bench checks that a pin change reaches the banks outside a
       search and never during one.
     - ``logic_reset`` and ``logic_bench``.

Review of the drawn signal path
-------------------------------

The model's parameters were read against the drawn DAC halves and
switches, at tt without mismatch, and its transitions were bisected
against the transistors'. These cases came out of it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The ``model`` bench splits two identical DAC halves differently:
       the 8-unit group 482.1 fF on the P half against 478.6 fF on the N
       half, the fixed units 57.8 and 61.5 fF, with equal totals. The
       model's transitions beside mid-scale then sit about 0.6 mV from
       the transistors', and its DNL shows a dip at code 15.
     - moves the model's DNL and its agreement beside mid-scale
     - Each group and VCM move up, back, down and back, and the four
       edges are weighted so that the comparator tail's drifting charge
       cancels (Design failures, "Model's DAC halves split by 3.6 fF at
       tt"). The halves agree within 0.12 fF.
     - ``model_transitions``; ``tests/test_blocks.py`` with a drifting
       leakage in its synthetic waveform.
   * - 2
     - With the split repaired, the model's 14|15 and 16|17 transitions
       still lay 0.49 and 0.54 mV inside the transistors'. The model
       kicks the plates at all five evaluations of a conversion, while
       the transistors kick only at the first one after the sampling
       edge, and the kick table was measured without the DAC move that
       follows the decision.
     - breaks the model's agreement beside mid-scale by 0.5 mV
     - The model kicks at the first evaluation only, and the table is
       measured with the decision's 8-unit move, less the model's own
       DAC step. The worst transition difference fell to 0.037 mV.
     - ``model_transitions`` (0.3 mV at most) at tt;
       ``tests/test_model.py`` and ``tests/test_blocks.py``.

