joisar datasheet
================

joisar is a 5-bit differential SAR ADC for SKY130 that converts the
envelope-detector output of a 915 MHz super-regenerative wake-up receiver
once per quench cycle, at 1 MS/s from a 10 MHz clock. The receiver sums the
soft decisions of many cycles. Noise averages out of that sum and offset
does not, so the comparator offset is trimmed by two 4-bit banks to at most
1.5 mV, against an 8 mV LSB. The design follows the 5-bit SAR ADC of the
ultra-low-power super-regenerative receiver in the dissertation on an
interferer-tolerant cognitive-radio receiver and an ultra-low-power
super-regenerative receiver (Section 3.4.5), moved from 40 nm at 0.65 V to
SKY130 at 1.62 to 1.98 V.

Design
------

The input is sampled on the top plates of two binary capacitor DACs by a
pair of bootstrapped NMOS switches. Each DAC half holds 16 identical
cap_mim_m3_1 units of about 60 fF (W = L = 5.33 um): switched groups of 8, 4,
2 and 1 units and one fixed unit on VCM. While the input is tracked, every
bottom plate sits at VCM. The first decision gives the sign and needs no
DAC move. Each later decision moves one group's bottom plates from VCM to
VREFP on one half and to VREFN on the other, so the top-plate common mode
stays where it was sampled and the comparator decides every bit near the
0.9 V at which it was trimmed.

The references and VCM are centred near 0.4 V, well below the 0.9 V input
common mode. With top-plate sampling the bottom plates can sit anywhere, and
at 0.4 V the NMOS bottom-plate switches keep about 1.15 V of gate drive at
1.62 V and -20 C. VCM is the buffered midpoint of a res_high_po divider
(330 kOhm) between ``vrefp`` and ``vrefn``, so it does not follow the
supply. The buffer is a flipped voltage follower whose follower Vgs is
cancelled by a matched level-shift device.

The comparator is a double-tail latch. Its first stage discharges the
precharged nodes ``di_p`` and ``di_n``, and its second stage regenerates
once they have fallen. A NOR set-reset latch, which holds on (0,0) while the
second stage is reset, keeps each decision through the next precharge.
``comp_p`` high means ``vinp`` was above ``vinn``.

Offset trim
-----------

Each precharged node carries a bank of NMOS capacitors of weights 1, 2, 4
and 8, built from identical units. A unit whose source and drain are low
adds gate capacitance to its node and slows its discharge. The bank on
``di_p`` is set by ``trim_p`` and the bank on ``di_n`` by ``trim_n``.

- ``trim_p`` raises the trip point, the differential input at which
  ``comp_p`` flips, by about one step a code. A part whose offset makes it
  read high therefore needs ``trim_p``.
- ``trim_n`` lowers the trip point by the same step.
- Only one bank is set at a time. The best code is the one that brings the
  trip point nearest zero.

The step follows the input pair's I/gm. It is 0.92 mV at ss_cold, 1.13 mV at
tt and 1.36 mV at ff_hot, so each bank reaches 13.7 mV or more at every
corner. These are the trim bench's figures over 20 mismatch samples at each
corner, on the schematic.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Dir
     - Description
   * - ``vinp``, ``vinn``
     - in
     - ±128 mV differential about 0.9 V, from a source of up to 10 kOhm
   * - ``vrefp``, ``vrefn``
     - in
     - 0.4 V ± Vr/2, Vr = 132.3 mV, from sources of up to 200 Ohm
   * - ``vdda``, ``vssa``
     - supply
     - analog, 1.62 to 1.98 V
   * - ``vddd``, ``vssd``
     - supply
     - logic, same range
   * - ``clk``
     - in
     - 10 MHz, 50 % duty
   * - ``start``
     - in
     - one clock cycle high per conversion, synchronous to ``clk``
   * - ``pd``
     - in
     - high: power-down, no static current on ``vdda``
   * - ``trim_p[3:0]``, ``trim_n[3:0]``
     - in
     - binary codes of the trim banks, static
   * - ``data[4:0]``
     - out
     - code, offset binary, 0 at -128 mV and 31 at +128 mV
   * - ``valid``
     - out
     - high for one clock cycle when ``data`` is loaded

One LSB is Vr times the DAC gain divided by 16. Vr is set at the mean of the
ss_cold and ff_hot gains, so that the LSB measured by the ``convert`` bench
is 8.04 mV at ss_cold, 8.01 mV at tt and 7.97 mV at ff_hot.

Timing
------

A conversion takes 10 clock cycles. Cycle k starts at rising edge k, and
``start`` is taken on edge 0, which ends tracking.

.. list-table::
   :header-rows: 1

   * - Cycle
     - Action
   * - 0
     - hold settles, no evaluation
   * - 1 to 5
     - clock high: the comparator evaluates; clock falling: the bit is
       stored and the next DAC group moves (after cycle 5 every group
       returns to VCM)
   * - 6
     - ``data`` is loaded, ``valid`` is high for this cycle, tracking
       starts
   * - 6 to the next ``start``
     - tracking, at least 4 cycles

