Design review
=============

The plan was reviewed against the specification before design work started
(R1 to R10), and read again for its mode changes once the first lane was
being built (E1). Each finding below gives the failing case that was shown,
its severity, the fix taken into the plan, and the bench or test that covers
it. Where that
bench is not built yet the entry says so, and the row stays on
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 26 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One 8 GHz mux fed every predriver, so the post tap saw the current bit
       and de-emphasis was 0 dB at every code. A delay chain trimmed to
       62.5 ps at tt is 98 ps at ss_hot.
     - Blocks de-emphasis, eye and PRBS at the slow corners
     - A second 8 GHz latch mux sends O[n-1] then E[n]; a latch pair on the
       8 GHz clock delays the odd stream one cycle.
     - ``serializer_tb`` checks that ``dpost`` is ``dmain`` one UI later at tt.
       ``deemph`` (0011 pattern at P = 8) is not built yet.
   * - R2
     - At ss_cold, P = 0, the pads sit 92 mV from the target while the sense
       pairs are linear over about 48 mV; the worst of 20 seeds reaches 48 mV.
     - Blocks ``cm_error``
     - Each 50 ohm leg is split 42.5 + 7.5 ohm and the pairs sense the taps,
       15 % of the swing from the centre.
     - ``cm`` with static data both ways and PRBS7 is not built yet.
   * - R3
     - A mirror offset refers to the common mode as 4nUT/Vov (0.6 to 1.0),
       not a quarter; four-unit arrays give about 40 mV sigma.
     - Blocks ``cm_error``
     - Every matching-critical device is an array of at least 10 units.
     - ``cm`` over 20 seeds and the 1 % mirror known-answer test are not
       built yet.
   * - R4
     - A 6-bit switched-load adjuster with a 0.5 ps step at ss_hot spans only
       +-5.4 ps at ff_cold, less than the 6 ps injected.
     - Blocks ``ui_mismatch`` at ff_cold
     - 8-bit binary switched loads, LSB <= 0.5 ps at ss_hot and range
       >= +-15 ps at ff_cold.
     - ``dcc_tb`` prints LSB and range at tt; the other corners are not run
       yet.
   * - R5
     - ASAP7 has no mismatch models, so the nominal comparator has no offset
       and the planted skip-swap fault returns the right code.
     - Breaks the logic fault
     - A comparator bench with 20 seeded delvtrand runs feeds the model; the
       logic bench has fixed offset cases.
     - Not built yet (comparator, logic bench).
   * - R6
     - Scaled by rfac and cfac, the ladder's loss at 8 GHz moves from about
       12 to 16 dB across the corners while ``channel`` reports the nominal.
     - Breaks the slow-corner eye and the model agreement
     - The ladder, the receiver termination and its pads are fixed bench
       parts in one file that ``channel`` and the lane include.
     - ``channel`` gives the same figures under the ss_hot and ff_cold
       headers; the lane prints the 8 GHz loss of the channel it ran.
   * - R7
     - With both centre taps open the line's even mode is about 50 pF below
       100 MHz with a peak near 345 MHz; a loop set on a lumped load loses its
       gain margin there.
     - Risks common-mode oscillation
     - A series RC from the termination centre to ground damps the even mode;
       every bench that loads the driver uses the ladder.
     - ``driver_cmloop`` and ``driver_startup`` run the loop on the ladder
       at tt. The AC loop-break at every corner is not built yet.
   * - R8
     - At ss_hot, P = 15, the transition bit moves each pad 157 mV and leaves
       +-15 mV for the common-mode codes and error.
     - Degrades eye and de-emphasis at ss_hot
     - Source plus switch <= 0.12 V at the peak, CM codes narrowed to
       VDD (31 + code)/64.
     - ``driver_swing`` prints each bank's Vds against its Vdsat at tt;
       ``swing`` and ``deemph`` at the slow corners are not built yet.
   * - R9
     - Reset release, the first ``wclk`` edge and two APB writes latch at
       about 10.5 ns, so compared bits went out with reset codes.
     - Breaks the PRBS, eye and UI rows
     - At least 16 ns of bring-up; POST, then DCC with override, then CTRL to
       restart PRBS7; reset values reach the outputs from t = 0.
     - ``lane`` prints the last write and the window start and fails if a
       compared bit left before the last write plus the pulse span;
       ``tests/test_logic.py`` checks every output from t = 0 with reset held.
   * - R10
     - The logic adds 100 to 200 ps at the slow corner, which can eat the
       first stage's setup margin.
     - Breaks serializer timing
     - The first stage takes ``d`` on the ``clk2`` edge opposite the logic's
       launch edge.
     - ``serializer_tb`` sweeps the launch delay at tt. The flow's output
       delays and the lane at ss and ff are not built yet.
   * - E1
     - Writing CTRL enable = 0 could stop ``clk2out`` and ``wclk`` if ``en``
       gated the clock receivers, so enable = 1 could never be written again.
     - Dead lane until a full reset
     - ``en`` gates only the driver's bias; the 2 GHz receiver and
       ``clk2out`` are never gated.
     - ``enable`` runs the slice with its logic: the host clears the enable,
       waits two ``wclk`` cycles and sets it again with a PRBS7 restart; rows
       hold ``clk2out`` running while disabled and no errors afterwards.
       ``tests/test_logic.py`` runs the same sequence on the RTL.
