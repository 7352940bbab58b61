Design review
=============

The plan was reviewed against the specification before design work started
(R1 to R10), read again for its mode changes once the first lane was being
built (E1), and reviewed after the first transistor lane (R11 to R16) and
after the plan changed for it (R17 to R21). R22 to R25 came from the
trained lane and its lanes with every wire load doubled, and R26 to R30 from
a review of the plan for the flow, the interface, the faults and the CI
budget. R31 to R34 came from the released slice, R35 to R39 from a review
of the plan for the three-tap FFE, and R40 from the swing under device mismatch. Each finding below gives the failing case that was
shown, its severity, the fix taken into the plan, and the bench or test that
covers it. Where a figure still misses, the entry says
so and the row stays on ``signoff/pending``.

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
     - ``deemph`` runs 0011 at P = 8 through the serializer and driver at
       every corner; the transition level is 1.61 to 1.67 times the steady one
       and lies on the transition bit. The ``model`` bench reads a post pulse
       of the opposite sign at every corner.
   * - R2
     - At ss_cold, P = 0, the pads sit 92 mV from the target while the sense
       pairs are linear over about 48 mV; the worst of 20 seeds reaches 48 mV.
     - Blocks ``cm_error``
     - Each 50 ohm side is 2.5 ohm in the pad, then 40 + 7.5 ohm, and the
       pairs sense the taps, about 17 % of the swing from the centre.
     - ``cm``: static data both ways at P = 0 and 15 and PRBS7 on the worst
       and nominal seeds agree within 1.7 mV at tt, 0.8 mV at ss_cold and
       3.8 mV at ss_hot.
   * - R3
     - A mirror offset refers to the common mode as 4nUT/Vov (0.6 to 1.0),
       not a quarter; four-unit arrays give about 40 mV sigma.
     - Blocks ``cm_error``
     - Every matching-critical device is an array of at least 10 units.
     - ``cm`` over 20 seeds (worst 19 to 24 mV); its 1 % mirror case gives
       0.88 to 0.95 of the predicted shift.
   * - R4
     - A 6-bit switched-load adjuster with a 0.5 ps step at ss_hot spans only
       +-5.4 ps at ff_cold, less than the 6 ps injected.
     - Blocks ``ui_mismatch`` at ff_cold
     - 8-bit binary switched loads, LSB <= 0.5 ps at ss_hot and range
       >= +-15 ps at ff_cold.
     - ``dcc`` at every corner: 0.359 ps a code at ss_hot, -16.6 / +18.8 ps
       at ff_cold (rows ``dcc_step`` and ``dcc_reach``); the logic bench's
       ff_cold cases.
   * - R5
     - ASAP7 has no mismatch models, so the nominal comparator has no offset
       and the planted skip-swap fault returns the right code.
     - Breaks the logic fault
     - A comparator bench with 20 seeded delvtrand runs feeds the model; the
       logic bench has fixed offset cases.
     - ``strongarm`` prints the offset of 20 seeds at every corner (sigma
       14.4 to 21.1 mV at its input); the logic bench's cases at +-25 and
       45 mV pass.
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
     - ``cmloop`` opens the loop on the product netlist on the ladder at every
       corner (rows ``cm_loop_margin``, 45 degrees: 46.7 to 64 degrees on the
       final driver). On an earlier driver the loop gain at ff_cold rose 0.2 dB
       (P = 0) and 2.6 dB (P = 15) above 0 dB at the even-mode resonance near
       250 MHz, where the phase kept more than 100 degrees.
   * - R8
     - At ss_hot, P = 15, the transition bit moves each pad 157 mV and leaves
       +-15 mV for the common-mode codes and error.
     - Degrades eye and de-emphasis at ss_hot
     - Source plus switch <= 0.12 V at the peak, CM codes narrowed to
       VDD (31 + code)/64.
     - ``swing`` prints each bank's Vds against its Vdsat at P = 15 and CM
       codes 0 and 3. With 56-fin PMOS and 16-fin NMOS switches every source
       keeps at least 14.2 mV above Vdsat at ss_hot, where the top sources
       had been 9 mV below it; ``rl`` holds the return loss at every corner.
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
     - The first stage took ``d`` on the ``clk2`` edge opposite the logic's
       launch edge, and took it until only 188 to 225 ps after ``clk2p``. It
       now takes ``d`` at the next rising edge of ``clk2``, which accepts a
       change from 3 to 6 ps to 476 to 493 ps after ``clk2p``; the interface
       budget bounds the logic's ``d`` (R23, R27).
     - ``first_stage`` in CI at every corner: rows of 100 ps at the budget's
       edges, met with 103.8 ps or more at both wire loads. ``serializer``
       (outside CI) bisects every stage at every corner at wire loads x1 and
       x2. The flow's output delays are not built yet.
   * - E1
     - Writing CTRL enable = 0 could stop ``clk2out`` and ``wclk`` if ``en``
       gated the clock receivers, so enable = 1 could never be written again.
     - Dead lane until a full reset
     - ``en`` gates only the driver's bias; the 2 GHz receiver and
       ``clk2out`` are never gated.
     - The lane at tt runs the slice with its logic: the host clears the
       enable with its first write, writes POST and DCC while the slice is
       off, and sets the enable again with a PRBS7 restart; rows hold
       ``clk2out`` running while disabled and no errors afterwards.
       ``tests/test_logic.py`` runs the same sequence on the RTL.
   * - R11
     - The clock path's bench cancels the injected 6 ps at ``dmain`` with
       code 108, while the lane needs code 90 at the pad: about 4 ps left at
       the pad by a detector on a clock replica.
     - Blocks ``ui_mismatch`` at every corner
     - Located by the pad term: 2.6 ps is the 8 GHz mux's pulse-width
       distortion read as skew on a 1010-like output, 0.3 to 0.8 ps comes
       after ``dmain``, and the post path is matched. The detector senses the
       pads through 10 kohm and the logic calibrates on 1010 and 0101.
     - ``lane`` prints ``ui_mismatch_ps`` with the code the logic found;
       ``duty_detect`` prints the gain at the pads at every corner.
   * - R12
     - The driver was still settling when the lane's window opened at the
       cold corners, and the pads swung 270 mVppd while disabled.
     - Degrades every cold-corner row and the enable case
     - The enable acts in the predrivers and holds every switch on; post
       holds of 0.5 to 0.8 ns; start-up kicks on the bias lines.
     - ``settle`` (enable, POST step, start of data, supply ramp) at every
       corner; the POST step is read against a reference run that holds the
       post code from the start, so the pattern's own CM wander cancels. The
       lane at tt compares after a re-enable and holds its eye to 50 mV (row
       ``enable_eye``).
   * - R13
     - A crossing inside the logic bridge's band within one time step made
       Icarus count a second clock edge, and the pattern broke in the window.
     - Breaks every logic sequence in the lane
     - Zero-width bridge thresholds; the host toggles an output on every
       clk2g edge it takes.
     - ``lane`` fails when its clk2g edge count differs from the clk2out
       rises or when the pattern at the slice pins breaks after the restart;
       ``tests/test_lane.py`` plants both.
   * - R14
     - 100 Mohm bleeds on every dynamic latch node and 10 Mohm DC paths on
       the DCC loads.
     - The netlist is not the circuit
     - Clocked keepers on every storage node, the resistors removed,
       ``rshunt=1e8`` for the operating point.
     - ``tests/test_netlist.py`` fails any leaf resistor of 1 Mohm or more;
       ``serializer`` and ``lane`` at every corner.
   * - R15
     - The CM loop's stability was shown on a copy of the driver at tt.
     - Risks CM oscillation unseen
     - The driver is split into ``driver_core``, with the sense gates as
       pins, and ``driver``, which wraps it; the copy is gone.
     - ``cmloop`` at every corner at P = 0 and 15.
   * - R16
     - All four switches of a unit were off near the predriver crossing: CM
       dips of 15 to 30 mV and 45 mV of overshoot.
     - Degrades swing and CM at every transition
     - Separate NOR and NAND predriver stages drive the PMOS and NMOS switches
       so that both of a kind are on at every crossing. The NOR stages' slow
       pull-up stacks are 20 fins, so the switch turning off is up within the
       UI at ss_hot, where 10 fins closed the lane's eye to 30.4 mV.
     - ``swing`` prints peak and settled swing; the lane prints the pad CM's
       peak-to-peak and its eye at every corner.
   * - R17
     - The model's duty tables stopped at the clock, so the trained code
       repeated R11.
     - Blocks ``ui_mismatch`` at every corner
     - The pad term: the product netlist from the 8 GHz clock to the pads
       at two DCC codes on 1010 and 0101 gives the pad's line against code.
     - ``lane`` prints the pad term's prediction at the written code against
       its own figure (row ``pad_term_prediction``, 0.5 ps). The lane's
       mismatch averages crossings by edge and by the run before them, so
       data-dependent jitter on a short pattern is not read as mismatch, and
       the 8 GHz mux no longer remembers the bit two UI back, which made
       PRBS7 differ from 1010 at ss_hot.
   * - R18
     - "Within 5 mV at 8 ns" still let the CM drift 19 mV across an early
       window.
     - Degrades the compared bits
     - Settle to 2 mV and 1 % in 8 ns; the lane's window opens at least 8 ns
       after the last bias event and after the restart, plus latency.
     - ``settle`` prints the CM error at 8 ns and the drift after it;
       ``lane`` prints its event and window times and its CM drift (row
       ``lane_cm_drift``, 0.13 to 1.70 mV in the CI run of 1826e96), and
       beside it the drift over one pattern period, where the pattern's own
       wander cancels (0.04 to 1.10 mV).
   * - R19
     - A 1010 pattern reads pulse-width distortion as even/odd skew.
     - UI mismatch on data
     - The loop calibrates on 1010 and 0101 and takes the midpoint.
     - Logic bench case with 1 ps of pulse-width distortion; ``duty_detect``
       reverses the skew and keeps the pulse-width term at every corner.
   * - R20
     - The cold lanes started from the 25 C solution.
     - Degrades ss_cold and ff_cold
     - Every lane and pad term solves the corner's own operating point: each
       code set by source stepping at 25 C on the default solver, then Newton
       at the corner from that solution with the comparator's latch decided;
       the lane's transient then solves its own operating point by Newton
       from that solution as nodesets, so that the devices' inner nodes
       start where the corner holds them (a ``uic`` start had left them at
       0 V and kicked the CM reference by 61 mV). A pseudo-transient result
       is refused and a failed point fails the run. The supply ramp has a
       30 ns limit that the sequencer's wait covers.
     - ``lane`` and the pad term at every corner; ``settle`` prints the
       ramp's settle times (18.8 to 28.1 ns).
   * - R21
     - At the pads' gain a comparator offset of 2 to 3 sigma pushed a trip
       out of the adjuster's range.
     - Breaks calibration at the cold corners
     - A gain stage after the swap (4.6 to 7.3) that also shifts the level.
     - ``strongarm`` (row ``comparator_offset``, 3 ps per sigma: 1.01 to
       1.57 ps at the locked corners, 1.06 to 1.46 ps at the crossed ones);
       logic bench cases at +-15, 30, 45 mV on the ss_cold and
       ff_cold tables.
   * - R22
     - The ``model`` bench took the lane's pulse runs, and the detector and
       comparator benches each other's detector runs, from a store keyed on
       a hash of the deck and its includes. A model file reached through a
       ``.lib`` section or a variable set outside the deck, or a run left by
       an interrupted bench, would give a figure that no run of that bench
       made.
     - A bench's figure could rest on another bench's run
     - The store was removed. Every bench runs its own pulse, pad and
       detector decks in its own run folder, and the CI budget carries the
       extra runs.
     - No module reads or writes a store of runs (``durbridge.simcache`` is
       gone with its tests); the CI run's CPU minutes in the closing notes.
   * - R23
     - The plan gave the logic +-200 ps of ``clk2g``-to-``d`` delay with 20 %
       of the bit each side, which needs 600 ps. The first stage took ``d``
       only until 188 to 225 ps after clk2p, and nothing in the flow
       constrained ``d[7:0]``.
     - Breaks the first serializer stage after routing
     - The first stage takes ``d`` at the next rising edge of ck2 and accepts
       a change from 4 to 476 ps after clk2p at every corner. ``d`` leaves
       the logic's flops with no gate after them. The interface is a budget
       (``spice/interface.sp``) that the flow's SDC holds the ``d`` paths to
       and that the first stage keeps 100 ps inside.
     - ``flow`` prints the ``d`` paths' slack and their ``clk2g``-to-``d``
       arrival at slow and fast (rows ``flow_d_*``); ``first_stage`` prints
       the first stage's margins at the budget's edges at every corner.
   * - R24
     - With every wire load doubled the latch pair that delays the post tap's
       odd bit settled 106 ps after its ck8 edge at ss_hot, the post mux took
       5 of 32 bits wrong and the lane made 4 errors with its eye closed.
     - Breaks the doubled-load lane at ss_hot
     - The pair's master and slave went to 2 fins and its 2 fF output load
       became 4-fin drive into 8k and 1 fF, so it moves 23 to 55 ps after
       its edge. The serializer bench judges that delay against a replica of
       the post mux whose input change is bisected. The 4 GHz muxes still
       kept only 15 % of their bit at ss_hot with doubled loads (row
       ``serializer_4g_setup`` pending) until the first stage took ``d`` on
       the rising edge of ck2, after which the serializer bench gave them at
       least 75 ps of setup and the row was closed.
     - ``serializer`` (outside CI) at every corner and both wire loads; the
       doubled-load lanes at ss_hot and ss_cold in CI (rows
       ``prbs7_errors_wire2x`` and ``ui_mismatch_wire2x``).
   * - R25
     - The model's eye for the lane's own bits was 13.5 % above the
       transistors at ss_hot (96.4 against 84.9 mV) and within 2.0 to 4.4 %
       at the other corners. The error is one-sided: the model's ones sit
       higher than the lane's while its zeros match. Model and pad term were
       compared on one channel.
     - Risks the model row and the trained code on another board
     - To find what the pulse superposition misses at ss_hot (a driver that
       compresses at the low supply and high temperature, or rising and
       falling edges that differ), carry it in the model, and compare model
       and lane on a second channel of our own.
     - The pulses taken around one set bit carry the pattern around them, so
       the model now fits cursors -2 to +3 of both stream pulses to the pulse
       bench's three stream runs. The rest of the ss_hot gap is the final
       mux's data-dependent edge (its rise comes 2.7 ps late after four or
       more zeros), which the pulse bench did not see and which stayed open
       (``model_agreement_wire2x`` in ``signoff/pending``) until the pulse
       bench took the final muxes (R33).
       ``eye_agreement_pct`` at every corner in CI (met at 0.80 to 9.83 % in the clean-clone CI run of 9c885db). Model and
       lane were compared on a second channel of 11.4 dB with an 80 ohm
       section at ss_hot and tt (``make channel2``, doc/second_channel.rst).
   * - R26
     - With the clkrx delay as ``clk2g``'s source latency, OpenSTA can add it
       to the output delay's capture edge too, so a late ``d`` shows no
       negative slack. The lane's transistor clkrx already delays
       ``clk2out``, so adding a flow arrival that holds it counts it twice.
     - A logic that misses the first stage passes every flow row
     - The SDC references the ``d`` output delays to a virtual clock at the
       clk2p pin with no latency. The lane applies the budget's edge less
       its clkrx delay, the two bridges and the stand-in buffer's own delay,
       and prints the delay that it applied and the change that it got. The
       lane, ``first_stage``, the serializer bench and the flow use one
       ``clk2out`` load, the budget's 2 fF.
     - A test in ``tests/test_flow.py`` times a one-flop netlist with the
       project's SDC: 50 ps more clkrx delay cuts the ``d`` setup slack by
       50 ps. Row ``flow_clock_pin_load``; the lane's ``d_change_min_ps`` and
       ``d_change_max_ps``.
   * - R27
     - The lane would need the flow bench's arrival and the SDC the
       serializer bench's window, and the window's own bench was outside CI.
     - The slack rows can judge a stale window
     - One committed budget that the SDC, the lane and the decks read.
       ``first_stage`` runs in CI at every corner, and the lane runs at the
       late edge at ss and the early edge at ff. No bench reads another's
       result.
     - Rows ``first_stage_setup_late``, ``first_stage_hold_early``,
       ``first_stage_setup_early``, ``first_stage_hold_late`` (100 ps) and
       ``first_stage_clkrx_budget`` at every corner; the lanes at every
       corner in CI.
   * - R28
     - ``cm`` exits 1 when its 1 % mirror case leaves 0.7 to 1.3, so a
       swapped sense pair would show as a failed run, not as a row out of
       its limits. Swapping both pairs' taps together is symmetric.
     - The faults check fails or proves nothing
     - Each fault is caught by a row that prints its figure and misses; a
       bench exits non-zero only when it cannot measure. The CMFB fault
       reverses one pair.
     - ``cm`` prints its mirror ratio for row ``cm_mirror_ratio``. Faults
       in CI: ``cmfb_sense_reversed`` is caught by ``cm_loop_gain`` (the loop
       gain at 1 kHz, tt), ``post_tap_sign`` by ``model_eye_tt`` and
       ``dcc_skip_swap`` by ``logic_failures``. Each was caught in the
       clean-clone CI run of 9c885db: 1.88 against at least 5, -102.5 mV
       against at least 10 mV and 3 failed tests against none.
   * - R29
     - No routed layout is committed, so a slip planted in the database is
       rebuilt when the flow bench reruns, and a slip in the flow's inputs is
       re-placed and repaired.
     - The layout fault passes every flow row
     - The slip goes where the flow reads and cannot repair it (floorplan,
       pin placement, a constraint) and a flow row catches it by its figure;
       where none moves a row the fault stays pending with its reason.
     - Fault ``flow_pins_dropped`` leaves the pin placement out of the flow's
       configuration. The flow's own pin placer puts ``clk2g`` at the top of
       the left edge, and ``flow_clock_pin_load`` reads -0.487 fF against
       0.257 fF clean, caught in the clean-clone CI run of 9c885db (design
       notes, Planted logic and layout faults). Once the post-CTS step placed
       the clock root beside ``clk2g`` the slip kept that row met and stood
       pending as a listed miss. The row ``flow_slice_pin_edge`` now holds
       the slice-facing pins on the left edge, and in the faults check of
       the clean-clone CI run of 62217c1 it caught the slip at 20.256 um
       against 0 um, with ``d[1]`` on the bottom edge (design notes, Logic
       pin placement).
   * - R30
     - 164 CPU minutes were measured before the cache was removed, the flow
       added and the faults planted; those add about 50.
     - Over the 200 CPU minutes that CI aims at
     - Faults aim at the rows with the fewest corners and the shortest
       benches; the flow runs on 3 threads and prints its CPU time.
     - The closing notes give each clean-clone run's wall and CPU time: 28 min
       49 s and 205 CPU minutes on a757d32, 36 min 5 s and 251 on 95ec9d2
       and 38 min 13 s and 264 on 80c7bc0, with the flow at 16.5, 19.9 and
       21.3 CPU minutes. The three faults other than the layout one aim at
       rows at tt alone. The layout fault reruns the flow, about 20 CPU
       minutes. The clean-clone run of 9c885db, with the four faults, took
       46 min 33 s and 279.5 CPU minutes, its faults check 528 s of wall
       time. The budget is not met (design notes, CI budget).
   * - R31
     - The model picked post code 15, the top of its range, at every corner,
       and its eye at 1e-12 still rose 7 to 10 mV a code there.
     - Training adapts nothing, and eye is left in the channel
     - A three-tap FFE: a pre tap of 0 to 7 units from a third final mux, the
       post tap lengthened to 0 to 19 units, both chosen by the model and
       written by the logic.
     - ``post_range_end`` and ``pre_range_end`` at every corner (model bench):
       -0.59 to -2.25 mV and -3.25 to -5.78 mV in the clean-clone CI run of
       6a501e8, so neither range is outgrown. The lanes run at the codes
       chosen at their corner (design notes, Lane with three taps).
   * - R32
     - ``doc/margins.rst``, which the datasheet quoted for every figure that CI
       makes only at estimated loads, came from runs of 9596c02 and a7539f4,
       before the first stage and the pads changed. Its ss_hot lane with
       doubled loads read 76.0 mV where the released slice gave 73.0 mV.
     - The datasheet's margins describe an earlier circuit
     - ``make margins RUN=...`` runs only on the commit of the signoff run it
       is given, with neither checkout modified, and the margins document
       names that commit for every run. The datasheet refuses a margins
       document of another commit or of two.
     - Tests of the commit checks (``tests/test_margins.py``,
       ``tests/test_datasheet.py``). ``make margins`` on 62217c1 with the
       clean-clone CI run of that commit: every row met with doubled loads,
       the ss_hot lane at 74.2 mV and the tightest figures ``dcc_step``
       (0.474 ps against 0.5 ps) and ``return_loss`` (-8.58 dB against
       -8 dB). The datasheet names 62217c1 for every figure.
   * - R33
     - The pulse bench drove ``dmain`` and ``dpost`` from 50 ohm sources, so
       the final mux's data-dependent edges never reached the model. A third
       mux and a second latch pair add tap-to-tap timing that it can't see.
     - Degrades the model's agreement and the pad term, most with doubled
       loads
     - The pulse bench starts at ``even`` and ``odd`` of the 8 GHz stage,
       clocked through the real clock path, with its data placed from a
       short clock run at the corner.
     - ``model_agreement`` at every corner in CI (0.01 to 12.5 % in the
       clean-clone CI run of 6a501e8). Its doubled-load lanes at the slow
       corners read 12.9 and 5.6 %, so that pending row was closed, and a pad
       term error of 0.69 and 0.33 ps. The pad term's codes then moved to 86
       and 108, whose set bits match the trained codes', and its error became
       a signed comparison. ``pad_term_prediction_wire2x`` is a CI row: 0.30
       and 0.04 ps in the clean-clone CI run of 62217c1 (design notes, Pad
       term with doubled loads, Signed pad term error).
   * - R34
     - On a channel with a resonant stub near the launch, the pads' UI
       mismatch after the loop read 1.90 and 1.60 ps at ss_hot and ss_cold
       while the pad term predicted -0.14 ps.
     - Risks the UI mismatch row on another board
     - The lane runs the same slice at the trained codes into the bench
       receiver's load alone and prints its UI mismatch beside the pads'.
     - ``ref_load_ui_mismatch_ps`` in every lane (0.07 to 0.40 ps at
       estimated loads and 0.65 and 1.33 ps with doubled loads in the
       clean-clone CI run of 6a501e8). A reflective channel of our own (a
       2.5 mm via stub, 14.2 dB) for ``make channel2``: the loop wrote DCC
       codes 89 and 90 at ss_hot and tt, and the slice's own mismatch stayed
       within 0.8 ps (doc/second_channel.rst).
   * - R35
     - More units at the old unit current leave the bottom sources 17 to
       30 mV out of saturation at ss_hot, and the added drain capacitance
       takes return loss at ff_cold to about -8.0 dB.
     - Breaks the ss_hot eye and the return-loss row
     - The model picks the tail code with the taps, so that the peak of
       32 + Q + P units stays within 5.9 mA (``spice/ffe_budget.sp``). The
       pads' series resistor is 5 ohm, taken from the termination's outer
       legs.
     - ``swing`` prints the banks' headroom at ss_hot at the full codes
       (bottom sources 27.6 to 28.8 mV over Vdsat at CM code 0). ``rl`` runs
       every unit enabled at every corner and both wire loads (worst
       -8.58 dB at ff_cold with doubled loads, runs of a074e9d). No T-coil
       was needed.
   * - R36
     - A row that wants each chosen code below the top of its range fails
       where the eye is flat at the top code.
     - Fails on a code that costs nothing
     - The range rows read what one more code would gain at 1e-12.
     - ``post_range_end`` and ``pre_range_end`` (locked), printed with their
       sign.
   * - R37
     - Enabled post groups load the CMFB's top-gate line near crossover, and
       the full codes would take the loop to about 40 deg at ss_hot.
     - Fails ``cm_loop_margin`` at the slow corners
     - The CMFB's sense pairs, tails and summing diodes are doubled at the
       same current density, which moves the top-gate line's pole out.
       Capacitance on that line made it worse in both trials.
     - ``cm_loop_margin_full`` at Q = 7, P = 19 at every corner (50.6 to
       63.2 deg, runs of 466e297), with ``cm_loop_margin`` and
       ``cm_loop_margin_p0``. ``cm_loop_gain`` now reads the lowest gain of
       the three states, since the reversed sense pair escaped the P = 0
       figure alone on the doubled CMFB.
   * - R38
     - With a pre tap a one compresses by the units on at each transition,
       which depend on the bit after it as well as the one before, while the
       model composed each bit from the bit before only.
     - Risks the code choice and the model's agreement
     - Each one is composed by both neighbours (four pulses), a zero between
       two ones carries its own pulse, and the worst case tracks the last
       two bits. The pattern pulses near the chosen pair are fitted to a
       PRBS7 stream at that pair, and a second stream is taken where the
       choice leaves its neighbours.
     - Known-answer tests with a synthetic driver whose pulse depends on the
       next bit (tests/test_model.py). ``model_agreement`` at every corner in
       CI.
   * - R39
     - A separate PRE write would lengthen every lane by 4 ns.
     - Over the CI budget
     - PRE, POST and the tail code are fields of one register, FFE, set by the
       host's first write.
     - The lanes print their window start (17.92 ns at the corners without
       the enable cycle). The clean-clone CI run of 6a501e8 took 30.0
       minutes and 205.3 CPU minutes on a quiet machine, over the 200 that
       CI aims at (design notes, Three-tap CI budget).
   * - R40
     - Single near-threshold mirror devices: 10 mV offsets took the swing to
       193 mVppd at ss_cold.
     - Fails swing under mismatch
     - Unit-fin mirror arrays above threshold; split bottom sources.
     - ``swing_seeds`` at both slow corners over 20 seeds.