``valid`` comes in every conversion, whatever the code, so a steady input
still gives one code per conversion.

Power-down and wake-up
----------------------

While ``pd`` is high the divider and the buffer bias are cut, VCM is pulled
to ``vssa``, the sampling switches are off, the comparator is held in
precharge, and every DAC group sits on VCM. The logic is held in reset and
``valid`` stays low.

``pd`` clears the logic at once, and its release passes through a two-stage
synchroniser on rising clock edges. Tracking starts on the first rising edge
after ``pd`` falls, and ``start`` is taken from the third rising edge on. A
``start`` on the first or second edge after release is ignored. No
conversion follows it and no ``valid`` comes, so the receiver loses that
quench cycle, and its next ``start`` is taken as usual.

The table gives the wake-up time and the VCM error at the first sampling
edge against the phase of the edge on which the first ``start`` comes. It
comes from ``make wake-phases``, which runs the ``wake`` deck on the
schematic with ``pd`` released 50 ns before a rising edge and code 21 at
the input.

.. list-table::
   :header-rows: 1

   * - First ``start`` after release (us)
     - Wake-up, tt / ss_cold / ff_hot (us)
     - VCM error, tt / ss_cold / ff_hot (mV)
   * - 0.05 (first edge, ignored)
     - 1.65 / 1.65 / 1.65
     - 0.6 / -0.1 / 1.3
   * - 0.15 (second edge, ignored)
     - 1.75 / 1.75 / 1.75
     - 0.6 / -0.1 / 1.3
   * - 0.25
     - 0.85 / 0.85 / 0.85
     - 92.1 / 148.8 / 34.5
   * - 0.35
     - 0.95 / 0.95 / 0.95
     - 7.7 / 49.1 / -5.5
   * - 0.45
     - 1.05 / 1.05 / 1.05
     - -2.4 / 2.8 / 0.5

For an ignored ``start`` the VCM error is read at the sampling edge of the
conversion that the next ``start`` begins. The first conversion gives the
settled code from the third edge on at every corner. At the third and
fourth edges, though, VCM has not settled, and the bottom plates are
sampled up to 149 mV away from the reference midpoint (ss_cold). The
comparator then decides that conversion away from the common mode at which
it was trimmed. From 0.45 us after release VCM is within 3 mV at every
corner, and this is the phase that the ``wake_up`` row and the project row
``vcm_at_first_sample`` hold in CI.

Performance
-----------

Figures from one whole ``signoff run signoff/joisar.toml`` on the schematic
netlists, made by ``.ci/run`` on a clean clone on 2026-12-21. No block is
drawn yet, so none of these comes from an extracted layout. The noise figure
is an estimate from ``.noise``, because ngspice has no periodic noise
analysis.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Residual offset after trim, worst of 20 samples (mV)
     - 1.5 max
     - 0.53
     - 0.50
     - 0.70
   * - Pre-trim offset sigma, 20 samples (mV)
     - 3 max
     - 2.07
     - 2.26
     - 2.02
   * - Trim range, smallest bank (mV)
     - 12 min
     - 16.9
     - 13.7
     - 20.3
   * - Input-referred noise, estimate (mV rms)
     - 0.6 max
     - 0.27
     - 0.30
     - 0.31
   * - Decision time at 1 mV (ns)
     - 5 max (stretch)
     -
     - 4.09
     -
   * - Exact codes at ten code centres
     - 10 of 10
     - 10
     - 10
     - 10
   * - Wake-up (us)
     - 2 max
     - 1.05
     - 1.05
     - 1.05
   * - Power-down current on vdda (nA)
     - 200 max at ff_hot
     -
     -
     - 1.23
   * - Active power on vdda at 1 MS/s (uW)
     - 40 max at tt
     - 10.2
     -
     -
   * - CM buffer phase margin (deg)
     - 45 min
     - 69.2
     - 70.8
     - 65.5

Active power at tt divides into 5.7 uW for the CM generator, 4.1 uW for the
comparator, 0.2 uW for the DAC drivers and 0.2 uW for the sampling switches,
as the ``power`` bench of the same run printed them.

.. figure:: offset_trim.png

   Offset before and after trim for 20 mismatch samples at each corner,
   from the ``trim`` runs of the same ``signoff run``. Drawn by
   ``doc/plots.py``.

.. figure:: conversion.png

   Top-plate differential voltage during the conversion of +44 mV at tt,
   from the ``convert`` run of the same ``signoff run``. Drawn by
   ``doc/plots.py``. The small steps at each evaluation come from the
   comparator's input capacitance, which grows as the precharged nodes fall
   and scales the residue by about 4 % without changing its sign.

Not yet verified
----------------

- The comparator is not drawn, so the rows that the specification holds on
  the extracted layout (offset, trim, noise, decision time) are met on the
  schematic only.
- The real-number model, the DNL over a 4,096-point ramp, the model's
  agreement with the transistors, the logic bench, the reset test and the
  OpenROAD flow of the logic are not built yet.
- The crossings of the corners (ss at 85 C, ff at -20 C and 1.62 V, sf and
  fs) have not been run on every block.
