Design notes
============

Failures met while building the slice, each with its cause and fix, in the
order they were met, and the lane runs that closed the first lane at tt.

The lane, block by block
------------------------

The lane was first closed on behavioural stand-ins (comparator clock
receivers, a serializer in the host's Verilog, a current-source bridge with an
ideal common mode), then the blocks went in as transistors. Every run below
is the ``lane`` bench at tt with post code 8, 127 PRBS7 bits compared, the
channel at 14.24 dB; "schematic" means xschem transistors with wire loads.

.. list-table::
   :header-rows: 1

   * - Lane
     - Errors
     - Eye height
     - Eye width
     - Note
   * - all behavioural
     - 0
     - 79.8 mV
     - 0.77 UI
     - proves bench, channel, receiver and d_cosim; 1 ps step, window at
       19.9 ns
   * - driver as transistors
     - 0
     - 71.4 mV
     - 0.73 UI
     - 0.26 pJ/bit from the driver alone
   * - clock path and serializer as transistors (all of the slice)
     - 0
     - 54.8 mV
     - 0.61 UI
     - DCC code 108, UI mismatch 4.2 ps at the pad

The clock path and the serializer went in together. A later run with the
clock path as transistors and the stand-in serializer (which ran inside the
host's Verilog with delayed assignments) stopped at 5.29 ns with "time
reversal in icarus shim vpi"; its cause was not chased, and the stand-ins were
dropped. No behavioural element is left in the lane or in any cell.

The first full-transistor run gave 83.6 mV, but with the logic clock counted
twice (below), so the sent pattern was every other PRBS7 word; the 54.8 mV
above is the corrected run.

Lane time step
  At 1 ps the whole lane cost 491 s of CPU, over the 8 minutes allowed. At
  1.25 ps it cost 429 s, and moved the eye height by 0.4 % (54.81 to
  54.57 mV) and the UI mismatch by 0.06 ps (4.24 to 4.19 ps), so the lane runs
  at 1.25 ps with KLU and ``reltol=3e-3``.

  On the final slice the lane cost 1.8 to 2.1 CPU s a UI, and the clean-clone
  CI run went over its 200 CPU minutes. The lane's solver steps sit at the
  step ceiling almost everywhere (4582 points in 5 ns at 1.25 ps), so the
  ceiling sets the cost. With the trained codes of the CI run of 4910e70 and
  the same start, 2 ps against 1.25 ps gave at ss_hot an eye of 86.3 against
  87.3 mV, a UI mismatch of 0.69 against 0.77 ps and a CM drift of 1.20
  against 1.19 mV, at 1.22 against 1.80 CPU s a UI; at ff_cold 99.3 against
  100.5 mV, 0.10 against 0.21 ps and 1.53 against 1.57 mV, at 1.49 against
  2.08 CPU s a UI (schematic, 127 bits; three lanes shared the machine). The
  lane now runs at 2 ps. ngspice notes that the analog step passed some of
  the host's event times by up to 1 ps (34 notes in the ss_hot lane); the
  host's edge count still matched the clk2out rises.

  The pad term first went to 2 ps with the lane. In the clean-clone CI run of
  that commit its zero at ff_cold moved from code 88 to 91.2 and the lane read
  0.59 ps at code 91, so ``pad_term_prediction`` read 0.57 ps against 0.5 ps;
  the lane at 2 ps and code 88 read 0.10 ps, so the pad term, whose windows
  are 8 periods long, had moved and the lane had not. The pad term runs at
  1.25 ps again.

  The pulse runs went from 1 ps to 2 ps. At tt the model's eye at 1e-12 fell
  from 34.7 to 33.0 mV (5 %), the timing margin from 0.316 to 0.309 UI and
  the stream's transistor eye from 108.6 to 106.5 mV, for 35 % less CPU; at
  1.5 ps and 1.25 ps the eye read 33.9 and 34.3 mV for 7 and 5 % less. A
  preamble of 48 UI in place of 80 cut 24 % but moved the eye to 30.9 mV, so
  the preamble stays.

DCC code at the pad
  The clock path's own bench cancels the injected 6 ps at ``dmain`` with code
  108, but the first lane measured 4.2 ps at the pad with that code and needed
  code 90. The pad term (below) located the difference at tt. About 2.6 ps of
  it is the 8 GHz mux's pulse-width distortion: ``dmain`` rises about 1.4 ps
  later than it falls, and the clock path's bench reads its 1010-like output
  as even/odd skew, so its code 108 zeroes skew plus pulse width while the
  true skew at ``dmain`` is zero at code 97. The post path is matched
  (``dpost`` follows ``dmain`` within 0.05 ps), and the predrivers, bridge and
  pads add 0.3 to 0.8 ps over the five corners. Nothing after the clock could
  be removed at its source, so the detector senses the pads and the logic
  calibrates on 1010 and on 0101.

Post code at tt
  The ``lane`` bench at tt (DCC code 90, 127 PRBS7 bits, schematic
  transistors, with the hold caps of "Post groups enabled into the bias
  lines" below) was run at eleven post
  codes; codes 1, 3, 5, 7 and 9 were not run. The eye height rose with every
  code, so the lane writes code 15 until the model chooses it.

.. list-table::
   :header-rows: 1

   * - Post code
     - Errors
     - Eye height
     - Eye width
     - Energy
   * - 0
     - 1
     - 8.3 mV
     - 0.250 UI
     - 0.242 pJ/bit
   * - 2
     - 0
     - 20.6 mV
     - 0.375 UI
     - 0.254 pJ/bit
   * - 4
     - 0
     - 34.1 mV
     - 0.500 UI
     - 0.265 pJ/bit
   * - 6
     - 0
     - 46.5 mV
     - 0.578 UI
     - 0.276 pJ/bit
   * - 8
     - 0
     - 63.6 mV
     - 0.672 UI
     - 0.287 pJ/bit
   * - 10
     - 0
     - 76.1 mV
     - 0.766 UI
     - 0.299 pJ/bit
   * - 11
     - 0
     - 82.2 mV
     - 0.781 UI
     - 0.304 pJ/bit
   * - 12
     - 0
     - 89.6 mV
     - 0.828 UI
     - 0.310 pJ/bit
   * - 13
     - 0
     - 95.5 mV
     - 0.844 UI
     - 0.315 pJ/bit
   * - 14
     - 0
     - 100.7 mV
     - 0.859 UI
     - 0.321 pJ/bit
   * - 15
     - 0
     - 105.2 mV
     - 0.844 UI
     - 0.326 pJ/bit

Lane at the corners
  ``signoff run`` of the clean-clone CI script ran the ``lane`` bench at each
  locked corner (its models, supply, temperature and passives), post code 15,
  DCC code 90, 127 PRBS7 bits each, schematic transistors. "25 C op" marks
  the runs that started from the 25 C operating point (below). The UI
  mismatch at ss_cold is over the 2 ps limit with the DCC code chosen at tt,
  and stays open until the duty loop sets the code at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Start
     - Errors
     - Eye height
     - Eye width
     - UI mismatch
     - Energy
   * - tt
     - op
     - 0
     - 103.4 mV
     - 0.859 UI
     - 0.24 ps
     - 0.327 pJ/bit
   * - ss_hot
     - op
     - 0
     - 95.9 mV
     - 0.813 UI
     - 0.99 ps
     - 0.296 pJ/bit
   * - ss_cold
     - 25 C op
     - 0
     - 79.0 mV
     - 0.844 UI
     - 3.70 ps
     - 0.265 pJ/bit
   * - ff_cold
     - 25 C op
     - 0
     - 98.4 mV
     - 0.844 UI
     - 0.13 ps
     - 0.372 pJ/bit
   * - ff_hot
     - op
     - 0
     - 121.1 mV
     - 0.828 UI
     - 1.15 ps
     - 0.422 pJ/bit
   * - ss_hot, wire loads x2
     - op
     - 0
     - 91.2 mV
     - 0.813 UI
     - 0.56 ps
     - 0.299 pJ/bit
   * - ss_cold, wire loads x2
     - 25 C op
     - 0
     - 68.7 mV
     - 0.781 UI
     - 2.97 ps
     - 0.270 pJ/bit

Before the post predrivers shared their outputs, the same deck run by hand at
tt with its start forced to the 25 C path gave 105.1 mV, 0.844 UI and 0.27 ps,
against 105.2 mV, 0.844 UI and 0.28 ps from the plain operating point, so the
start moves the figures by 0.1 %.

Lane bench and logic
--------------------

Flops unknown at t = 0
  d_cosim drives ``rst_n`` low before time zero, so Icarus never sees a reset
  edge and the asynchronously reset flops stay unknown until the first clock
  edge. The internal reset is now ``rst_n`` AND the synchroniser output, and
  the code outputs and ``d`` are held at their reset values while it is low.

Codes at 0 through the operating point
  d_cosim does not run the Verilog before the transient, so at the operating
  point every logic output is 0 (``en`` low, tail code 0) and the reset values
  arrive about 8 ps later. The lane's host now sends the bits whose reset
  value is 1 (``tail2``, ``cm0``, ``dcc7``, ``en``) inverted, and the lane's
  DAC bridges invert them back, so the slice starts from the reset state.

One analysis per ngspice process
  An ``op`` ahead of ``tran`` failed the transient with "This VVP simulation
  has already run and can not be reused" and then hung. Every deck that holds
  the logic runs exactly one analysis.

Two co-simulations in one process
  A behavioural serializer in a second d_cosim instance (Verilator) beside the
  Icarus host crashed ngspice with a segmentation fault at the start of the
  transient; each alone ran. The stand-in serializer was moved into the host's
  Verilog for the behavioural lane, and the transistor serializer replaced it.

PRBS7 matched a whole period early
  The pattern runs from reset, so the received bits also matched the bits
  sent 127 and 254 bits earlier, and the first alignment found a latency of
  13.3 ns. A bit is now compared only with bits sent before it was received,
  and the latest match wins.

Operating point at the cold corners
  At ss_cold and ff_cold the lane stopped before its first time step: the
  whole lane's operating point did not converge (gmin stepping, source
  stepping and the transient ramp all failed), though every block's own bench
  converged there and the lane's did at 25 C with the same models and supply.
  A starting guess from the 25 C solution converged at once, so the failure
  is the solver's reach, not a lost state. Where the operating point fails,
  the lane now solves it at 25 C with the corner's models, supply and
  passives, starts the transient from those node voltages (``.ic`` with
  ``uic``), and lets the 16 ns of bring-up settle them to the corner; it
  prints ``warm_start = 1`` and counts the CPU of all three runs. The reset
  source and the host's bridge outputs take no ``.ic``, since KLU has no
  matrix entry on which to hold them. The first version also left out the
  supplies and clock sources; with ``uic`` every cap to them then started
  uncharged, and the forced warm start at tt gave a 2.9 mV eye. With their
  ``.ic`` it gives the figures of the plain operating point. A plain power-up from zero was tried first
  and rejected: the bias lines charge from the 50 uA reference, and the pad
  common mode reached its level only after about 30 ns at tt and 55 ns at
  ss_cold (driver alone, supplies ramped in 0.3 ns), so the tt eye fell from
  105 to 15 mV inside the lane's 16 ns of bring-up.

Lane cost
  With post code 15 and the post groups' hold caps the lane at tt cost
  514 s of CPU alone on this machine (1.32 s/UI, 390 UI), over the 8 minutes
  allowed. A 1.5 ps step ended with "the host never finished its writes"; its
  cause was not chased and the step stays at 1.25 ps. ``bypass`` saved 3 %
  on a 6 ns slice of the lane and was not kept. ``vntol`` of 10 uV and
  ``abstol`` of 100 pA cut the Newton iterations by 5 % and moved the pad by
  at most 0.32 mV, so the lane keeps them. The post predrivers now share
  their outputs as the main ones do (42 fewer transistors of 488, and every
  post group switches on one edge). The next run took 549 s (1.40 s/UI)
  with 6 % fewer iterations: the time each iteration takes varied by about
  10 % between runs on this machine, more than was saved. Keeping only the
  written vectors (``save``) left every figure the same and took 581 s, with
  the same iterations and 9 % more time in each. The cost stays open after
  these three attempts; the lane keeps the saved-vector list, which holds a
  run's memory to a few megabytes instead of about 0.9 GB. The logic's 26 kit buffers, taken with their extracted parasitics,
  hold 104 of the transistors and 2132 of the 5244 equations.

Pad term from scratch at tt
  In the first clean-clone CI run on the final driver the pad term's 25 C
  operating point failed at tt by source stepping, and by gmin and source
  stepping, for the reset codes too, so the lane and the enable bench at tt
  gave no figure; at ff_cold the corner's operating point from the reset
  codes' nodesets then missed code 192. The lane's own operating point already
  gave the comparator's latch and the detector nodesets from scratch, and the
  pad term did not. With the same nodesets its tt deck converged by source
  stepping in 3.9 s.

  The second clean-clone run still failed the pad term at ff_cold: code 64's
  25 C operating point failed even with those nodesets, and the corner's
  operating point at code 64 then missed from the reset codes' solution. A
  pad term that started every code's transient from the corner's operating
  point at the reset codes (``uic``), as the lane starts before the logic
  writes its DCC code, converged at ff_cold and tt, but moved the pad's zero
  at tt from code 97.8 to 80.0 (2 ns into the run), and was not kept. That
  start left the whole channel charged to post code 0's levels: at tt and
  code 64 the pads were 75 mV off their differential level at 1.0 ns and
  10 mV off at 2.0 ns, with the drop at 1.45 ns when the far end of the
  1.43 ns line reached the pads, so the 1010 window (1 to 2 ns) read -3.8 ps
  against -12.8 ps from the corner's own start.

  The cause of the ff_cold failure was in the solver. Near 0.09 V of the
  stepped supply the whole slice is in weak inversion, and there KLU reported
  a singular matrix (first at a kit buffer's output) and every node went to
  NaN, at 12 of 30 sets of corner and code with no pattern in the code. On
  ngspice's default solver 3 of 30 stalled, where a predriver's early/late
  pair needed more than the 50 Newton iterations a source step that
  ``itl2`` allows. The kit's BSIM-CMG model has no voltage limiting, so
  Newton across any change of code, even one bit, put NaN on every node in
  its first iteration, which is why the start from the reset codes' solution
  failed too. The pad term's operating points now run on the default solver
  with ``itl2=200``, as the lane's do, each code is solved from its own
  levels at 25 C and then by Newton at the corner, and the transient starts
  from that solution. All 30 sets converged, the four other corners gave the
  second CI run's zero and slope exactly, and the ff_cold lane ran (0 errors,
  100.7 mV, 0.31 ps, pad term error 0.21 ps, schematic, 127 bits).

  With the final cells (20-fin predriver pull-ups, the 8 GHz mux's data
  devices beside its output, the larger start-up kicks) the third CI run
  failed the pad term's 25 C source stepping again, at code 64 at tt and
  code 192 at ff_cold. Where source stepping fails, the pad term now ramps
  the supply at 25 C in 40 steps on the default solver, with the inputs held
  at their levels, and Newton starts from the ramp's last point; at tt code
  64 that converged. A ramp on KLU failed at a kit buffer's output, as
  source stepping had. The fourth CI run then failed the lane's own 25 C
  source stepping at ff_cold, so the lane falls back to the same ramp; on
  that run's deck the ramp converged and Newton at 25 C took 10 iterations
  from its top.

Comparator latch left metastable
  Source stepping uses the nodesets only at its first step, and every
  operating point it reached, in the lane and the pad term at every corner,
  held the comparator's SR latch at its metastable point (q and qb at 0.33 to
  0.37 V). The comparator is idle in both, so no figure moved. Newton at the
  corner now starts with the latch decided low, in the same 13 to 15
  iterations.

Adjuster kicked its own code lines
  The lane at tt measured 2.0 ps of UI mismatch at DCC code 98, where the pad
  term predicted 0.05 ps, and the first lane had needed about 8 codes less than
  the pad term's deck on the same cells. The DCC switches (up to 64 fins) hung
  directly on the code pins, which the logic drives through kit buffers. The
  adjuster's load node swings rail to rail at 8 GHz and kicked the code lines
  through the switches' gate capacitance (``dcc6`` moved 0.52 to 0.85 V at
  tt), differently on the two edges, so it added 1.6 ps of duty at ``ck8`` and
  1.95 ps at the pads, and bent the line against code (+2.04 ps at code 64,
  -0.60 ps at 192). The pad term's ideal code sources hid it. Replacing only
  the lane's eight DCC buffers by ideal followers moved the pad from 2.00 to
  0.24 ps, while the logic's launch time, the time into the run and the
  ``.ic`` start moved it by less than 0.1 ps. Each code bit now has its own
  inverter pair inside the adjuster, a driver a quarter of its switch and
  0.1 fF of decoupling a switch fin, so the code pins see one logic input.
  Ideal and buffered codes agree within 0.03 ps at codes 64, 98 and 192, and
  the pad term now drives its codes through the kit buffer as the lane does.

Nodesets under KLU
  The first attempt at starting a cold lane from its own operating point gave
  the corner's operating point the 25 C node voltages as nodesets in the
  transient's deck. KLU refused one of them ("KLU mode cannot create a new
  element") and the run ended "out of memory". The operating point is now a
  run of its own on the default solver, where the nodesets hold, and the
  transient starts from that solution with KLU. At ss_cold the operating point
  from the 25 C nodesets took 2.6 s.

Restart at the slice pins
  The lane counts breaks of the PRBS7 recurrence in the bits read at the slice
  pins, and the first version allowed the restart 1.5 ns after the host's last
  write. At tt the restart's last break came 1.63 ns after the write, and the
  lane failed. A restart breaks the recurrence on at most seven bits from the
  first restarted one, so those seven are now the restart, which must begin
  within 2.5 ns of the write, and any later break fails the lane.

Operating point with keepers
  With the latch keepers the tt lane's operating point from scratch failed in
  source stepping, with a singular matrix first at a keeper in the 8 GHz mux.
  The comparator's latch needs a decided start too, or gmin stepping leaves it
  at its metastable point. Every lane now solves its operating point in a run
  of its own with nodesets on the comparator and detector, and falls back to
  the 25 C solution as nodesets where that fails.

Sparse solver
  The lane ran on ngspice's default sparse solver. KLU cut a 4 ns slice of the
  behavioural lane from 37.9 s to 24.8 s of CPU, so every lane deck sets it.

UI mismatch read through data-dependent jitter
  The lane at tt, compared after a re-enable, read 1.07 ps of UI mismatch at
  the trained code, where the pad term predicted 0.07 ps. Its window's 127
  bits start at another phase of PRBS7 than the plain lane's, and there the
  falls after a one-UI run lay 3 at even boundaries and 13 at odd ones. With
  the pad's data-dependent jitter (a crossing after a one-UI run about 2 ps
  earlier than one after a longer run), that uneven spread read as UI
  mismatch. The measure already averaged rises and falls apart for
  pulse-width distortion; it now also averages crossings after a one-UI run
  and after a longer run apart, and fails when any of the four classes has
  fewer than two crossings on either parity. The same run reads 0.37 ps, the second CI run's tt lane
  0.04 ps as before, and the ss_hot lane of the new predriver 1.27 ps
  against 1.19 ps. A synthetic PRBS7 with 2 ps of such jitter and no
  mismatch reads 0, and 3 ps of mismatch under it reads 3 ps.

Common-mode drift in the lane's window
  After the predriver repair the lanes at ss_hot and ff_cold read 2.39 and
  2.04 mV of common-mode drift against 2 mV (clean-clone CI run of 4910e70).
  A lane at ss_hot that also saved the bias nodes showed the cause: the CM
  reference ``vref`` stood at 332 mV in the corner's operating point, read
  393 mV 20 ps into the transient and came back with a time constant of about
  2 ns, still 1.7 mV away 10 ns later. The transient began from the operating
  point through ``.ic`` and ``uic``, which sets the node voltages but leaves the
  devices' inner nodes (drain, source and the thermal node of BSIM-CMG) at 0 V,
  so every device kicked its nodes in the first picoseconds; the DCC write was
  not the cause (a lane that wrote the reset DCC code drifted the same). The
  transient now takes the corner's solution as nodesets and solves its own
  operating point by Newton from it (four iterations), and the lane refuses a
  start that came from the pseudo-transient. With the same codes ``vref`` holds
  at 332.0 mV from t = 0, and the drift reads 1.19 mV at ss_hot and 1.57 mV at
  ff_cold (schematic, 127 bits; eye 87.3 and 100.5 mV, UI mismatch 0.77 and
  0.21 ps, as before within 0.1 mV and 0.02 ps). In the clean-clone CI run of
  1826e96, at the 2 ps step, the drift read 0.13 to 1.70 mV at the five
  corners, the largest at ss_cold.

  The drift is the change across the window of the line fitted through it.
  Over one period that line also takes in the part of the pattern's own
  common-mode wander that leans one way, which is most of the 1.57 mV at
  ff_cold. The lane now prints beside it ``cm_period_drift_mv``, the change of
  the 16-UI mean over one PRBS7 period, where the pattern repeats and its wander
  cancels: 1.10 mV at ss_hot and 0.04 mV at ff_cold on the same runs, and
  0.04 to 1.10 mV in the CI run of 1826e96 (0.93 mV at ss_cold, where the
  line read 1.70 mV). The row still judges the fitted line. An earlier fit that added the transitions of
  the last 8 to 32 UI as regressors swung from +0.1 to -2.4 mV at tt with the
  number of UI taken, and was dropped.

Duty loop and comparator
------------------------

Comparator offset at the pads' gain
  The logic bench first ran on a detector of the pads' own gain, 1.8 mV/ps at
  ss_cold. At ff_cold a comparator offset of 30 or 45 mV then put one trip at
  code 0 (trips 0 and 175), and at tt 45 mV did the same, since the pad's zero
  at code 90 lay only 20 ps from code 0. A gain stage after the swap (an NMOS
  pair of 32 one-fin units a side in weak inversion, gain 4.6 to 7.3) now
  raises the detector output to 11.1 to 17.0 mV/ps, and the comparator's
  offset referred to the pads is 0.99 to 1.54 ps per sigma (``strongarm``,
  20 seeds, every corner). It also lifts the common mode from the pads'
  0.33 V to about 0.5 V, which the NMOS comparator needs at ss_cold.

The midpoint of 1010 and 0101 cancels the offset on its own
  Shifting the pattern one UI reverses only the skew term, so a comparator
  offset acts like pulse-width distortion and drops out of the final code. A
  copy of the loop that skipped the swap still wrote a good code at +-25 mV.
  The logic bench therefore checks each trip code against the model within
  1 ps, which a loop without the swap misses by about 20 ps.

SR latch loading
  A NAND SR latch fed straight from the StrongARM's outputs loaded them by the
  state it held, and a 0.5 mV input was decided the wrong way at tt. Inverter
  buffers on both outputs now drive a NOR latch.

Comparator operating point
  Newton from 0 V failed on the comparator, and at the cold corners on the
  detector's tail and the swap inverter; gmin stepping then left the SR latch
  metastable (both outputs near 0.34 V). Nodesets on the detector and
  comparator nodes fix it. The 20-copy offset decks still fell back to gmin
  stepping at ss_cold (51 s each), so they take their nodesets from a
  one-copy operating point.

Time step inside a decision
  The transient stopped with "timestep too small" inside comparator decisions,
  with the trapezoidal rule at ff_cold and with Gear at tt: a 4 to 5 ps step
  through the regeneration had been accepted and none converged after it. The
  benches put 2 ps breakpoints along the strobe edges and retry with the
  other method after such a stop; figures come only from runs that ended.

Offset search
  A search steered by the comparator's early output difference failed at tt,
  because that difference did not predict the decision near the trip. It is
  now a bisection on decisions. With both cells seeded the search took 11.6
  CPU minutes; each seeded detector is now solved from its operating point and
  each seeded comparator searched behind a nominal detector (33 to 73 s). A
  first version drew both cells from one seed stream, which correlated their
  offsets; each cell has its own stream.

Model
-----

Taps that don't superpose
  Driving the post tap alone at code 15 gives 11.4 mV of DC swing per unit at
  the receiver, against 12.2 mV per unit for the main tap at code 0 (tt). The
  bridge compresses near its largest levels (about +-47 units), so the main
  tap's pulse is smaller with the post tap enabled: with the post tap static at
  code 15 its peak falls by 2.6 % at ss_cold, 7 % at tt and 11 % at ff_hot,
  and its slow tail shrinks more than its peak. The model composes the main
  pulse taken at code 0 with 15 units of the post pulse, so its peak-distortion
  eye errs on the safe side, most at ff_hot, where it is closed at 1e-12
  (-36.7 mV at P = 15) while its PRBS7 eye of the lane's bits is within 8 %
  of the transistors.

  Attempt 1 linearised the model about the code in use: the pulse bench also
  took the main pulse at code 15 with the post tap static, and the model
  interpolated the main pulse in the code. The ff_hot eye at 1e-12 opened
  to +12.2 mV (tt 29.0, ss_hot 15.4, ss_cold 24.1, ff_cold 33.3 mV), but its
  PRBS7 eye of the lane's bits at ff_hot was 90.9 mV against 74.3 mV on the
  transistors, 22.4 % apart, over the 20 % of the agreement row: a main pulse
  taken with the post tap held low sees only the compressed transition level,
  while the run bits that set the inner eye are not compressed. It was not
  kept.

  Attempt 2 took the main pulse with the post tap held low or held high and
  chose between them by the previous bit. It was worse on both rows: ff_hot
  fell to -92.4 mV at 1e-12 and its PRBS7 eye of the lane's bits to 50.4 mV
  (32.2 % off), tt to -20.4 mV (73.0 mV, 9.0 % off). The held levels are far
  from symmetric (run high plus run low comes to +35 mV at tt and +76 mV at
  ff_hot), which no data stream shows: the same pulse bench driven by 2.5
  periods of PRBS7 gave 81.7 mV at ff_hot where the held pulses composed
  50.4 mV.

  Attempt 3, kept, takes the two pulses inside a PRBS7 stream at P = 15: a
  one set in place of a zero after a zero, and after a one, each less the
  plain stream. The model adds the pulse of the previous bit's kind for every
  one, and finds the worst case by one pass over the bits with two running
  sums, which for a linear driver is the old main cursor less every other
  cursor. Codes 1 to 14 are interpolated between code 0 and code 15. The
  composed stream eye lands within 1 to 6 % of the transistors' at every
  corner, and the model's eye of the lane's bits is within 2.7 % of the
  lanes of the second CI run at tt, ss_cold and ff_hot. At ff_hot the eye at
  1e-12 is +1.6 mV, but setting the bit at five other places in the stream
  gave -7.8 to +2.4 mV, since the next two bits move the set bit's pulse by
  up to 9 mV at cursor 2, so that figure is not a firm pass. The pulse runs
  grow from 30 to 47 ns of transient.

Long runs and the bathtub
  The model also runs 2^20 bits of PRBS31 from the same pulses, with the
  budget's random jitter (0.5 ps rms) and noise (1 mV rms) drawn per bit from
  a fixed seed, and fits each side of the bathtub as a dual-Dirac line on the
  Q scale (points with at least 10 errors and a ratio of 1e-3 or less). At
  tt, ss_hot and ss_cold its timing margin at 1e-12 agrees with peak
  distortion within 0.017 UI (0.313, 0.341 and 0.276 UI against 0.309,
  0.324 and 0.275), while at ff_cold and ff_hot it reads 0.023 and 0.037 UI
  less (0.290 and 0.289 UI), since a straight line on the Q scale treats the
  bounded ISI that shapes the tails between 1e-3 and 1e-5 as Gaussian. Its
  eye height at 1e-12 reads 5 to 22 mV below peak distortion for the same
  reason (tails of 2.1 to 3.2 ps rms against 0.5 ps of random jitter) and is
  printed, not judged. Seeds 1, 2, 3 and 31 moved the tt margin within
  0.313 to 0.323 UI. Weighting the fit by the square root of each point's
  error count was needed: with equal weights the deepest points, near 10
  errors, moved an edge by 1.2 ps at 2^17 bits. The long run costs 8 to 9 CPU
  s a corner (``model`` runs of the code of ac21143, schematic pulses).

Pad term
--------

Slice operating point
  With the latch keepers ngspice's default sequence failed on the slice's
  operating point. Gmin stepping did not converge in minutes, source stepping
  failed at ss_cold and at some codes at tt and ff_hot, and the
  pseudo-transient took up to 175 s to fail. Where it converged after 5 to
  10 ns it left the bias hold caps far from DC (pads near 0 V, ``pmain`` off
  by 0.18 V). The pad term solves the corner's header at 25 C by source
  stepping alone, then starts Newton at the corner from those nodesets
  (0.4 s at ss_cold), and refuses any operating point that the
  pseudo-transient reached.

Crossed corners
---------------

Each block's shortest bench was run once at four crossings of the
specification's ranges that the locked corners leave out (``make crossed``,
configuration ``bench/extended.toml``, outside CI): slow transistors cold with
high resistors and capacitors (``x_ss_cold_slow_rc``), fast transistors hot at
the low supply (``x_ff_hot_low_vdd``), and slow and fast transistors against
fast and slow passives (``x_ss_hot_fast_rc``, ``x_ff_cold_slow_rc``). The
table holds the second set of runs, on the driver with the 20-fin predriver
pull-ups and the 8 GHz mux with its data devices beside the output
(schematic, one run each). ``settle`` and ``lane`` are long runs and were not
run there; the pad term and the serializer run as the sweeps at the locked
corners.

.. list-table::
   :header-rows: 1

   * - Bench
     - x_ss_cold_slow_rc
     - x_ff_hot_low_vdd
     - x_ss_hot_fast_rc
     - x_ff_cold_slow_rc
   * - ``dcc`` step / reach
     - 0.295 / 37.4 ps
     - 0.179 / 21.9 ps
     - 0.299 / 36.1 ps
     - 0.177 / 21.9 ps
   * - ``swing``
     - 446 mVppd
     - 524 mVppd
     - 408 mVppd
     - 523 mVppd
   * - ``rl``
     - -8.66 dB
     - -8.65 dB
     - -9.01 dB
     - -7.83 dB (missed)
   * - ``deemph`` range / step
     - 8.68 / 0.67 dB
     - 8.51 / 0.65 dB
     - 8.60 / 0.66 dB
     - 8.84 / 0.68 dB
   * - ``cm`` worst of 20 seeds
     - 21.1 mV
     - 22.2 mV
     - 19.5 mV
     - no figure at an 8 ps step, 22.6 mV at 4 ps
   * - ``cmloop`` phase margin at P = 0 / 15
     - 58.4 / 47.0 deg
     - 65.9 / 52.6 deg
     - 61.1 / 49.5 deg
     - 62.8 / 52.0 deg
   * - ``duty_detect`` ripple
     - 1.30 mV
     - 0.58 mV
     - 0.48 mV
     - 1.87 mV
   * - ``strongarm`` sigma
     - 1.346 ps
     - 1.141 ps
     - 1.460 ps
     - 1.055 ps
   * - ``model`` eye at 1e-12 / timing margin
     - 30.2 mV / 0.294 UI
     - 38.0 mV / 0.326 UI
     - 28.6 mV / 0.316 UI
     - 40.7 mV / 0.331 UI

- Return loss misses at ``x_ff_cold_slow_rc``: -7.83 dB at P = 15 and 8 GHz
  in the transition-bit state. The pad's 150 fF a side scales with cfac and
  adds to the drains of fast devices at -40 C, and the locked corners never
  pair ff devices with cfac 1.15. At ff and -40 C it was -8.08 dB with rfac
  and cfac at 0.85, -8.59 dB with rfac 1.15 and cfac 0.85, -7.58 dB with
  rfac 0.85 and cfac 1.15, and -7.91 dB at 0.665 V with both at 1.15. It
  stays listed in ``signoff/pending``.
- The comparator bench's operating point at ``x_ss_cold_slow_rc`` fell to
  gmin stepping, which left the SR latch metastable (q and qb at 0.333 V)
  despite the nodesets. The bench now solves the nominal detector and
  comparator at 25 C, sets the latch to a decision, and runs Newton alone at
  the corner; every later deck starts from that solution, and a run whose
  latch is balanced fails. At tt the figure is unchanged (1.23699 ps).
- ``cm``'s worst seed stopped with "timestep too small" at ``dmain`` 1.17 ns
  into its PRBS7 transient at ``x_ff_cold_slow_rc`` and at the locked
  ff_cold, under its 8 ps step ceiling, once the predriver pull-ups grew. The
  ceiling is now 4 ps.
- The CM loop at ``x_ff_cold_slow_rc`` and P = 15 has an even-mode gain peak
  of -0.50 dB at 266 MHz, where its phase is -54 degrees.

Channel
-------

Ladder dispersion
  Plain LC sections of 1 mm added 6.5 ps of delay at 8 GHz and 27 ps at
  16 GHz against the distributed line. A mutual inductance of 1/12 of a
  section between neighbours cancels the leading phase error; with 1.25 mm
  sections the error is 0.5 ps at 8 GHz and 2.4 ps at 16 GHz, with no extra
  nodes.

Loss lumped too coarsely
  Loss lumped every fourth section made a resonance near 15 GHz (+4.7 dB at
  16 GHz). Lumped every second section it moved to about 30 GHz, where the
  channel is below -38 dB.

Inductor notes
  Each channel instance printed its whole inductor list (about 130 kB a log).
  ``.option indverbosity=1`` in the subcircuit keeps only the check that the
  inductance matrix is positive definite.

Repeated end time
  ngspice wrote the last time point twice, and the pulse comparison failed on
  times that did not ascend. Repeated times are dropped; decreasing times still
  fail.

Pulse error from integration
  Trapezoidal integration at 1 ps makes the transient about 0.25 ps later than
  the AC response over the 1.43 ns line, which is most of the 0.69 % pulse
  error.

Driver
------

High-gain CMFB nearly unstable
  A five-transistor OTA driving the top-source gates put one pole at its
  output (about 2.5 MHz) and a second at the pad common mode, which carries
  the line's even mode (about 65 pF): 120 MHz crossover, 13 degrees of phase
  margin and ringing at start-up. The CMFB now follows the current-summing
  scheme of "High Speed LVDS Driver for SERDES", Section 3: the reference-side
  currents are summed in a PMOS diode that is itself the top-gate line, a
  dummy diode holds the sense drains level, and the tails run from the main
  tail bias. At tt this gives 21 dB of loop gain, an 82 MHz crossover and
  63 degrees (``driver_cmloop``).

Gate-line kicks
  Charge from the bridge's top and bottom nodes kicked the bias lines by about
  30 mV through Cgd during the dead time, so the transition bit came out low
  (3.96 dB of de-emphasis at P = 8, where an ideal bridge gives 5.1 dB).
  Decoupling of 0.3 pF on the top-gate line and 0.5 pF on each bottom-gate
  line fixed it; the top-gate cap is kept small to hold phase margin.

Predriver skew
  Two inverters for the true and complement phases, with cross-coupled
  inverters between them, left 8 to 10 ps between phases. An inverter beside
  an always-on pass gate, with cross-coupled alignment, gives at most 1.1 ps
  for 1 to 8 units of load.

Tail DAC compression
  The bottom sources' output resistance compressed the main current to 2.28
  to 5.23 mA over the codes. Re-weighting the code branches to 28 + 9, 18, 36
  fins gives 2.04 to 5.37 mA (``driver_tail``).

Return loss against the headroom of finding R8 (open)
  An ON switch shows its internal node at the pad, about 33 aF a PMOS fin and
  25 aF an NMOS fin. With 64-fin PMOS switches the top stack met 0.12 V but
  the return loss was -8.3 dB at tt with 354 fF a side. At 40 fins it is
  -9.0 dB with 317 fF a side (167 fF of devices and wire beside the pad,
  against the 100 fF budget), and the top stack needs 130 mV. Both budgets
  can't be met with these sizes; the switches stay sized for return loss and
  the headroom is judged at the slow corners when ``swing`` and ``deemph``
  exist.

Post groups enabled into the bias lines
  The first post-code sweep on the lane at tt gave eye heights that jumped
  about with the code (61.9 mV at P = 8, 13 mV at P = 15, with errors at
  P = 0 and 1). The pad common mode collapsed when the host's POST write
  enabled a post group: 0.5 pF of decoupling on each post group's gate line
  sat behind the group's pass switch, charged to the rail while the group
  was off, and dumped that charge into the main top- and bottom-gate lines
  when the switch closed. Each group's hold cap now stays on the main line
  through its own resistor (80 to 10 kohm, about 10 ns) while the group is
  off, the pass switch moves only the group's gate line onto it, and the caps
  scale with the group (125 fF a unit on top, 100 fF at the bottom). The
  same sweep then rose steadily with the code (Post code at tt, above), and
  ``driver_post_step`` steps the post code on the driver with PRBS7 running:
  from 0 to 15 the pad common mode moves at most 5.6 mV and the top-gate line
  2.9 mV (tt, schematic).

Dead zone at the predriver crossing
  One output pair drove both switch types and crossed at VDD/2, where neither
  conducts, so the source drains collapsed and dumped their charge at every
  transition (558 mVppd peak against 417 settled at tt, CM dips of 15 to
  30 mV). Each predriver now has two pairs. The PMOS drives are NOR stages
  with a stacked pull-up that cross near 0.07 V, and the NMOS drives are NAND
  stages that cross near 0.57 V, so both switches of a kind are on together at
  every crossing. The ``swing`` bench now gives 474 mVppd peak against 412
  settled at tt, with 12.6 mV of CM peak-to-peak.

An enable that stops the bridge
  Disabling used to rail the bias lines. The post hold caps behind 10 ns
  resistors kept the post tap biased, so the pads still swung 270 mVppd, and
  the restart took longer than the lane's window (19.8 mV of eye in the
  ``enable`` bench). The enable now acts only in the predrivers: every switch
  is held on, so the pads carry no swing (0.9 to 2.0 mVppd) while the bias
  and the CM loop keep running, and the driver comes back within 4.3 to
  6.4 ns at every corner (``settle``).

Post-group holds and loop margin
  The post groups' hold resistors now give about 0.5 ns on top and 0.8 ns at
  the bottom. That loads the top-gate line near the loop's crossover, so the
  CMFB's sense pairs, tails and summing diodes were doubled at the same
  current density (0.05 uA a sense fin). Cutting the bias lines' decoupling
  to 0.1 and 0.25 pF cost 0.6 dB of return loss at tt and 0.9 dB at ff_cold,
  because the gates must hold firm at 8 GHz, so both caps went back to 0.3
  and 0.5 pF.

Start-up from a supply ramp
  The bias lines charged from the 50 uA reference through about 2 pF, and the
  driver took 30 ns at tt and 55 ns at ss_cold to reach its common mode. Two
  kicks now act only while it starts: a detector charges the bottom-gate line
  from vdd until it is near its level, and a detector on the taps pulls the
  top-gate line down while both taps sit below a threshold. Each is slowed by
  10 fF, so data never fires it, and the sequencer waits 40 ns after reset.

  After the bottom-gate line took 3 pF for return loss the start took
  30.9 ns at ss_cold and 31.5 ns at ss_hot, against the 30 ns of the
  power-on row. The 4-fin bottom-line kick fired about 3 ns after the ramp
  and let go 24 to 55 mV below the line's level, which then crept up with a
  time constant of about 4 ns, and the tap detector let go only when a tap
  reached 320 mV at ss_cold, past its settled 317 mV, so the pads overshot by
  35 mV and the loop rang past 30 ns. The bottom-line kick now has 12 fins on
  a 2-fin load, fires at 1.1 to 1.6 ns and lets go between 22 mV below and
  9 mV above the line's level, and the tap detectors are 12 fins on a 3-fin
  load and let go with the taps 60 to 140 mV below their level. The start
  takes 21.2 ns at tt, 28.1 ns at ss_hot, 26.8 ns at ss_cold, 20.0 ns at
  ff_cold and 18.8 ns at ff_hot (``settle``, schematic). On a scratch deck
  that powers up, writes tail 0 and CM 0, runs PRBS7 and then writes tail 7
  and post 15, neither kick fired after the ramp at four corners; that check
  is not a project bench.

Post-step settling read against a reference run
  At P = 15 the 16-UI mean of the pad common mode follows each block's
  transition density and wanders by 1.9 to 3.3 mV. Read against its own mean
  over the next 127 UI, that wander put the post step at 15.4 ns at ff_cold
  and 11.9 ns at ss_cold, although the error 8 ns after the step was under
  1 mV. The ``settle`` bench now repeats its deck with the post code at 15
  from the start and the same bits at the same times, and reads the post
  step's settle time and its error at 8 ns on the difference of the two
  runs' 16-UI means. The wander cancels exactly, a tail that outlasts the
  window still counts, and the wander is printed as a figure of its own.
  The post step settles in 2.8 to 5.3 ns at every corner, and the bench
  takes 145 to 196 CPU s a corner.

Settle deck time step
  The ``settle`` deck stopped with "timestep too small at node iref" at the
  enable edge with 20 ps code edges or a 25 ps step ceiling. It runs with
  50 ps code edges and a 10 ps ceiling.

Return loss at the high post codes (open)
  The ``rl`` bench takes the worst over all post codes. Return loss worsens
  steadily with the code and is worst at 8 GHz in the transition-bit state,
  because every enabled post unit adds its source and switch drains at the
  pad. P = 0 meets -8 dB with 0.65 to 1.0 dB to spare, while P = 15 gives
  -8.07 dB at tt, -7.73 dB at ss_cold and -7.90 dB at ff_cold.

Headroom at ss_hot (open)
  At P = 15 and CM code 3 the main and post top sources sit about 9 mV below
  saturation at the transition-bit peak at ss_hot (``swing``); every other
  corner and code keeps 15 mV or more.

Driver operating points without limiting
  The levels deck of ``deemph`` solved each state by a fresh operating point
  at 25 C and then swept the temperature. With the data held low at P = 15
  that point failed at ff_hot (ff models, 0.735 V, rfac = 1.15) by source
  stepping and by ngspice's own order, and so did x_ff_cold_slow_rc, which
  has the same DC deck. The kit's BSIM-CMG model has no voltage limiting, so
  Newton overshoots wherever a large step turns devices on: a diode-connected
  80-fin nmos_lvt fed 50 uA fails plain Newton (iterates at 2.6 and 4.7 V)
  and solves by source stepping, and Newton from a solved neighbour code ran
  past 1e50 V. The state itself is regular (154 and 176 mV across the
  transition copy's tail sources). A supply ramp at the corner's temperature
  failed 4 of 18 states at x_ss_cold_slow_rc near 22 mV of supply at -40 C,
  so every driver deck now ramps the supply at 25 C and then runs Newton at
  the corner from that solution, the lane's order with a ramp in place of
  the fresh solve. ngspice's own order, which ends in its pseudo-transient,
  is no longer a fallback, and a log that shows one fails the run. Where
  both methods converge the figures agree (8.6791 against 8.679 dB at
  x_ss_cold_slow_rc).

  The ``rl`` bench's warm sweeps then failed at ff_hot at P = 13, where the
  refused pseudo-transient had been reached before; it now ramps each code's
  supply at 25 C and runs Newton at the corner from there (-8.68 dB at
  ff_hot).

  The 0011 deck, which holds the clock path and the serializer, then failed
  its operating point at ff_hot in the third CI run with a singular matrix at
  a latch keeper, as the pad term had at ff_cold. Decks with the serializer's
  latches now solve their operating points on ngspice's default solver with
  200 Newton iterations a source step, as the lane does (8.62 dB at ff_hot).

Switch gates that never finish rising at ss_hot
  After the PMOS switches grew to 56 fins, the lane at ss_hot gave 30.4 mV
  of eye with no errors, against 67 mV from the model, while tt and ss_cold
  stayed near 75 to 80 mV. A driver deck fed with ideal PRBS7 data gave the
  same 35 mV at ss_hot, so the serializer was not the cause (its own
  pattern-dependent delay, 3.3 ps between a bit after a one-UI run and after
  a longer run, costs about 8 mV on the model). The NOR stages' stacked
  pull-up, 10 fins against about 450 fins of switch gates per predriver, left
  the switch that turns off at 0.46 VDD after one UI at ss_hot, so isolated
  bits came out short and low, the worst an isolated 0 after a run of 1s.
  The stack is now 20 fins. On the same driver deck (PRBS7, 125 bits, P =
  15, schematic) the eye went from 35.4 to 85.7 mV at ss_hot, 74.6 to
  93.2 mV at tt and 83.3 to 93.8 mV at ff_cold, and the pad common mode's
  peak-to-peak fell at tt and ff_cold. Widening the NAND stacks of the NMOS
  drives to 14 fins changed nothing and was not kept, and 28 fins on the
  NOR stacks gave 5 mV more at ss_hot with more CM peak-to-peak.

Bench cost
  ``settle`` ran 32 ns of PRBS7 on the unmerged driver (about 560 devices) for
  4.5 CPU minutes a corner. It now builds its deck with the driver's arrays
  merged as the lane merges them (67 to 72 s), and its figures agree with the
  unmerged deck within a few tens of microvolts, one swing settle time aside
  (0.38 ns at ss_cold, where the 1 % criterion is a knife edge). ``cm`` took
  5.3 to 13 minutes a corner: its source-first operating points fell into
  ngspice's transient operating point (6.5 minutes to fail at ss_hot), and
  every seed started four fresh operating points. The source-first attempt now
  turns that off, and every seed starts by Newton from the nodesets of the
  copy without offsets (80 to 125 s a corner, figures within 13 uV).

Shunt and operating points in the driver benches
  The configuration's ``rshunt=1e8`` made the driver's operating point fail at
  ss_cold at P = 12 by every method, and a fresh operating point at ss_cold
  failed at some post codes too. The driver-only decks leave the shunt out
  (the serializer's deck keeps it, since its latches need it), reach every
  operating point by a temperature sweep from 25 C, and solve it on the
  ladder's exact DC equivalent (2.96 ohm a leg), while every transient runs
  on the ladder itself.

Clock path and serializer
-------------------------

Memory in the 8 GHz mux
  The 8 GHz mux put a bit on its output 3.3 ps later when the bit two UI
  before it differed (ss_hot, 1.8 ps at tt), and its A and B inputs differed
  by 1.13 ps on PRBS7 against 0.53 ps on 1010, so the pad term, which runs
  1010 and 0101, under-read the lane's mismatch at ss_hot by 0.96 ps (row
  ``pad_term_prediction``). Each tri-state stack had its data device at the
  rail and its clock device at ``m``, so the node between them kept the level
  of that input's previous bit and shared it onto ``m`` when the clock
  opened. The data devices now sit beside ``m`` and the clock devices at the
  rails, so the inner node holds the last level on ``m`` whatever the older
  bit was, and the output's PMOS went from 6 to 8 fins to match its rise to
  its fall. On a deck of the mux driving four predrivers with PRBS7 (125
  bits, schematic) the memory fell to 1.7 ps at ss_hot and 0.6 ps at tt, the
  A-to-B difference on PRBS7 and on one-UI runs came within 0.24 ps of each
  other, and the rise-to-fall difference fell from 1.65 to 0.27 ps; the
  clock-to-output delay grew by 5.6 ps, which only adds latency.

Duty adjuster on asymmetric loads
  Loading one edge with MOS varactors or switched capacitors collapsed the
  narrowed pulses at ss_hot, and the code-128 offset moved about 14 ps between
  corners because n-type and p-type loads track differently. The adjuster is
  now two NOR stages: the first shortens the high time by half the range, the
  second lengthens it by NMOS-switched capacitors on one rising edge, so only
  one kind of load matters and the offset tracks. At tt the step is 0.224 ps
  and the range +30.0 / -27.1 ps about code 128 (``dcc``); scratch runs gave
  0.358 ps at ss_hot and +18.7 / -16.6 ps at ff_cold.

Varactors and floating loads
  PMOS varactors with drain, source and bulk on one code line gave a singular
  matrix. They became NMOS-switched capacitors. The 10 Mohm DC path each first
  had was later removed, because a load capacitor that floats while its switch
  is off needs no level.

Floating dynamic nodes
  The operating point failed at some DCC codes at tt and at ff_cold: the
  dynamic latch nodes and the inner nodes of the clocked stacks had no DC
  path, and each had been given a 100 Mohm bleed to vss. No such resistor can
  be built, so the bleeds are gone. Each storage node of the latches now has a
  clocked keeper, a 1-fin inverter that senses the node and a 1-fin clocked
  inverter that drives it back while the latch holds; the keeper is off while
  its latch is open, so a write never fights it. Inner stack nodes may still
  float at DC, and ``rshunt=1e8`` in the configuration's ``[spice]`` options
  gives them a path for the operating point. The latch pair lost 6 to 9 ps of
  setup and gained 4 to 5 ps of hold, other margins moved by less than 1 ps,
  and the serializer's power rose from 38 to 50 uW at tt (``serializer``,
  every corner, schematic).

The 8 GHz clock arrived late
  ck8 runs about 74 ps behind the bench clock, through the receiver, the
  adjuster and the buffer, so the 8 GHz muxes first had 11 ps of hold. They
  moved to the other ck8 edge, with a two-inverter matching delay in clkbuf8.
  That delay first sat as capacitors on the splitter nodes and cost 21 ps of
  duty distortion; a separate inverter pair with 3:2 fins fixed it.

Latch-pair hold
  The latch pair's hold was only its clock-to-output delay, 19 ps. A 2 fF load
  on its output inverter raised it to 43 ps.

Control-block and unit traps
  In a ``let`` of a control block, ``>`` is taken as an output redirect (use
  ``gt``), and ``10M`` is 10 milliohm (use ``10meg``).

Integration
-----------

Predriver back-driving the mux
  In the first transistor lane the serializer's output never rose above
  0.24 V. The predriver split its input between an inverter and an always-on
  pass gate with a cross-coupled pair behind it, so four predrivers in
  parallel drove their keepers back into ``dmain`` through the pass gates, and
  the 8 GHz mux lost. In the driver's own bench ``dmain`` came from a 50 ohm
  source, which hid it. The predriver now starts with its own inverter, and
  its outputs swap phases to keep the polarity.

Logic clock counted twice
  With the transistor clock receiver, the host's writes ended at 6.6 ns
  instead of 12.6 ns: every slow ``clk2out`` edge crossed the ADC bridge's
  0.28 to 0.42 V band through the unknown level, and Icarus counts both
  0 to x and x to 1 as rising edges. The PRBS still compared clean, because
  the sent bits are read at the slice pins, so only the write time showed it.
  The bridge's band is now 4 mV about VDD/2.

The enable lane as CI's longest run
  The second clean-clone CI run took 39.5 minutes on 8 cores and 174 CPU
  minutes. signoff starts the runs in the order of the rows, so the
  ``enable`` bench, whose rows come after the locked ones, started 14 minutes
  in and ran alone for its last 20 minutes (7 minutes of its own training and
  17 of lane, 41 ns of simulated time against 26 ns for a lane). The lane at
  tt now clears and sets the enable itself before its restart, and the enable
  rows read that run, so the separate bench and its second training are gone.
  The host now clears the enable with its first write and writes POST and
  DCC while the slice is off, which takes the place of the two ``wclk``
  cycles of waiting and opens the window 4 ns sooner. The lane's training
  leaves out the pulse bench's middle-code run, which only feeds the
  ``model`` bench's printout of the post tap's binary weights.

  The clean-clone CI run of 4910e70 then took 30 min 9 s on 8 cores and
  225 CPU minutes, against an aim of 30 minutes and 200 CPU minutes. The
  pulse runs inside a PRBS7 stream cost 281 to 315 CPU s a corner where the
  six isolated pulses took about 106 s, and they run twelve times (five
  ``model`` runs and seven lanes); the lanes ran at 1.8 to 2.1 CPU s a UI.
  The budget stays open.

  In one run made while other simulations shared the machine, every lane
  passed signoff's default 30 minutes and was stopped with no figure. The
  lane bench now allows 60 minutes, since the tt lane alone takes about
  25 CPU minutes.

  The run of 9661741 took 35 min 58 s and 249 CPU minutes. Four changes
  followed. The ``model`` bench and the lane's training ran the same five pulse
  decks at each corner; a run is now kept under ``build/simcache`` by the hash
  of its deck and of every file that the deck includes, and the second bench
  to ask for it copies its log and output (the ``model`` bench prints
  ``pulse_runs_shared``). A bench's ngspice runs that do not depend on each
  other now run side by side, each in its own folder on one thread (three at
  most): the pulse decks, and the pad term's two codes beside the detector.
  Each run's CPU time now comes from its own process, so that runs side by
  side are not counted in each other's time. The lanes other than tt, whose
  enable cycle makes it the longest run, lower their own scheduling priority
  (nice 5). The lane and the pulse runs step at 2 ps and the pad term at
  1.25 ps (Lane time step). The clean-clone CI run of 1826e96 took 27 min
  19 s on 8 cores and 185 CPU minutes (user and system time of ``.ci/run``),
  and every ``model`` run took its five pulse decks from the lanes.
  signoff ran the seven lanes side by side from the start, so every other
  bench waited for the eighth core until the lanes ended; ``settle`` started
  21 minutes in and set the end. The run of c7628c3, with the pad term at four
  periods a pattern, the doubled-load rows and the model's long run, took
  21 min 47 s and 159 CPU minutes.

Doubled wire loads
------------------

Pad term at large codes
  With every wire load doubled the ss_hot lane stopped in its pad term: at
  DCC code 192 the pattern at the pads moved by 94.7 ps at the switch from
  1010 to 0101, where the check allowed one UI within a quarter period. The
  adjuster's step grows with the wire loads, and at code 192 the even UI at
  the pads was 64 ps longer than the odd one, so the rising edges moved by a
  UI plus half of that. The check now expects that shift, with the skew of
  the rising edges taken from the midpoint of the two patterns' mismatch; a
  record with 64 ps of skew passes and the same record without the switch
  still fails. The pad term also reads four periods a pattern (one ``clk2``
  cycle, so every serializer path once) in place of eight, for a quarter less
  CPU; at wire loads x1 the zero moved by 0.4 code at ss_hot and 0.6 code at
  ff_cold.

Eye closed at ss_hot
  Past the pad term, the ss_hot lane with doubled loads trained DCC code 89
  and then read 3.53 ps of UI mismatch, 4 errors in 127 bits and an eye of
  -29.5 mV. Every error and most of the lost margin sit in the even bits
  (worst margin by bit position mod 8: 3.0, 13.9, -10.5, 42.4, -25.0, 12.3,
  -4.8 and 23.1 mV). At ss_cold the same loads give 0 errors, a 77.8 mV eye
  and 0.71 ps, and at tt, ff_cold and ff_hot 0 errors, 93.0, 98.6 and
  115.2 mV and 0.32, 0.82 and 1.00 ps (``make margins`` runs of 31be36d,
  schematic, 127 bits). The pad term, which runs 1010 and 0101, put the zero
  about 6 codes from where the PRBS7 lane needs it, against 0.3 ps or less at
  the estimated loads, so the doubled loads make the serializer's and the
  predrivers' timing depend on the pattern at ss_hot. At the pads the lone
  bits of one parity shrink to as little as 43.5 ps and 96 mV (57.9 ps and
  218 mV on average), where the other parity keeps 54.5 ps and 232 mV and
  the estimated loads give 60.0 ps and 232 mV or more for both, so a
  retiming stage passes some bits late. The latch pair was the stage
  (Latch pair into the post mux, below).

Figures that do not move
  The de-emphasis range and step and the common-mode error read the same at
  both wire loads (8.47 to 8.87 dB, 0.65 to 0.68 dB and 15.8 to 23.3 mV),
  since they come from settled levels and operating points. The return loss
  moves by up to 0.07 dB, to -8.01 dB at ff_cold (P = 15, 8 GHz), and the
  peak swing by 1.4 mV, to 387.4 mVppd at ss_cold.

Serializer margins
  The serializer bench now bisects every stage in one set of trials: the
  logic's launch for the first stage, the bench's 4 GHz clock for the 4 GHz
  muxes and its 8 GHz clock for the 8 GHz muxes, each stage judged on its own
  outputs against its own inputs. Each of the ten runs (five corners, wire
  loads x1 and x2) cost 409 to 485 CPU s, run with ngspice on signoff's
  header and cells of this checkout. Without a supply ramp the bench's
  operating point failed at ss_cold and the aborted run printed 0 errors; the
  supplies now ramp over 50 ps and a run that stops early counts as failed.

  * The latch pair that delays the odd bit for the post mux settles 106 ps
    after its ck8 edge at ss_hot with doubled loads (79 ps with the estimated
    loads, 62 ps at tt), which leaves the post mux 19 ps of setup, and 5 of
    32 bits are wrong at ``dpost``. This is the doubled-load lane's failure
    at ss_hot. Its slave latch, two inverters and the 2 fF on ``qb`` set that
    delay; sizing them for about 60 ps at ss_hot with doubled loads while
    keeping 25 ps of hold at ff_cold is the likely fix, not yet tried.
  * The 4 GHz muxes take their bit early: 38 to 88 ps of setup against 138 to
    162 ps of hold, 15 % of the bit at ss_hot with doubled loads, since ck4b
    is not delayed with the first stage's clock-to-output time.
  * The first stage takes the logic's data from 225 ps before to 188 to
    225 ps after clk2p, so at +200 ps the setup side misses by 50 to 88 ps
    while the hold side keeps 100 ps. A window of 450 ps centred on the
    launch holds about +-125 ps at 20 % of the 500 ps bit, not +-200 ps.
  * The 8 GHz main mux keeps 23 to 47 ps of setup and 31 to 78 ps of hold;
    at ff_cold and ff_hot the setup figure lies between 23 and 31 ps, which
    the 7.8 ps steps do not resolve against the 25 ps needed.
  * Main-to-post skew is 0 to 3 ps at ``dpost`` and at the predrivers' PMOS
    gates (3.0 ps at ss_hot with doubled loads). The predrivers' NMOS gates
    lead their PMOS gates by 5.1 to 8.4 ps on a rise and trail by 1.0 to
    2.0 ps on a fall, as designed so that the switches cross with a path on.

  The committed deck, run through ``signoff sim`` at tt and at ss_hot with
  doubled loads, gives the same figures as those runs (at ss_hot 5 errors,
  and the pair's window 18.8 ps of setup and 106.2 ps of hold).

Latch pair into the post mux
  The latch pair is a flip-flop on ck8 whose output the post mux takes at
  the next rising edge of the same clock. Its delay from that edge must
  outlast the mux's hold and still leave the mux its setup before the next
  edge. With a 1-fin slave, a 1-fin inverter into 2 fF and a 2-fin inverter,
  the delay ran from 33.7 ps at ff_cold to 106.2 ps at ss_hot with doubled
  loads (78.6 ps with the estimated loads), a spread of 3.2. At ss_hot the
  doubled wires alone added 10 ps on the 1-fin slave's node and 13 ps more
  on the capacitor's node. Two designs were tried, each on scratch copies
  of the serializer deck and then through the bench.

  * The first gave the slave 3 fins and put a 4-fin inverter into 15k and
    1 fF ahead of a 4-fin output inverter. The delay fell to 28.0 to
    60.2 ps, and the ss_hot lane with doubled loads ran clean (0 errors in
    127 bits, 76.1 mV, 0.72 ps, schematic). The post path's setup through
    the pair then read 0 ps at ss_cold with doubled loads with a bound of
    31 ps, where the main mux kept 31 ps. The pair's 1-fin master takes the
    odd bit beside the main mux's 2-fin b latch, sets up more slowly, and
    the wider slave tripled its load.
  * The second, kept, has a 2-fin master and slave, a 4-fin inverter into
    8k and 1 fF and a 4-fin output inverter. The resistor holds the output
    back at the fast corners, and its RC spreads as rfac times cfac (0.72
    to 1.32), less than a gate delay. The delay runs from 23.3 ps at
    ff_cold to 55.4 ps at ss_hot with doubled loads.

Pair delay judged against the post mux
  The bench first took the pair's setup as the bit less its delay, which
  left out the post mux's own setup. A scratch sweep of the delay found that
  the post mux at ss_hot with doubled loads loses bits once the pair moves
  about 88 ps after the edge, 37 ps before the next one, and one trial whose
  window read 34.7 ps failed. The bench now drives a replica of the post
  mux, with its own bench clocks, clock path, ck8 load and supply, from a
  bit stream whose change after each edge is bisected in the same runs as
  the other stages. The pair's margins are its delay against the latest
  and earliest change that the replica takes: 88.4 and -13.1 ps at ss_hot
  with doubled loads, 112.8 and -7.5 ps at ff_cold. The post mux keeps the
  old bit even when its input changes 7.5 ps before the edge, since a
  change takes longer than that to cross the closing latch, so hold asks
  little of the pair and setup sets its delay.

4 GHz muxes sampling early
  The 4 GHz muxes took their bits 38 to 88 ps after the bits change and
  138 to 162 ps before the next change, 15 % of the 250 ps bit at ss_hot
  with doubled loads. ck4b leaves its receiver with ck2b, while the first
  stage's outputs change one clock-to-output after ck2b, and the 1-fin
  input latches of the 4 GHz muxes need about 40 ps ahead of their edge.

  * Attempt 1: the 4 and 8 GHz clocks each passed a four-inverter delay
    cell (three of 1 fin, then one of 2 fins, no capacitors) ahead of their
    receivers, so ck4 moved 16 ps later at ff_cold and 45 ps at ss_hot with
    doubled loads, and ck8 moved with it. The serializer bench then gave
    the 4 GHz muxes 87.5 to 100 ps of setup and 112.5 to 125 ps of hold at
    every corner and wire load, with the 8 GHz stages where they were
    (runs of 8b0d1b7). A delay cell between each receiver and its load, with
    0.2 to 1.5 fF on 1-fin stages, had been tried first on scratch decks: it
    delayed ck8 by 3 to 30 ps less than ck4, because its slow nodes did not
    swing fully at 8 GHz. The clean-clone CI run of cdf1b56, with the cells
    in, missed the pad term row at ss_cold (0.65 ps against 0.5 ps, 0.45 ps
    in the run of 6fd7e41), and the pad term's error rose from 0.09 to
    0.32 ps at ff_cold and from 0.02 to 0.30 ps at ff_hot. A scratch
    comparison of PRBS7 and 1010 at the serializer's outputs, with the old
    and the new latch pair behind the cells, moved the even/odd skew by
    under 0.4 ps, within the noise of its 32 bits. The cells were taken
    out, and the clean-clone CI run of 9596c02, with the new latch pair
    alone, gave 0.49, 0.07 and 0.09 ps at ss_cold, ff_cold and ff_hot, so
    the cells moved the pad term, by a mechanism not yet found.
  * Attempt 2, kept: every latch mux's input latches went from 1 to 2 fins
    (the clocked inverter into ``xa`` and the pass gate into ``yb``), and
    the clock path stayed as it was. A scratch bisection of the 4 GHz clock
    alone at ss_hot with doubled loads read 43.75 ps of setup with 1 fin and
    62.5 ps with 2, whether the first stage had the wider latches or not.
    The serializer bench (runs of da471c0, below) gives the 4 GHz muxes 75
    to 100 ps of setup and 137.5 to 150 ps of hold at every corner and both
    wire loads, and the 8 GHz stages within one bisection step of their
    earlier figures. Each mux adds 2 fins to each clock phase, which adds
    0.6 to 0.9 ps to the clkrx delay, and the first stage's window grows by
    6 to 13 ps on its late side and loses under 1 ps on its early side
    (scratch runs of the first-stage bench with 1-fin latches). The 8 GHz
    clock path and every net it drives are as before. The lane's pad term
    has not run on this change; the pad term bench alone is compared below
    (Pad term with the new first stage).

Serializer bench
  * The search for the ck8 edge that takes word 1 starts 20 ps after the
    ck4b edge that does, not at a fixed 990 ps. With ck8 45 ps later (the
    delay cells above) the fixed search found the edge one 8 GHz cycle
    early and counted 36 errors.
  * The nominal trial runs to 3.3 ns in place of 3.15 ns. At ss_cold with
    doubled loads and the delay cells, the last post bit was read after the
    run had ended, the failed measure kept the level of the bit before, and
    the bit check counted 1 error. A read past the end now counts as a
    failed measurement.
  * The 8 GHz brackets span 100 ps in place of 125 ps, which puts 25 ps
    (20 % of the bit) on the bisection grid with 6.25 ps steps at no extra
    run. The main mux's setup at ff_cold and ff_hot read 25 ps with
    31.25 ps failing in the runs of 8b0d1b7, where it lay between 23 and
    31 ps before.

Serializer margins with the new latch pair
  The serializer bench on the new latch pair and the clock path without
  delay cells (runs of 6707ec5 through ``signoff sim``, schematic, every
  corner at both wire loads, with that commit's 125 ps brackets) gives
  margins in ps against 50 ps (4 GHz) and 25 ps (8 GHz stages and the
  pair), with 32 bits checked each run.

  .. list-table::
     :header-rows: 1

     * - Corner
       - Wire loads
       - 4 GHz setup / hold
       - 8 GHz main setup / hold
       - Post path setup / hold
       - Pair delay
       - Pair setup / hold
       - Bit errors
     * - tt
       - x1
       - 75 / 137.5
       - 31.25 / 62.5
       - 39.0625 / 62.5
       - 31.5
       - 73.2 / 39.0
       - 0
     * - tt
       - x2
       - 62.5 / 137.5
       - 31.25 / 62.5
       - 31.25 / 62.5
       - 38.2
       - 62.4 / 51.3
       - 0
     * - ss_hot
       - x1
       - 62.5 / 137.5
       - 46.875 / 46.875
       - 46.875 / 46.875
       - 44.2
       - 56.5 / 57.3
       - 0
     * - ss_hot
       - x2
       - 37.5 / 162.5
       - 31.25 / 31.25
       - 0 / 31.25
       - 55.4
       - 33.0 / 68.5
       - 0
     * - ss_cold
       - x1
       - 75 / 137.5
       - 39.0625 / 54.6875
       - 46.875 / 54.6875
       - 36.2
       - 68.5 / 49.4
       - 0
     * - ss_cold
       - x2
       - 50 / 150
       - 31.25 / 46.875
       - 31.25 / 46.875
       - 45.7
       - 50.9 / 58.8
       - 0
     * - ff_cold
       - x1
       - 87.5 / 137.5
       - 23.4375 / 78.125
       - 23.4375 / 78.125
       - 23.3
       - 89.5 / 30.8
       - 0
     * - ff_cold
       - x2
       - 87.5 / 137.5
       - 23.4375 / 78.125
       - 23.4375 / 78.125
       - 27.2
       - 81.6 / 34.7
       - 0
     * - ff_hot
       - x1
       - 87.5 / 137.5
       - 31.25 / 78.125
       - 31.25 / 78.125
       - 28.9
       - 79.8 / 36.4
       - 0
     * - ff_hot
       - x2
       - 100 / 125
       - 25 / 75
       - 31.25 / 75
       - 33.7
       - 71.0 / 41.2
       - 0

  * The pair keeps 30.8 ps of hold at ff_cold and 33.0 ps of setup at
    ss_hot with doubled loads, and more everywhere else.
  * The 4 GHz muxes keep 37.5 ps of setup at ss_hot with doubled loads
    (4 GHz muxes sampling early, above).
  * The main mux's setup at ff_cold reads 23.4375 ps with 31.25 ps failing,
    which the 125 ps brackets of these runs do not resolve against 25 ps.
  * The post path has no trials of its own: it follows the main mux's, and
    a trial that moves the 8 GHz clock moves the 4 GHz one too. At ss_hot
    with doubled loads its setup reads 0 with 31.25 ps failing, in trials
    where the 4 GHz muxes fail as well. A scratch copy of the bench that
    leaves the 4 GHz clock in place read 50 ps for the post path and
    43.75 ps for the main mux there, so the 0 is the bench's, not the
    circuit's.
  * The doubled-load lanes on the same code run clean: at ss_hot 0 errors
    in 127 bits, 76.0 mV and 0.64 ps at DCC code 89, at ss_cold 0 errors,
    78.1 mV and 0.63 ps at code 107 (lane runs of 6707ec5, schematic).

Doubled-load lanes after the repair
  With the new latch pair, the doubled-load lanes outside CI (``signoff
  sim`` runs of a7539f4, schematic, 127 bits each) give 0 errors at tt,
  ff_cold and ff_hot, eyes of 93.2, 98.1 and 115.3 mV and 0.28, 0.76 and
  0.94 ps of UI mismatch. Their pad term is 0.14, 0.76 and 0.85 ps from the
  lane, as it was before the repair (0.81 and 0.92 ps at ff_cold and
  ff_hot), so at the fast corners the doubled loads make the pads' timing
  depend on the pattern more than 1010 and 0101 show. No doubled-load row
  judges the pad term; ``doc/margins.rst`` prints it.


Logic flow
----------

The ``flow`` bench (``make flow``) runs the kit's stock OpenROAD flow on
``txlogic`` for asap7, then OpenSTA on the routed netlist and its extracted
parasitics. OpenSTA runs once with the slow Liberty (SS, 0.63 V, 100 C) and
once with the fast (FF, 0.77 V, 25 C), each corner with its own numbers from
the interface budget and a 5 % derate early and late. The derate that it
prints is read back from the worst ``d`` path of each kind, as that path's
delay from the ``clk2g`` port after the derate over its delay before.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - Cells
     - ``ASAP7_USE_VT = LVT``
     - the slice and the lane's stand-in buffer on ``d`` are lvt, so the
       logic's output timing follows theirs across corners
   * - Corners
     - ``CORNER = WC`` for synthesis, ``CORNERS = slow fast`` with the WC and
       BC NLDM lists
     - the stock flow repairs only one corner otherwise
   * - Margins
     - 10 ps for setup, 20 ps for hold
     - the flow's own timing carries no derate; with 10 ps of hold margin the
       ``d`` paths at fast came out 0.1 ps inside the budget's early edge
       (Interface budget, below)
   * - Timing repair
     - ``SKIP_CTS_REPAIR_TIMING = 1``; ``flow/post_cts.tcl`` reads the SDC
       again with ``clock_tree_built`` set, then repairs and legalises
     - port budgets count from the built tree
   * - Floorplan
     - 40 % utilisation, placement density 0.60
     - routes clean in four iterations
   * - Pins
     - ``clk2g`` in the middle of the left edge, ``d`` on the same edge
     - keeps the ``clk2g`` wire inside ``clk2out_load`` (below)
   * - Threads
     - 3
     - counted in the CI budget

The SDC (``flow/txlogic.sdc``) is written at run time with the budget's
numbers ahead of it. ``clk2g`` has a period of 500 ps and the ``clkrx`` delay
as its source latency. The ``d`` output delays count from a virtual clock at
the slice's ``clk2p`` pin, which has no latency, so ``clkrx`` is counted
once: ``-max`` is the period less the late edge and ``-min`` the negative of
the early edge. ``wclk`` is a divide-by-4 generated clock on its port, after
the gate that follows the divider's flop. Its exceptions are these.

.. list-table::
   :header-rows: 1

   * - Paths
     - Constraint
     - Reason
   * - APB inputs and ``word``, from ``wclk``
     - 1000 ps in, setup over four ``clk2g`` cycles, hold at the launching
       edge
     - taken only on the tick, at the ``clk2g`` edge that raises ``wclk``
       next
   * - ``prdata``, to ``wclk``
     - 1000 ps out, setup over one ``wclk`` period, hold against the
       previous sampling edge
     - loads on the tick that ends a setup phase and never changes at the
       edge that samples it
   * - trips to the DCC code, result and flag
     - setup over four cycles
     - the sum is taken on the tick after the last trip
   * - ``rst_n``, ``decision``
     - false
     - asynchronous; each passes a two-flop synchronizer
   * - codes, ``swap``, ``strobe``
     - false
     - slow levels and strobes: the sequencer waits 8 ns after a write, the
       duty loop strobes 16 ``wclk`` cycles after a code and reads the
       decision through its synchronizer

The flow repairs both corners in one session on one SDC. That SDC takes the
slow latency and late edge for setup. For hold it takes the fast early edge,
moved later by the difference of the two latencies, since the fast corner's
arrival there carries the slow latency. A latency given as a ``-min`` and a
``-max`` value instead put 15 ps between the launch and capture of every
internal path in a trial on the synthesised netlist, 15 ps more of setup
and of hold than the circuit needs. The flow therefore does not see the slow
corner's early edge or the fast corner's late edge, and only the final
OpenSTA runs judge those two.

Duty loop sum in one clk2g cycle
  On the synthesised netlist at slow, with ideal clocks, the sum of the four
  trips into the DCC code, result and flag missed setup by 299 ps (a trial
  of the stock flow at RVT had shown -552 ps). The loop took the sum on the
  ``clk2g`` cycle after the tick that stored the last trip. Its FINISH step
  now waits for the next tick, and the SDC gives those paths four cycles.
  The logic bench (29 cases, 0 failures, the same trips and codes as
  before) and the reset test (45 outputs, none unknown) pass.

Combinational read data
  ``prdata`` was a mux of the ``clk2g`` registers, sampled by the user's
  side on ``wclk``. A register that changes on the last ``clk2g`` cycle
  before that edge has 500 ps less the output delay, while the hold check at
  the edge asks for the delay of the ``wclk`` divider and gate. On the
  synthesised netlist ``prdata`` missed setup by 150 ps and hold by 173 ps,
  with no room between. The read data is now registered on the tick that
  ends the setup phase, so a read returns the register as it stood one
  ``wclk`` period before it is sampled.

wclk latency through the reset synchronizer
  In the first routed run the flow put 189 hold buffers on ``prdata`` (6.8 %
  of the area), and the final fast-corner run still found 172 ps of hold
  slack there. OpenSTA took ``wclk``'s late latency through the reset
  synchronizer's flop and the gates after it, which is longer than the
  divider's path into the ``wclk`` gate, and with both corners in one
  session the flow gave the divided clock the slow corner's latency at the
  fast corner too. ``prdata`` now loads only on the tick that ends a setup
  phase and clears on an idle tick, so it never changes at the edge that
  samples it, and its hold is checked against the sampling edge one
  ``wclk`` period before the load. The flow adds no hold buffer.

clk2g load over the budget
  The first routed run left the ``clk2g`` pin in the top left corner with
  the tree's root buffer at the core's centre. The port carried 1.69 fF of
  wire and up to 0.60 fF of pin, 2.22 fF at slow and 2.29 fF at fast against
  the budget's 2 fF. ``flow/pins.tcl`` now puts the pin in the middle of the
  left edge, which leaves 1.03 fF of wire.

Every ``d`` bit leaves its flop's QN through one inverter, since the kit's
resettable flop has only an inverted output, and then through the port
buffer that the flow adds (``d_cells_after_flop = 2`` at both corners). The
table gives the ``signoff sim`` run of the ``flow`` bench on 99228e2 (1509
cells, routed result, extracted parasitics), with the budget's first
estimates: ``clkrx`` 30 and 15 ps, ``d`` windows of 200 to 330 ps at slow
and 110 to 200 ps at fast, and ``clk2out_load`` 2 fF.

.. list-table::
   :header-rows: 1

   * - Figure (5 % derate)
     - Slow
     - Fast
     - Limit
   * - Worst setup slack
     - 34.5 ps
     - 59.4 ps
     - >= 0
   * - Worst hold slack
     - 21.2 ps
     - 11.3 ps
     - >= 0
   * - ``d`` setup slack
     - 71.3 ps
     - 59.4 ps
     - >= 0
   * - ``d`` hold slack
     - 21.2 ps
     - 11.3 ps
     - >= 0
   * - ``d`` arrival from the ``clk2g`` edge, ``clkrx`` excluded
     - 191.2 to 228.7 ps
     - 106.3 to 125.6 ps
     - the window less ``clkrx``: 170 to 300 ps at slow, 95 to 185 ps at
       fast
   * - ``clk2g`` port load, pins and wire
     - 1.55 fF
     - 1.63 fF
     - <= 2 fF

The detailed router left no violation, and the derate read back is 5.0 %.
Counted from ``clk2p``, ``d`` changes from 221.2 to 258.7 ps at slow and
from 121.3 to 140.6 ps at fast. The worst setup path at slow runs from the
``wclk`` divider's flop through the tick into a trip register of the duty
loop. The run took 6 min 12 s and 661 CPU s (11.0 CPU minutes) with 3
threads, of which routing took 2 min 43 s.

First stage and the interface budget
------------------------------------

First stage sampling too early
  The first stage took ``d`` at the falling edge of ck2, about 260 ps after
  clk2p, and accepted a change from 225 ps before clk2p to 188 to 225 ps
  after it (serializer runs of 6707ec5). The logic launches ``d`` from
  ``clk2out``, so ``d`` changes one clkrx delay, the logic's clock tree, a
  clock-to-output and a wire after clk2p: about 100 ps at the fast corners
  and 300 to 350 ps at the slow ones. At the interface budget's late edges
  (200 ps fast, 330 ps slow) the setup margin was about 25 ps at ff and
  -105 to -142 ps at ss, against the 100 ps (20 % of the bit) that each
  side needs.

  The four first-stage muxes now take ``d`` at the rising edge of ck2 that
  follows the logic's launch. Only ck and ckb swap on each mux: a mux still
  shows its a bit first after the edge that takes it and the 4 GHz muxes
  still take it 125 ps later, so the bit order at ``dmain`` and ``dpost`` is
  unchanged, and ``d`` spends half a clk2 period more between the logic and
  the pads.

  * The window of ``d`` at the pins now runs from 3 to 6 ps to 476 to 493 ps
    after clk2p at every corner and both wire loads (First-stage figures,
    below). Its early end is the clkrx delay less the latch's hold, and its
    late end the next ck2 rise less the setup, so the middle sits at 240 to
    249 ps against 225 ps for the logic's expected 100 to 350 ps.
  * A retiming latch on ``clk2out`` would give the same window with eight
    more latches on the 2 GHz clock. A delay of about 15 ps on each ``d``
    input would centre the window on 225 ps, but it grows at the slow
    corners, where setup is the logic's tighter side, and it takes eight
    more buffers. Neither was taken. The short side is hold at the fast
    corners (104 ps at the budget's 110 ps edge), which the logic's flow can
    pad.

First-stage bench
  ``first_stage`` runs the serializer's first stage and 4 GHz muxes (the
  subcircuit ``serializer_front`` of the serializer level) on the 2 and
  4 GHz receivers from the bench clock sources, with the budget's logic
  clock pin on ``clk2out`` and a kit buffer on every ``d`` pin, as in the
  lane. Each run sends eight words, one a clk2 period. Two word boundaries
  are early trials and two are late ones, and every ``d`` bit toggles at
  each of them, rising at one and falling at the other. Every bit is read at
  the first stage's outputs and again at the 4 GHz muxes' outputs.

  * Run 0 puts every change in the middle of the budget's window and must
    pass; run 1 puts the trials 400 ps either side and must fail on both
    sides; runs 2 to 7 bisect both sides at once to 6.25 ps. A bracket end
    that does not behave, a failed measure or a run cut short prints every
    margin as -1000 ps.
  * The kit buffer's delay (10.6 to 21.9 ps) is measured in run 0 and taken
    out of the sources. Each change is read at the pins, a late trial at its
    earliest pin and an early one at its latest.
  * The 8 GHz stage on ``even`` and ``odd`` stands as 0.8 fF, the larger of
    its input capacitances in its two clock states at tt (0.22 and
    0.80 fF).
  * The first version held the whole clock path and serializer and cost
    10 CPU minutes at tt, 85 % of it in device evaluation. Without the
    8 GHz stage and clock path, and at a 2 ps step (which moved the window
    by 0.04 ps), it costs 115 to 155 CPU s a corner.
  * Ideal stand-ins in ``tests/test_first_stage.py`` (flip-flops at a known
    instant behind ideal receivers and buffers) check the window, the
    margins, the corner's edges, a slow pin on either mux input, and the
    failures above.

First-stage figures
  ``signoff sim`` runs of da471c0 (schematic, one run a corner and wire
  load, three side by side), with the budget of that commit: ``d`` may
  change from 200 to 330 ps at ss and 110 to 200 ps at ff, tt takes 155 to
  265 ps, and the clkrx delay must lie between 15 and 30 ps. Times in ps
  from the clk2p pin's rising edge.

  .. list-table::
     :header-rows: 1

     * - Corner
       - Wire loads
       - clkrx delay
       - Earliest / latest change
       - Hold at the early edge
       - Setup at the late edge
       - clkrx margin
       - CPU s
     * - tt
       - x1
       - 10.73
       - 5.2 / 491.6
       - 149.8
       - 226.6
       - -4.3
       - 115
     * - tt
       - x2
       - 11.24
       - 5.5 / 485.3
       - 149.5
       - 220.3
       - -3.8
       - 143
     * - ss_hot
       - x1
       - 13.79
       - 3.7 / 482.9
       - 196.3
       - 152.9
       - 16.2
       - 115
     * - ss_hot
       - x2
       - 14.64
       - 4.1 / 476.1
       - 195.9
       - 146.1
       - 15.4
       - 154
     * - ss_cold
       - x1
       - 12.21
       - 3.4 / 489.4
       - 196.6
       - 159.4
       - 17.8
       - 118
     * - ss_cold
       - x2
       - 12.91
       - 3.6 / 476.5
       - 196.4
       - 146.5
       - 17.1
       - 155
     * - ff_cold
       - x1
       - 8.65
       - 5.7 / 492.9
       - 104.3
       - 292.9
       - -6.4
       - 149
     * - ff_cold
       - x2
       - 8.95
       - 5.9 / 492.8
       - 104.1
       - 292.8
       - -6.1
       - 153
     * - ff_hot
       - x1
       - 9.51
       - 6.0 / 492.9
       - 104.0
       - 292.9
       - -5.5
       - 145
     * - ff_hot
       - x2
       - 9.87
       - 6.2 / 486.6
       - 103.8
       - 286.6
       - -5.1
       - 136

  * Every margin at the budget's edges holds 100 ps; the setup margin at
    the early edge and the hold margin at the late edge are larger by the
    width of the budget's window (110 ps at tt, 130 ps at ss, 90 ps at ff).
  * The clkrx delay is 8.6 to 14.6 ps, so the budget's fast number (15 ps)
    lies above it at tt and at the ff corners, and
    ``first_stage_clkrx_budget`` misses there. With that number the flow
    would take the logic's clock up to 6.4 ps later than it comes, and
    ``d`` as much earlier. The row stands in ``signoff/pending`` until the
    budget is set from these figures.

Serializer margins with the new first stage
  The serializer bench on da471c0 (``signoff sim`` runs, schematic, every
  corner at both wire loads, 32 bits at ``dmain`` and ``dpost`` each run)
  bisects the first stage about the middle of the budget's window in 25 ps
  steps and prints its margins at the budget's edges. It now reads the
  budget's ``clk2out`` load (2 fF and the wire) in place of 5 fF. Margins in
  ps against 100 ps (first stage), 50 ps (4 GHz) and 25 ps (8 GHz stages
  and the pair); every run had 0 bit errors and took 460 to 539 CPU s.

  .. list-table::
     :header-rows: 1

     * - Corner
       - Wire loads
       - First stage window / hold / setup
       - 4 GHz setup / hold
       - 8 GHz main setup / hold
       - Post path setup / hold
       - Pair delay
       - Pair setup / hold
     * - tt
       - x1
       - 10 to 485 / 145 / 220
       - 100 / 137.5
       - 37.5 / 68.75
       - 37.5 / 68.75
       - 31.5
       - 73.2 / 39.0
     * - tt
       - x2
       - 10 to 485 / 145 / 220
       - 87.5 / 150
       - 31.25 / 62.5
       - 31.25 / 62.5
       - 38.2
       - 62.4 / 51.3
     * - ss_hot
       - x1
       - 15 to 465 / 185 / 135
       - 75 / 150
       - 43.75 / 50
       - 50 / 0
       - 44.2
       - 56.5 / 57.3
     * - ss_hot
       - x2
       - 15 to 465 / 185 / 135
       - 75 / 150
       - 31.25 / 37.5
       - 37.5 / 37.5
       - 55.4
       - 33.0 / 68.5
     * - ss_cold
       - x1
       - 15 to 490 / 185 / 160
       - 75 / 137.5
       - 43.75 / 56.25
       - 50 / 56.25
       - 36.2
       - 68.5 / 49.4
     * - ss_cold
       - x2
       - 15 to 465 / 185 / 135
       - 75 / 150
       - 37.5 / 62.5
       - 43.75 / 50
       - 45.7
       - 50.9 / 58.8
     * - ff_cold
       - x1
       - 5 to 480 / 105 / 280
       - 100 / 137.5
       - 25 / 87.5
       - 31.25 / 75
       - 23.3
       - 89.5 / 30.8
     * - ff_cold
       - x2
       - 5 to 480 / 105 / 280
       - 100 / 137.5
       - 25 / 87.5
       - 25 / 75
       - 27.2
       - 81.5 / 34.7
     * - ff_hot
       - x1
       - 5 to 480 / 105 / 280
       - 100 / 137.5
       - 31.25 / 75
       - 31.25 / 75
       - 28.9
       - 79.8 / 36.4
     * - ff_hot
       - x2
       - 5 to 480 / 105 / 280
       - 87.5 / 137.5
       - 25 / 75
       - 25 / 75
       - 33.7
       - 71.0 / 41.2

  * The first stage's window agrees with the first-stage bench within its
    25 ps steps, and both margins hold 100 ps at the budget's edges.
  * The 4 GHz muxes keep 75 ps of setup or more, where they kept 37.5 ps at
    ss_hot with doubled loads.
  * The main mux's setup at ff_cold (both loads) and ff_hot (x2) passes the
    25 ps trial, with 31.25 ps failing, so the 100 ps brackets now resolve
    it on this clock path.
  * At ss_hot with the estimated loads the post path's hold reads 0, with
    50 ps failing, in trials where the 4 GHz clock moves too; the main mux
    holds 50 ps in the same trials, and the post path read 46.9 ps in the
    runs of 6707ec5. The bench still needs trials of its own for the post
    path.
  * The latency from the first stage's edge to ``dmain`` is 189 to 265 ps,
    as before; the pair's delay and margins are unchanged.

Pad term with the new first stage
  The pad term switched ``d`` from 1010 to 0101 at a bench clk2 rise, which
  is now the first stage's own edge, so the switched word could be taken in
  the middle of its change. ``d`` now switches half a period later, in the
  middle of the first stage's window, and the first stage still takes it
  about 250 ps after the switch; the 0101 window still opens 1 ns after it,
  and the run is 250 ps longer. The pad term bench alone at ss_cold
  (``signoff sim`` runs, schematic) gives the same figures to five digits
  on 1010 before and after the change (runs of 07f9e71 and da471c0), and on
  0101 moves by 0.17 ps at the pads, which moves the midpoint's zero from
  code 106.15 to 106.40 (0.09 ps). A scratch run that opened the 0101 window
  250 ps later again, at the clk2 phase of the old one, moved it another
  0.13 ps, so at ss_cold the pads' 0101 figure depends on where its window
  falls by that much. The lane, which the ``pad_term_prediction`` row
  compares with it, was not run on this change.

Interface budget
  ``spice/interface.sp`` holds the numbers that the logic and the slice must
  agree on, against the rising edge of clk2p at the slice's pin. The flow's
  SDC, the ``first_stage`` deck, the lane, the serializer bench and the
  decks that load ``clk2out`` all read it.

  .. list-table::
     :header-rows: 1

     * - Number
       - Value
       - Set by
     * - ``clkrx_slow``
       - 16 ps
       - above the 13.8 to 14.6 ps that ``first_stage`` measures at the ss
         corners, so the flow's setup check sees the logic's clock no earlier
         than it comes
     * - ``clkrx_fast``
       - 8 ps
       - below the 8.6 to 9.9 ps at the ff corners, for the hold check
     * - ``clk2out_load``
       - 2 fF
       - the routed logic's clock port presents 1.63 to 1.74 fF
     * - ``d_early_slow``, ``d_late_slow``
       - 150, 330 ps
       - the first stage's window (4 to 476 ps) less 100 ps each side
         holds the routed logic's slow arrival with room on both
     * - ``d_early_fast``, ``d_late_fast``
       - 125, 250 ps
       - the first stage needs 106 ps at the ff corners and the logic
         arrived from 114 ps, so the early edge is set past both and the
         flow pads the ``d`` paths for hold

  The first budget (clkrx 30 and 15 ps) came before either side was
  measured. At 15 ps ``clkrx_fast`` lay above the real delay, which would
  have shown the flow a later fast arrival than the logic makes, and
  ``first_stage_clkrx_budget`` missed by up to 6.4 ps.

  With 10 ps of hold margin the flow left the ``d`` paths 0.12 ps inside
  the fast early edge (``signoff sim`` flow run of cbd0eec), since the final
  timing's 5 % early derate takes about 6 ps off a 117 ps path. With 20 ps
  the run of a757d32 gives 9.5 ps of ``d`` hold slack at fast and 27.1 ps of
  ``d`` setup slack at slow. ``d`` then changes 245 to 303 ps after clk2p at
  slow and 135 to 166 ps at fast (arrival from ``clk2g`` plus the budget's
  clkrx delay).

Lane at the budget's edges
  The lane puts ``d`` at the slice pins at the budget's late edge at the ss
  corners, its early edge at the ff corners and the middle of the typical
  window at tt (150 to 330 ps and 125 to 250 ps, so 213.75 ps). An XSPICE
  ``d_buffer`` on each of the host's ``d`` outputs stands for the routed
  logic. Its delay is the arrival from ``clk2out`` (the edge less the
  budget's clkrx delay), less the two 1 ps bridges and less the kit buffer's
  own rise or fall delay. A short run of that buffer into a first-stage
  input and its wire measures the buffer at the corner before the lane.
  The lane prints the target, both applied delays, the buffer's delays and
  the earliest and latest change of any ``d`` pin after its clk2p edge. The
  budget's ``clk2out_load`` hangs on ``clk2out``.

  In ``signoff sim`` lane runs of a757d32 (schematic, 127 bits each) the
  pins changed within 1.3 ps before and 3.2 ps after the target: 328.7 to
  332.4 ps at ss_hot, 125.2 to 127.5 ps at ff_cold and 211.9 to 214.4 ps at
  tt. The spread is the buffer's rise against its fall, and at ss and ff the
  real clkrx delay against the budget's bound. Each lane made 0 errors
  (ss_hot 85.3 mV, ff_cold 98.9 mV, tt 96.8 mV), and with doubled loads
  ss_hot and ff_cold also made 0 errors (76.9 and 98.1 mV).

Simulation cache removed
  The store of runs under ``build/simcache`` is gone. The ``model`` bench
  and the lane's training each run the five pulse decks at the corner, and
  the detector and comparator benches each run their own pad and detector
  decks. At tt the ``model`` bench's pulse decks cost 117 CPU s
  (``signoff sim`` run on the sources of ac3af2a), which the lane used to
  hand it.

Pad common-mode drift at ss_cold after the first-stage change
  The clean-clone CI run of a757d32 missed ``lane_cm_drift`` at ss_cold:
  2.12 mV against 2 mV (1.71 mV in the run of 9596c02). That lane read each
  word half a clk2 period after ``d`` changed, so its window, which opens a
  fixed time after the restart that it finds in those words, moved with the
  budget's edge for the corner, and against the pattern at the pads it sat
  about one UI away from the old one. On the same run's waveform, moving the
  window by up to 12 UI either way gives 0.1 to 2.6 mV. The pads' common mode
  dips by 8 to 10 mV, averaged over a UI, in each UI that carries a
  transition at ss_cold, so the line through the window follows how the
  transitions of PRBS7 fall within it, while the drift over one pattern
  period reads 0.76 mV. The run of 9596c02 gives 1.1 to 2.8 mV over the same
  scan, so the row had held there by where its window fell.

  The lane now reads each word at the clk2p rise where the first stage takes
  it, as it read the old first stage's words at the clk2p fall where that
  stage took them. The window then opens at the same time at every corner,
  wherever in the budget ``d`` changes. Analysed again with that read point,
  the CI run's ss_cold lane gives 1.53 mV and every other figure as before.
  The row stays tight at ss_cold and its figure moves with the window's place
  in the pattern by more than its margin. A smaller dip at each transition
  would take that out, and it is not repaired here.

CI budget
  Three clean-clone CI runs were made on this work. The run of a757d32 took
  28 min 49 s on 8 cores and 205 CPU minutes (user and system time of
  ``.ci/run``) and missed only ``lane_cm_drift`` at ss_cold (above). The run
  of 95ec9d2 passed every row and took 36 min 5 s and 251 CPU minutes. The
  run of 80c7bc0, whose only change in code was the flow's budget reader,
  gave the same figures in 38 min 13 s and 264 CPU minutes (the flow 1,279
  CPU s). Every run is over the 200 CPU minutes that CI aims at, and the
  last two over its 30 minutes.

  The second run changed only the lane's read point, yet every bench took
  more CPU time for the same work: ``swing`` 119 against 136 s, ``cm`` 608
  against 778 s, ``settle`` 837 against 923 s, the ``model`` bench 919 against
  1169 s, the flow 990 against 1196 s and the lanes 1.11 to 1.32 against 1.48
  to 1.65 CPU s a UI. The machine ran slower in that run, so the two runs
  bound the cost of one workload.

  The additions over the run of 9596c02 (162.5 CPU minutes) are the
  ``model`` bench's own pulse runs (15 to 19 CPU minutes at five corners,
  where the store of runs had handed it the lane's), the detector and
  comparator benches' own runs (about 2 CPU minutes), the flow (16.5 to 20
  CPU minutes on 3 threads) and ``first_stage`` (about 11 CPU minutes). The
  flow runs last, once the lanes are done, so its wall time adds to the
  run's.

  Two cuts were tried and not taken. The flow on one thread cost 901 CPU s
  against 971 s on three, with the same layout and slacks, but 15 minutes of
  wall time at the end of the run against 8 (``signoff sim`` runs of
  a757d32). KLU on ``first_stage`` gave the same figures in the same time at
  tt. Nothing was cut, and the budget stays open.

  Two more clean-clone runs came with the planted faults, the pads' series
  resistors and the fitted model. The run of ad567a1 took 44 min 46 s and
  273.4 CPU minutes and failed only ``cm`` at ss_hot (Common-mode bench at
  ss_hot behind the pad resistors, below). The run of 9c885db passed every
  row and caught every fault in 46 min 33 s and 279.5 CPU minutes. Its
  faults check took 528 s of wall time at the end of the run, the flow with
  its pins dropped being the longest of the four, which run side by side on
  two cores each.


Planted circuit faults
----------------------

Two slips in the circuits are planted by ``[[fault]]`` entries in
``signoff/durbridge.toml``. Signoff applies each patch to a copy of the
project, runs its build there, and reruns the bench of the named row at that
row's corners; the row must go from pass to fail with its figure printed. A
bench that exits non-zero is no catch, so each fault is aimed at a row that
runs at tt alone on the shortest bench that reads the slip.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Row
     - Clean at tt
     - Planted at tt
   * - ``cmfb_sense_reversed``
     - gates of NSENSEN and NREFN exchanged in ``cells/cmfb.sch``, so tapn
       drives the reference side of its pair (build ``make cells``)
     - ``cm_loop_gain``, at least 5
     - 11.82
     - 1.83 (missed)
   * - ``post_tap_sign``
     - the post units in ``spice/driver.sp`` take the post predrivers'
       outputs in the main tap's order, so the post tap adds to the main tap
     - ``model_eye_tt``, at least 10 mV
     - 32.95 mV at P = 15
     - -106.86 mV at P = 0 (missed)

The figures are from ``signoff sim signoff/durbridge.toml cmloop --corner tt``
and ``... model --corner tt`` (schematic, estimated wire loads), clean on the
sources of d022185 and patched in a scratch copy of the same sources (the
post tap on those of 23be659, whose benches are the same). The ``model``
figures are estimates with 0.5 ps rms jitter, 1 mV rms noise, 5 mV offset and
2 ps DCC residual, from peak-distortion analysis of the pulse runs rather
than from counted bits. The faults check itself needs a whole
``signoff run`` and was not run here.

Reversed CMFB sense pair
  Reversing one pair turns its common-mode current against the other pair's,
  so the loop's gain cancels at low frequency. It does not cancel fully: at
  tt the loop keeps 1.83 at P = 0 and 1.91 at P = 15, against 11.82 and
  18.44 clean. The loop's crossover falls to 18.8 MHz and its phase margin
  rises to 112.5 degrees at P = 0 (110.7 at P = 15), so the phase-margin rows
  pass under this slip. Exchanging both pairs' taps together is symmetric and
  changes nothing that a bench can see.

  ``cmloop`` now prints the real part of the loop at 1 kHz
  (``post0_loop_gain_1khz``, ``post15_loop_gain_1khz``), which is positive
  for negative feedback. The row ``cm_loop_gain`` asks for at least 5 at
  P = 0. A loop gain of 5 leaves a sixth of the open-loop error, so an
  open-loop error as large as the specification's whole +-30 mV is held
  within the 5 mV systematic share of the common-mode budget. The clean
  loop gives at P = 0 and P = 15:

  .. list-table::
     :header-rows: 1

     * - Corner
       - P = 0
       - P = 15
     * - tt
       - 11.82
       - 18.44
     * - ss_hot
       - 6.92
       - 13.47
     * - ss_cold
       - 16.29
       - 26.88
     * - ff_cold
       - 12.63
       - 18.33
     * - ff_hot
       - 7.79
       - 13.02

  These are ``signoff sim`` runs of 23be659, one a corner. A limit of 10
  (20 dB) was tried first and is not met at ss_hot or ff_hot. The row runs at tt
  alone, since the slip is in the wiring and the cost of a fault is its
  bench at every corner of its row; ``cm_loop_margin`` holds the loop at
  every corner.

  The deck measures the crossover and its phase only where the gain falls
  through 0 dB within the sweep. A failed ``meas`` voids a signoff run, and a
  reversed loop may never cross 0 dB. Where there is no crossing the deck
  prints a plain message and no crossover or margin, so those rows read no
  value and fail. ``tests/test_cmloop.py`` runs the deck's control section
  on a one-pole stand-in (gain, sign, crossover, margin and the missing
  crossing).

  The clean tt deck took 106 CPU s and the planted one 88 CPU s.

Post tap of the wrong sign
  With the post tap adding, the post unit's peak at the receiver reads
  +4.49 mV against -4.24 mV clean, every code above 0 closes the eye
  further, and the model picks P = 0, whose eye at 1e-12 is -106.86 mV. The
  row ``model_eye_tt`` asks for 10 mV at tt. In the clean-clone CI run of
  80c7bc0 the model's eye was 33.0 mV at tt and 24.2 mV at ss_cold, 8.8 mV
  lower, so the typical corner keeps 10 mV for the slow corners to stay
  open. ``model_eye_open`` holds every corner at 0 mV, and a fault aimed at
  it would rerun the pulse runs at five corners.

  The first planted run exited 1: the long run (2^20 PRBS31 bits) found no
  bathtub points at or under 1e-3 on a closed eye and stopped the bench
  before any figure printed. The model bench now leaves the long run out,
  with a message, where the eye at 1e-12 is closed. No row reads the long
  run's figures, and every clean corner has an open eye, so nothing that
  the clean bench prints changes (the tt run of d022185 repeats every figure
  of the run before the change). The pulse runs took 199 CPU s clean and 258
  CPU s planted.

Mirror ratio as a row
  ``cm`` exited 1 when its 1 % mirror case left 0.7 to 1.3, so a slip there
  would have been a failed run and not a missed row. It now prints
  ``mirror_ratio`` whatever its value, and the row ``cm_mirror_ratio`` holds
  it to 0.7 to 1.3 at every corner. The bench exits non-zero only where it
  can't measure: a simulation that fails, or a ``delvtrand`` that does not
  move a threshold by its 10 mV within 5 %. At tt the ratio is 0.935
  (-0.546 mV against -0.584 mV predicted; ``signoff sim`` run of 23be659,
  schematic).

Planted logic and layout faults
-------------------------------

Two faults are planted by the configuration's faults check, each as a patch on
a copy of the project. Each must turn a row that passes into one that prints
its figure and misses, with its bench exiting 0. The figures below come from
``signoff sim`` runs on copies of 86095e2, once clean and once with the patch
applied.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Build
     - Row
   * - ``dcc_skip_swap``
     - ``tests/faults/dcc_skip_swap.patch``
     - ``make logic_rtl``
     - ``logic_failures``
   * - ``flow_pins_dropped``
     - ``tests/faults/flow_pins_dropped.patch``
     - none
     - ``flow_clock_pin_load``

Duty loop without the input swap
  The patch holds ``swap`` low in ``rtl/duty_loop.sv``, so all four searches
  read the detector straight. In the duty model the midpoint of 1010 and 0101
  cancels a comparator offset without the swap, so the loop still writes
  code 99 (pad +0.06 ps) in the three tt offset cases, as the clean loop
  does. What changes is each pattern's second trip code. It lands where the
  first one is instead of at the swapped trip, which lies twice the offset
  over the gain away (3.6 ps at 25 mV and 6.5 ps at 45 mV with the tt gain
  of 13.87 mV/ps), against the bench's 1 ps tolerance on every trip. The figure of about 20 ps under Duty loop
  and comparator is larger than these runs give.

  ``signoff sim signoff/durbridge.toml logic --corner tt``, RTL in cocotb
  against the duty model:

  .. list-table::
     :header-rows: 1

     * - Case
       - Clean trips (1010, 0101)
       - Clean error
       - Planted trips
       - Planted error
     * - ``offset_tt_+25mv``
       - 105 118, 91 78
       - 0.15 ps
       - 105 105, 91 91
       - 3.70 ps
     * - ``offset_tt_-25mv``
       - 118 106, 78 91
       - 0.18 ps
       - 118 119, 78 77
       - 3.84 ps
     * - ``offset_tt_+45mv``
       - 100 124, 97 73
       - 0.17 ps
       - 100 100, 97 95
       - 6.51 ps

  The error is the largest of the four trips against the model's noiseless
  trip, in ps at the pad. The clean run gives 29 tests and 0 failures, the
  planted one 29 tests and 3 failures (the three ``comparator_offset``
  cases), so ``logic_failures`` reads 3 against a limit of 0. The convergence
  and pulse-width cases have no offset and pass, and the 12 ``offset_range``
  cases check only that the trips stay inside the adjuster, which a loop
  without the swap makes easier. Each run took about 27 CPU s.

Flow without its pin constraints
  The patch drops ``IO_CONSTRAINTS`` from ``flow/config.mk``, so the flow
  never reads ``flow/pins.tcl`` and its own pin placer puts the pins. It
  places ``clk2g`` on the left edge 21.4 um up the 23.1 um die (the clean
  flow puts it at 12.0 um), and the wire on the ``clk2g`` net grows from
  1.14 to 1.88 fF. The flow repairs timing and
  routes clean, and it cannot move the pin back.

  ``signoff sim signoff/durbridge.toml flow --corner tt -j 3``, routed layout
  with extracted parasitics:

  .. list-table::
     :header-rows: 1

     * - Figure
       - Clean
       - Planted
       - Limit
     * - ``clk2g`` port load, pins and wire
       - 1.743 fF
       - 2.487 fF
       - <= 2 fF (``clk2out_load``)
     * - ``flow_clock_pin_load`` (margin)
       - 0.257 fF
       - -0.487 fF
       - >= 0
     * - ``d`` setup slack, slow and fast
       - 27.1 and 84.4 ps
       - 30.3 and 87.1 ps
       - >= 0
     * - ``d`` hold slack, slow and fast
       - 94.9 and 9.5 ps
       - 106.9 and 15.6 ps
       - >= 0
     * - Route violations
       - 0
       - 0
       - 0
     * - Cells
       - 1550
       - 1547
       -

  Every other flow row passes in the planted run, so the pin load is the one
  row that sees the slip. This was the only layout slip tried, as it moved a
  row. The clean figures equal those of the clean-clone CI run of 80c7bc0.

Cost of the faults in CI
  The faults check reruns the bench of each fault's row at that row's
  corners, once each. The logic fault costs about 27 CPU s and the rebuild
  of the RTL images. The pin fault costs a whole flow run: the planted run
  took 11 min 33 s of wall time and 1,172 CPU s (``/usr/bin/time``, user and
  system time of ``signoff sim`` on 3 threads; the bench's own count is
  1,169 s), and the clean run 12 min 33 s and 1,309 CPU s. That adds about
  20 CPU minutes to the CI budget above.

Serializer post path
--------------------

The serializer bench bisected the post path in the main mux's trials, which
move the 4 GHz clock together with ck8. At ss_hot with the estimated loads
the post path's hold read 0 with 50 ps failing (runs of da471c0), because
the main mux passed 50 ps and every later hold trial lay above the post
path's failing one, so the post path was never tried below 50 ps.

The bench now gives the post path eight runs of its own (runs 9 to 16),
four for setup and four for hold, over the same 100 ps brackets and
6.25 ps steps. In them the launch and the 4 GHz clock stay at nominal and
only ck8 moves, because the latch pair and the post mux see nothing but
ck8 and the 4 GHz bits. The nominal run, the other stages, the latch pair's
replica and their brackets are as before. A corner costs 17 transients in
place of 9.

``signoff sim bench/extended.toml serializer --corner ss_hot --at wfac=1.0``
(commit c6ba8bb) and the same with ``wfac=2.0`` (commit 76fa0be, whose
serializer bench and cells are those of c6ba8bb) give the margins below,
with the first failing trial in brackets (schematic, 32 bits at ``dmain``
and ``dpost`` each run, 0 bit errors in both).

.. list-table::
   :header-rows: 1

   * - Stage
     - Setup / hold at x1 (ps)
     - Setup / hold at x2 (ps)
   * - 4 GHz muxes
     - 62.5 (75) / 150 (162.5)
     - 75 (87.5) / 150 (162.5)
   * - 8 GHz main mux
     - 43.75 (50) / 50 (56.25)
     - 43.75 (50) / 37.5 (43.75)
   * - Post path
     - 50 (56.25) / 43.75 (50)
     - 43.75 (50) / 37.5 (43.75)
   * - Latch pair
     - 56.5 (60.5) / 57.3 (62.9)
     - 33.0 (37.1) / 68.5 (74.2)

- The post path keeps 43.75 ps of hold at x1 and 37.5 ps at x2, 35 and
  30 % of its 125 ps bit, against the 25 ps (20 %) it needs. The earlier
  scratch copy that left the 4 GHz clock in place read 50 ps of setup at
  x2 on the code of 6707ec5, where the new trials read 43.75 ps.
- The 4 GHz muxes read 62.5 ps of setup at x1 against 75 ps in the runs of
  da471c0, still above the 50 ps needed. The interface budget, which sets
  the bench's launch, changed between those runs, and the difference was
  not traced further.
- The other corners were not rerun on the new trials.

Crossed return loss
-------------------

At ``x_ff_cold_slow_rc`` (ff, 0.735 V, -40 C, rfac and cfac 1.15) the
driver of 86095e2 read -7.83 dB at P = 15 and 8 GHz in the transition-bit
state, and -7.71 dB with doubled wire loads, against -8 dB. The locked
ff_cold corner read -8.08 dB in the clean-clone CI run of 80c7bc0.

Analysis
  The P = 15 AC deck of the crossed ``rl`` run on 86095e2 was rerun as
  scratch copies with one part changed at a time (schematic, from the
  bench's nodesets).

  * The differential impedance at 8 GHz is 47.8 - j32.5 ohm. In the odd
    mode the termination's centre is at AC ground, so each side is
    57.5 ohm of termination beside 387 fF: 172.5 fF of pad and 214 fF of
    bridge. The bridge also adds 11.2 mS, which puts the side's
    conductance at 1.43 times the line's, near the 1.40 that is best for
    that susceptance. The capacitance sets the reflection, and trimming
    the 42.5 ohm legs to 40 or 45 ohm moved it by 0.01 dB.
  * The bridge holds 192 fF a side at P = 0 and in the steady state, and
    214 fF in the transition state at P = 15, where every unit switches
    the same way. One pad then has all 47 PMOS switches on and carries
    461 fF and 33.9 mS (the top nodes behind the ON switches), while the
    other, with the NMOS switches on, carries 317 fF and 19.0 mS.
  * Because the two pads differ, a differential current drives 0.14 of its
    voltage in common mode. The even mode of both pads together sees
    383 fF and 22.0 mS, and the series RC at the termination's centre
    damps it. The differential figure lies close to the two pads' mean.
  * Per side, NMOS switches of 12 fins in place of 16 removed 15.8 fF
    (84 aF a fin, most of it on the pad whose NMOS switches are on), PMOS
    switches of 48 fins in place of 56 removed 11.4 fF, top sources of
    120 fins in place of 136 removed 4.8 fF and bottom sources of 56 fins
    in place of 64 removed 5.1 fF. The sources and the PMOS switches have
    no headroom to give at ss_hot (Headroom at ss_hot, above).

  Each attempt below was run through ``signoff sim`` one bench at one
  corner: ``rl`` at the crossed corner through ``bench/extended.toml`` and
  at the five locked corners through ``signoff/durbridge.toml``, each with
  both wire loads, ``swing`` at ss_hot and ss_cold and ``deemph`` at
  ss_hot (schematic). At the locked corners the table gives the estimated
  and the doubled loads. The figures before the attempts are those of the
  clean-clone CI run of 80c7bc0 (ff_cold with doubled loads from the
  doubled-load run of a7539f4), the crossed ones are from ``rl`` on
  86095e2, and the headroom is from ``swing`` on c6ba8bb, whose driver is
  that of 86095e2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - Attempt 1 (aa92bd1)
     - Attempt 2 (76fa0be)
   * - ``rl`` at x_ff_cold_slow_rc, loads x1 / x2 (dB)
     - -7.83 / -7.71
     - -8.08 / -7.96
     - -8.54 / -8.42
   * - ``rl`` at tt (dB)
     - -8.75
     - -8.97 / -8.87
     - -9.39 / -9.29
   * - ``rl`` at ss_hot (dB)
     - -8.90
     - -9.10 / -9.00
     - -9.60 / -9.50
   * - ``rl`` at ss_cold (dB)
     - -8.45
     - -8.64 / -8.54
     - -8.96 / -8.86
   * - ``rl`` at ff_cold (dB)
     - -8.08 / -8.01
     - -8.31 / -8.23
     - -8.67 / -8.60
   * - ``rl`` at ff_hot (dB)
     - -8.68
     - -8.86 / -8.79
     - -9.51 / -9.43
   * - ``swing`` at ss_hot / ss_cold (mVppd)
     - 464.4 / 388.8
     - 449.2 / 371.0
     - 441.5 / 370.0
   * - Bottom source headroom at ss_hot, CM code 0, main / post (mV)
     - 7.0 / 11.1
     - -6.6 / -9.7
     - 6.5 / 10.7
   * - ``deemph`` at ss_hot, range / largest step (dB)
     - 8.47 / 0.65
     - 8.40 / 0.65
     - 8.47 / 0.65

Attempt 1, not kept
  The bridge's NMOS switches went from 16 to 12 fins, because they hang
  the most capacitance on the pad per fin. Every ``rl`` figure met -8 dB,
  but the crossed corner kept only 0.08 dB and missed with doubled loads,
  and the bottom sources left saturation by up to 9.7 mV at the
  transition-bit peak at ss_hot with CM code 0, where finding R8 of the
  design review set the stack's headroom. Attempt 2 met every figure with
  more to spare at no cost in headroom, so attempt 1 was reverted.

Attempt 2, kept
  The pad cell now holds its 150 fF as 100 fF at the bump (pad metal and
  primary ESD diodes) and 50 fF behind a 2.5 ohm series resistor
  (secondary ESD diodes), and the bridge and termination sit behind the
  resistor. The termination's outer legs went from 42.5 to 40 ohm, so each
  side still totals 50 ohm at DC. At 8 GHz the capacitance at the core
  side pulls the real part of the side's impedance down, and the series
  resistor brings it back up nearer the line's, which no trim of the
  termination alone can do. The swing at the bump falls by about 5 % (the
  line takes the current through 2.5 ohm more), while the bridge's
  headroom moves by under 0.5 mV and the de-emphasis by under 0.01 dB.
  Scratch copies with 5 ohm gave
  -9.25 dB at the crossed corner for about 10 % of swing.

  The same commit also gives, one run each at the estimated loads:
  ``settle`` at ss_hot with every row met and the same figures as before
  (post swing 7.871 ns, power-on 28.2 ns), ``cm`` at ff_hot 23.37 mV
  (23.3 before), the ``model`` bench at ss_cold 21.65 mV at 1e-12 and
  0.263 UI (24.2 mV and 0.275 UI before, estimates with the model's stated
  noise and jitter), ``cmloop`` at ss_cold 49.3 and 58.6 degrees of phase
  margin at P = 15 and 0 (46.7 and 56.6 before), ``duty_detect`` at
  ss_cold 0.51 mV of ripple and ``strongarm`` at ss_cold 1.65 ps a sigma
  (1.57 before, the smaller pad swing giving less signal a picosecond).
  The ``lane`` at ss_cold (127 PRBS7 bits,
  schematic) gave 0 errors, a 76.6 mV and 0.83 UI eye (80.6 mV before),
  0.14 ps of UI mismatch at DCC code 107, a pad term 0.08 ps from the lane
  and 1.36 mV of common-mode drift. Its ``enable_clock_kept`` row printed
  no figure there, since the enable restart runs at tt only. The other
  corners of these benches, and the pad term bench, were not run on this
  change.

No third attempt was made.

Model at ss_hot and on a second channel
---------------------------------------

Where the ss_hot error sits
  In the clean-clone CI run of 80c7bc0 the model's eye of the lane's 127 bits
  was 96.4 mV at ss_hot against 85.3 mV on the transistor lane (13.0 %), and
  within 1.6 to 3.2 % at the other corners. The pulse bench's own PRBS7 stream
  and the lane's compared bits share 78 bits at ss_hot. Over those bits, each
  eye at its own best phase, the model gives 107.0 mV, the pulse bench's
  transistors 100.6 mV and the lane 91.7 mV. At tt the same figures are
  111.2, 109.9 and 107.7 mV (67 bits), and at ss_cold 92.3, 90.8 and 88.4 mV
  (78 bits). At ss_hot the superposition therefore misses 6.4 mV against the
  transistors it was built from, and the lane loses 8.9 mV that the pulse
  bench does not have. All of this was read from that run's lane and
  training folders with scratch scripts, without a new simulation.

What it is not
  The one-sided error of the review (the model's ones 5.7 mV and its zeros
  6.0 mV above the lane's on average) is an offset, which moves no eye
  height. The all-zero level that the model takes for a balanced driver
  (-103.0 mV) sits 2.1 mV above the level that the pulse runs measure at
  their operating point (-105.1 mV) at ss_hot, and 1.5 mV below it at tt.
  The superposed tails add 1 to 5 mV more.

  Rising and falling edges are carried already. A one's pulse after a zero
  and after a one are the same information as separate rising and falling
  step responses. Their difference holds 27 mV UI of area at ss_hot against
  4 mV UI at tt, but scaling it from 0 to 1 moved the model's eye of the
  lane's bits by 0.7 mV. The driver does not compress with level either. The
  composed stream's error against the transistor stream stays within 1.6 to
  3.9 mV from -125 to +100 mV of level at ss_hot.

A bit's pulse depends on more than the bit before it
  Six set bits, each in its own run beside one longer plain stream, were run
  at ss_hot and at tt (a one after one, two and four zeros, and after two,
  four and seven ones; the pulse bench's decks of 86095e2 driven by a scratch
  script, 14 runs, not committed). At ss_hot the pulses after a zero held 212
  to 233 mV UI of area, and the first post cursor of the six ranged from 5.3
  to 8.6 mV. The nine pairs gave model eyes of the lane's bits from 86.9 to
  97.3 mV, against 97.9 to 99.7 mV at tt. A pulse taken around one set bit
  thus carries the pattern around it, which at ss_hot is worth up to 10 mV
  of eye. The mean of three set bits of each kind
  gave 92.9 mV (9.0 %).

  The model now fits cursors -2 to +3 of both pulses, from the peak of the
  pulse after a zero, by least squares to the three stream runs that the
  pulse bench already makes (the plain stream and the two with a bit set).
  The tail beyond those cursors is kept as the set bits gave it. The fit
  needs no further run, and its CPU time is a small part of a second. The
  choice of cursors matters. With -1 to +1 alone, ss_hot stayed at 13.3 %.
  Six sets from -1..+2 to -2..+6 gave 8.6 to 11.3 % at ss_hot, and within
  2.6 % at the corners where they were tried. Fitting every cursor gave
  2.2 % at ss_hot but put the model 5 to 9 % below the lane at ss_cold,
  ff_cold and ff_hot, most likely because the fitting error of 72 cursors
  sums in the worst pattern. It was not kept.

  The composed stream in the model bench (``stream_model_eye_mv``) is now
  fitted in part to the stream that it is compared with, so that figure no
  longer checks the model on its own.

  Agreement of the model's eye with the lane, in %:

  .. list-table::
     :header-rows: 1

     * - Corner
       - Set-bit pulses (CI run of 80c7bc0)
       - Stream fit, CI run's waveforms analysed again
       - Stream fit, lane run of 2cd7adc
     * - ss_hot
       - 13.02
       - 9.80
       - 9.80
     * - tt
       - 2.73
       - 1.29
       - 1.29
     * - ss_cold
       - 3.16
       - 1.14
       - not run
     * - ff_cold
       - 2.40
       - 0.56
       - not run
     * - ff_hot
       - 1.60
       - 1.85
       - not run

  The lane runs are ``signoff sim signoff/durbridge.toml lane --corner C --at
  wfac=1.0 -j 3`` of the model code of 8766a4e (schematic, 127 bits, no
  errors). The transistor lane is the same run for run, and only the model's
  eye moved: 96.4 to 93.6 mV at ss_hot.

  The model bench's eye at 1e-12, an estimate with the model's budget, is now
  29.0 mV at ss_hot (30.1 mV in the CI run), 31.6 at tt (33.0), 22.5 at
  ss_cold (24.2), 32.0 at ff_cold (33.9) and 41.5 at ff_hot (41.3), with
  post code 15 at every corner (``signoff sim signoff/durbridge.toml model
  --corner C -j 3`` runs of 8311fd2, one corner at a time). Every corner
  stays above the 0 mV of ``model_eye_open``.

What the lane loses at ss_hot
  A copy of the ss_hot lane that also saved the driver's inputs and bias
  nodes (scratch copy of 86095e2 with a longer save list, not committed) gives
  the same pad eye over the 78 common bits as the pulse bench (220.7 against
  220.9 mV), while the receiver's eyes are 91.6 and 100.6 mV. The bias nodes
  ``pmain`` and ``nmain`` agree within 0.3 mV. The difference is in the final
  mux. Against the mean of all its edges, its rising edge at ``dmain`` comes
  2.7 ps late after four or more zeros and 0.45 ps early after one zero, and
  its falling edges move by -1.3 to +0.5 ps with the run before them. A lone
  one after a long run of zeros is 3 to 4 ps narrower than the bench's, and
  the channel turns that into 5 to 7 mV less at the receiver (the lone one
  after six zeros reads 53.1 mV on the lane against 59.6 mV on the pulse
  bench). The pulse bench drives the driver from ideal sources with 15 ps
  edges, so the model can't see this data-dependent delay. Carrying it would
  take the final mux into the pulse bench, or a measured table of edge
  delays by run length, and both cost pulse runs at five corners in a CI run
  that is already over its CPU budget. It is left open, and the agreement
  row holds at 9.8 % against its limit of 20 %. The same delay was not
  measured at tt.

  The CI run's lanes with doubled wire loads, analysed again with the stream
  fit, point the same way. At ss_hot the agreement goes from 25.4 to 21.4 %
  (93.3 against 76.9 mV) and at ss_cold from 6.6 to 4.5 %. The doubled
  loads also load the serializer, which the pulse bench leaves out. No row judges
  the agreement at doubled loads, and the ss_hot figure stays over 20 %.

Second channel
  The second channel keeps the first one's package and vias and has 200 mm
  of line on a lower-loss laminate (loss tangent 0.010 against 0.020). Of
  that, 30 mm starting 110 mm from the launch via is an 80 ohm differential
  section. It loses 11.4 dB at 8 GHz against 14.2 dB. ``make channel2`` writes it to
  ``build/bench/channel2.sp`` and runs the lane and the model bench on it at
  ss_hot and tt with ``DURBRIDGE_CHANNEL`` naming the file. Unset, every
  bench reads the first channel as before. The detector's pad-level deck, a
  DC operating point, still includes the first channel, whose DC resistance
  differs from the second one's by less than 1 ohm. The figures are in the
  note *Second channel*.

  With the set-bit pulses (lane runs of 14feb4d) the model's eye of the
  lane's bits was 2.59 % from the lane at ss_hot (120.6 against 117.6 mV) and
  1.71 % at tt (124.7 against 122.6 mV, post code 14). With the stream fit it
  is 2.87 % at ss_hot (121.0 mV) and 0.43 % at tt (123.1 mV), from the lane
  runs of 2cd7adc and c1beef6. The pad term's prediction of the UI mismatch is within
  0.061 ps at ss_hot and 0.095 ps at tt, against 0.044 and 0.045 ps on the
  first channel. With less loss the lane's eye is larger (117.6 and
  122.6 mV), and the model agrees within 3 % at ss_hot with either kind of
  pulse.

Common-mode bench at ss_hot behind the pad resistors
----------------------------------------------------

The clean-clone CI run of ad567a1, the first with the pads' 2.5 ohm series
resistors, failed one bench. ``cm`` at ss_hot found no operating point for
its first deck (P = 0, CM code 0, 25 C at the start of its temperature
sweep), neither with source stepping first nor in ngspice's own order, and
exited on that. Every other bench and corner of that run met its rows.

* Raising ``itl1`` to 1000, ``gminsteps`` and ``srcsteps`` to 100, or
  ``gmin`` to 1e-10 did not help, nor did an ``rshunt`` of 1e12. An
  ``rshunt`` of 1e10 and ngspice's Sparse solver in place of KLU each found
  the point (trials on copies of that run's deck).
* We kept the solver and not the shunt, because the shunt changes the
  circuit at every node. The deck runner now tries the Sparse solver as a
  third step when both orders fail with KLU, so a deck that converged
  before runs exactly as it did.
* ``signoff sim`` of ``cm`` at ss_hot with the change: 19.58 mV worst of 20
  seeds (row ``cm_error``), mirror ratio 0.890; only the nominal deck needed
  the third step.
* The clean-clone CI run of 9c885db met every ``cm`` row at every corner
  (15.9 to 23.4 mV worst of 20 seeds, mirror ratio 0.890 to 0.954).

Second channel on the final driver
----------------------------------

``make channel2`` was run again on 9c885db, with the pads' series resistors
and the fitted model. The lanes gave 0 errors in 127 bits at ss_hot and tt,
eyes of 111.5 and 116.6 mV, model agreement 2.88 and 0.03 %, UI mismatch
0.124 and 0.024 ps and pad term errors 0.022 and 0.078 ps (schematic,
doc/second_channel.rst). The target ended with "missed or failed:
lane.ss_hot". That lane printed every figure, and ``signoff sim`` exited 1
only because the tt-only row ``enable_clock_kept`` has no figure at
ss_hot. The target still counts that exit as a failure.

FFE register in the logic
-------------------------

The pre tap, the post tap and the tail code are fields of one register, FFE
at 0x18, so the lane's host sets all three in its first write and the
comparison window keeps its start (R39). The host's bring-up still ends at
12.75 ns after reset release, as before. TAIL and POST address the same
fields. The register holds unit counts, and ``txlogic`` decodes them into the
slice's group enables: ``pre[2:0]`` is the count itself, and ``post[4:0]`` is
the count up to 15 and, from 16 to 19, the second group of 4 with the count
less 4 on the binary groups.

A write with more than 19 post units (at FFE or POST) or more than 7 pre
units is refused whole, so the tail code of a refused FFE write is not taken
either. ``pslverr`` loads on the tick that ends the setup phase and clears on
an idle tick, as ``prdata`` does, so it is steady at the edge where the
user's side samples it, and the SDC times it with ``prdata``. A refused write
is not a bias write and leaves the sequencer in mission mode. POST used to
take ``pwdata[3:0]`` and ignore bit 4, so software that wrote stray high bits
to POST now gets ``pslverr`` where it used to get a code.

The block benches read ``codes.BLOCK_PRE_CODE``, ``BLOCK_POST_CODE`` and
``BLOCK_TAIL_CODE`` (3, 18 and 3), the estimate with the peak current held,
since they run before the model. The deck sets hold every post count at P =
0 to 19 and every pre count at Q = 0 to 7, each at the largest tail code
whose peak (32 + Q + P units) stays within 5.9 mA, and the full codes (Q = 7,
P = 19, tail 2).

Figures of the logic's benches on this register (RTL simulation and the
routed logic; ``signoff sim ... --corner tt``):

.. list-table::
   :header-rows: 1

   * - Bench
     - Commit
     - Figures
     - CPU
   * - ``logic``
     - c58dc57
     - 34 tests, 0 failures (29 duty-loop and sequencer cases, FFE write and
       read back, TAIL and POST aliasing, the decode of every pre and post
       count, 32 refused writes)
     - 11.9 s
   * - ``reset``
     - c58dc57
     - 50 output bits checked from t = 0, none unknown, none off its reset
       value (``pre``, ``post[4]`` and ``pslverr`` included)
     - 1.8 s
   * - ``flow``
     - c888ef2
     - setup 16.6 and 85.9 ps, hold 38.1 and 16.9 ps (slow and fast), ``d``
       setup 32.8 and 85.9 ps, ``d`` hold 105.0 and 16.9 ps, 0 route
       violations, derate 5 %, ``clk2g`` load 1.120 fF (margin 0.880 fF),
       1668 cells
     - 540 s, 3 threads

The planted ``dcc_skip_swap`` fault, applied to a copy of c58dc57 and rebuilt
with ``make logic_rtl``, gave 34 tests and 3 failures in the logic bench (the
three ``comparator_offset`` cases, trips off the model by 3.70, 3.84 and
6.51 ps), the same catch as before.

Timing-driven placement aborted in OpenSTA
  The first flow run on the new RTL aborted in global placement, 10 s into
  ``3_3_place_gp``. OpenSTA's required-time search indexed past the end of a
  delay vector in ``RequiredCmp::requiredsSave``, called from the resizer's
  rebuffering in timing-driven placement. Runs of the stock flow up to global
  placement, one thread each, showed it deterministic: the new RTL aborted
  with the released pins, without the post decode, and with ``pslverr``
  taken out of the SDC, while the released RTL with the new pins did not.
  The same RTL with ``GPL_TIMING_DRIVEN = 0`` placed cleanly, so
  ``flow/config.mk`` turns timing-driven placement off. Timing is repaired
  after the clock tree and judged by the final OpenSTA runs, as before.

clk2g load over the budget
  With timing-driven placement off, the ``clk2g`` port carried 2.137 fF at
  fast against the budget's 2 fF (1.161 fF of wire, 0.976 fF of pin).
  The tree builder placed its root, a BUFx8, at the core's centre, 11.2 um
  from the pin in the middle of the left edge. An earlier run of the same
  flow that also put every slice port on the left edge, beside ``clk2g``,
  gave 2.347 fF (1.370 fF of wire), so that placement was dropped and the
  codes are placed by the flow's own pin placer as before.
  ``flow/post_cts.tcl`` now moves the root to the core's left edge level with
  the middle of the die, beside the pin, before the timing repair and the
  legalisation. The port then carries 0.143 fF of wire and 1.120 fF in all
  (run c888ef2), and the tree's own wire from the root to its first level
  grows by the same distance, inside the logic.

Pin fault no longer caught
  With the root beside the pin, the planted ``flow_pins_dropped`` fault moves
  no row. On a copy of c888ef2 with the patch, the flow's pin placer put
  ``clk2g`` on the left edge 21.9 um up the 23.6 um die, 10.3 um from the
  root, and the port carried 0.797 fF of wire and 1.773 fF in all (margin
  0.227 fF). ``d`` went to the bottom edge, and every flow row was met
  (setup 7.6 and 85.8 ps, hold 37.0 and 10.0 ps, ``d`` hold at fast 10.0 ps,
  0 route violations, 501 CPU s). A root of the released size (BUFx4,
  0.60 fF at fast) at the core's centre would have met the budget by about
  0.24 fF and let the fault through no more, but it leaves a quarter of the
  margin, and no design is made weaker so that a fault gets caught. The
  fault therefore needs another slip, or stays pending with this reason
  (R29).

  One slip that the rows still see was tried on a copy of c888ef2:
  ``flow/config.mk`` without ``POST_CTS_TCL``, so the root stays at the
  centre and the timing repair after the tree is skipped. The port carried
  2.139 fF (``flow_clock_pin_load`` -0.139 fF), every other flow row was met
  (hold at fast 8.0 ps), and the bench exited 0 after printing its figures
  (503 CPU s).

Three-tap driver
----------------

The driver now holds 58 bridge units: the main tap's 32, a pre tap of binary
groups of 1, 2 and 4 units driven inverted from the pre mux (``dpre``), and
the post tap's groups of 1, 2, 4 and 8 with a second group of 4. ``tail_dac``
and ``cmfb`` switch each new group's bottom and top sources as they switch
the post groups, each group with its own hold cap and resistor scaled by its
units. The pads' series resistor went from 2.5 to 5 ohm, taken from the
termination's outer legs (37.5 ohm), so each side still totals 50 ohm at DC.
Every tail code keeps its main-tap current, and the unit current follows the
tail code that the model picks with the taps.

Every figure below is from ``signoff sim signoff/durbridge.toml BENCH
--corner C`` on a074e9d (schematic), one run per corner and wire load, with
other runs sharing the machine. The ``cmloop`` rows come from runs of
466e297, whose netlist is that of a074e9d and whose deck also reads the last
crossover. The benches take their codes from
the logic (``durbridge.codes.levels``). ``cm`` and ``settle`` run at the block
benches' codes (Q = 3, P = 18, tail code 3), ``rl`` at the reset codes, P = 15,
the block codes, Q = 7 with P = 15, and the full codes (Q = 7, P = 19, tail
code 2), and the ``swing`` headroom at the full codes.

Common-mode loop at 26 enabled units
  With the new groups sized as the post groups and the CMFB unchanged, the
  loop at the full codes kept 45.5 degrees at tt, 43.1 at ss_hot and 41.2 at
  ss_cold (``cmloop`` on the product netlist, ladder, 4d531ee), under the
  45 degrees of the new row ``cm_loop_margin_full``. Splitting the loop at
  the top-gate line showed the plant (top-gate line to taps) with its
  dominant pole near 8 MHz, from the line's even mode, and the top-gate line
  itself as the second pole, near 60 MHz at ss_cold. Two trials that added
  capacitance to that line made things worse at ss_cold: twice the
  decoupling (0.6 pF) gave 38.4 degrees, and hold resistors of half the value
  39.6. The fix moves the second pole out: the sense pairs, tails, summing
  diodes and dummy diodes were doubled at the same current density (0.05 uA
  a sense fin), which keeps the low-frequency gain and the sense pairs'
  linear range. Half again as much gave 47.0 degrees at ss_cold, twice 51.7.
  The CMFB draws about 70 uA more at tail code 4.

Even-mode resonance after the CMFB was doubled
  The faster top-gate line also raises the loop near the line's even-mode
  resonance (about 266 MHz). At tt its peak above 200 MHz went from -7.3,
  -5.0 and -7.5 dB (P = 0, P = 15, full codes, 4d531ee) to -3.2, -0.9 and
  -3.1 dB. At ff_cold it reaches +1.6, +4.1 and +2.1 dB, so the loop rises
  through 0 dB again near 200 MHz and falls through it a second time at 309
  to 344 MHz. Its phase stays between -18 and -111 degrees from the first
  crossover up to 700 MHz, and the last crossover keeps 106, 84 and 90
  degrees. The deck now prints the margin at the last falling crossover
  beside the first (``..._loop_last_phase_margin_deg``). It equals the first
  at the other four corners, where the peak stays 0.9 to 8.7 dB under 0 dB.

Pre and post taps ahead of the main tap
  With one predriver for every 4 pre or post units (two pre, five post), a
  step on one tap's data input from a 50 ohm source reached the pads 6.2 ps
  (pre) and 5.1 ps (post) ahead of the main tap at tt, and 10.0 and 8.1 ps at
  ss_hot, since each main predriver drives 8 units. One pre predriver for 7
  units and three post predrivers for 19 bring this to 2.2 and 1.8 ps at tt
  and 5.2 and 4.1 ps at ss_hot (scratch decks, Q = 7, P = 19, tail code 2).
  Two post predrivers made the post tap 2.3 ps late at tt. The pre mux's
  output leads the main mux's by a further 2.9 to 3.5 ps at tt (``dpre`` to
  ``dmain`` 65.4 to 66.0 ps in the ``deemph`` 0011 run, against 62.5 ps),
  which lies in the serializer.

Reading the pre tap on 0011
  ``deemph`` sends 0011 through the serializer at Q = 4, P = 0 beside the
  run of finding R1 (P = 8), and compares the bit before each crossing with
  the bit after it. Read 0.25 UI before the crossing, as the post tap's run
  reads its steady bit, the bit before was the smaller at ss_hot (ratio 0.92),
  because the pads' edges take about 0.7 UI there and the next edge has
  started. It is now read 0.5 UI before the crossing: 1.05 to 1.17 at every
  corner against 1.29 ideal, the rest lost to the same edge. Pre-shoot itself
  is judged on the settled levels.

Headroom of the pre and post units
  The ``swing`` bench read each unit's switch margins by the pad's sign,
  which holds for the main tap only. A pre or post unit pushes either way by
  the bit after or before, and at the peak of a lone bit it may still be
  switching, with both of its NMOS switches on. The conducting switch of
  each kind is now the one with the larger current.

Settle deck with 58 units
  With the 10 ps step ceiling the transient stopped at the start of data at
  tt (timestep too small at node iref), and with reltol = 1e-3 instead it
  stopped 5 ns later. A 5 ps ceiling runs through at every corner and costs
  about twice the CPU. At ss_hot and ss_cold the solver then took 15 steps
  under 1e-17 s at one data edge, which ``wrdata`` printed as one time at 10
  digits, so the reader refused the table. The deck now writes it with 16.

Reversed sense pair on the doubled CMFB
  Planted on the new CMFB of 487399b (scratch copy, ``make cells``,
  ``cmloop`` at tt), the reversed pair left the reset codes' loop gain at
  5.71, over the row's 5, where the released CMFB read 1.83. Every stepping
  method had failed there and ngspice's pseudo-transient found an operating
  point run to a rail: the taps sat at 0.50 and 0.47 V against a 0.35 V
  target, with the start-up kick on. At the full codes the same slip gave
  -0.55 and no crossover. The row ``cm_loop_gain`` now judges the lowest loop
  gain of the three states (P = 0, P = 15 and the full codes) at tt, so it
  does not rest on which operating point one state lands on. On a074e9d it
  reads 11.73 clean (the P = 0 state). Planted, the deck exits 0 and the row
  reads -0.55 and misses, with 1.90 at P = 0 and 2.02 at P = 15, whose
  operating points converged without the pseudo-transient this time.

Return loss
  The 5 ohm pads hold return loss at every corner with every unit enabled,
  so no T-coil was needed. The worst case is ff_cold with doubled wire loads
  at -8.58 dB, at Q = 7 and P = 15 with tail code 3 and a lone bit held, the
  most units at that tail code. The full codes give -8.63 dB there, since
  tail code 2 leaves the units less output conductance.

Headroom at ss_hot with every unit enabled
  At the full codes (tail code 2) the bottom sources keep 27.6 to 28.8 mV
  over their Vdsat at CM code 0 and 45.5 to 46.9 mV at code 3, and the top
  sources 39.5 to 40.8 mV at code 0 and 12.8 to 14.1 mV at code 3 (main, pre
  and post units alike). Finding R35 had the bottom sources 30 mV out of
  saturation at the full codes with today's tail code, so holding the peak
  current through the tail code brings them back.

The rows at every corner (``w2`` marks the row with doubled wire loads):

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - ``swing`` / w2 (mVppd)
     - 431.3 / 429.6
     - 415.8 / 415.6
     - 354.5 / 349.0
     - 422.4 / 433.5
     - 511.3 / 509.6
   * - ``deemphasis_range`` (dB), w2 the same
     - 11.83
     - 11.61
     - 11.81
     - 11.95
     - 11.76
   * - ``deemphasis_step`` (dB), w2 the same
     - 0.810
     - 0.844
     - 0.811
     - 0.817
     - 0.819
   * - ``preshoot_range`` (dB)
     - 3.833
     - 3.718
     - 3.825
     - 3.893
     - 3.804
   * - ``preshoot_step`` (dB)
     - 0.561
     - 0.543
     - 0.560
     - 0.569
     - 0.553
   * - ``return_loss`` / w2 (dB)
     - -9.36 / -9.24
     - -9.54 / -9.42
     - -8.89 / -8.77
     - -8.66 / -8.58
     - -9.66 / -9.56
   * - ``cm_error`` (mV, 20 seeds)
     - 12.97
     - 15.64
     - 14.13
     - 15.69
     - 19.54
   * - ``cm_mirror_ratio``
     - 0.934
     - 0.891
     - 0.954
     - 0.937
     - 0.902
   * - ``cm_loop_margin_p0`` (deg)
     - 68.7
     - 69.8
     - 65.7
     - 74.2
     - 73.1
   * - ``cm_loop_margin`` at P = 15 (deg)
     - 60.4
     - 56.8
     - 57.6
     - 69.6
     - 63.6
   * - ``cm_loop_margin_full`` (deg)
     - 54.7
     - 50.6
     - 51.7
     - 63.2
     - 57.9
   * - lowest loop gain at 1 kHz (``cm_loop_gain`` at tt)
     - 11.73
     - 6.96
     - 16.27
     - 12.46
     - 7.80
   * - ``settle_enable`` / swing (ns)
     - 0 / 4.49
     - 0 / 4.31
     - 0 / 4.24
     - 0 / 4.60
     - 0 / 4.48
   * - ``settle_post`` / swing (ns)
     - 5.17 / 6.92
     - 7.86 / 7.75
     - 3.38 / 7.74
     - 1.41 / 4.61
     - 5.64 / 4.74
   * - ``settle_data_swing`` (ns)
     - 4.26
     - 4.39
     - 4.26
     - 4.06
     - 4.38
   * - ``settle_power_on`` (ns)
     - 22.4
     - 28.8
     - 27.8
     - 18.0
     - 19.8

``settle_post`` now reads the FFE write of the block codes, which also moves
the tail code from 4 to 3, and it is the tightest of the settle rows: 7.86 ns
at ss_hot against 8 ns. Its swing settles in 7.7 ns at both slow corners.
``cm_error`` moved from 21.81 to 12.97 mV at tt between 487399b and a074e9d.
The circuit's bias did not change. The new predriver count changed which
device draws which offset from each seed.

The benches' CPU seconds at tt (a074e9d, loaded machine, estimated wire
loads): ``cmloop`` 61 (three AC sweeps), ``deemph`` 107, ``rl`` 9,
``swing`` 28, ``cm`` 110 and ``settle`` 187. The doubled-load runs of
``deemph``, ``rl`` and ``swing`` cost about the same again.

Three-tap model and its pulse bench
-----------------------------------

Pulse bench from the final muxes
  The pulse bench now starts at ``even`` and ``odd`` of ``serializer_back``.
  The lane's bench clocks (12 ps edges behind 50 ohm, without the injected
  mismatch, since the model's budget carries the DCC residual) drive
  ``clockpath`` at the reset DCC code, and the three final muxes and both
  latch pairs feed the driver, channel and receiver. Each pair of bits is
  held at ``even`` and ``odd`` for 2 UI from PWL sources behind 50 ohm,
  placed half way between two rises of ``ck8``. A short run of the clock
  path alone (1.2 ns) gives ``ck8``'s phase at the corner first, and every
  run checks that no change of ``even`` or ``odd`` comes within 25 ps of a
  ``ck8`` rise. The codes come from the logic through
  ``codes.levels(pre=, post=, tail=)``.

  The runs are a lone one at Q = P = 0, at Q = 7 and at P = 15 (all at tail
  code 4), from which the pre and post unit pulses are the differences per
  unit, and one PRBS7 stream of 80 UI of preamble, 127 judged bits and 30 UI
  more at the codes that superposition of the lone pulses picks. The model
  bench adds a lone one at tail code 3 to check the tail scaling.

Latch state at the operating point
  The first run held the driver at a one at its operating point (+174 mV at
  the receiver) and fell by 346 mV over 3 ns once ``ck8`` ran. The bench
  clocks hold ``ck8`` low at t = 0, where the retiming latch of each final
  mux and the second latch of each latch pair are closed, and source
  stepping left them holding ones. A ``.nodeset`` on those nodes did not
  survive source stepping. The deck now holds the storage nodes (``xb`` of
  each mux high, ``xs`` of each pair low, the levels that data low gives)
  with ``.ic`` while the operating point is found, and lets them go when the
  transient starts. Before that change the P = 15 deck found no operating
  point with KLU in either order and found it with the Sparse solver, so the
  deck still falls back to Sparse when KLU fails (the Q = 7 run at ss_cold
  did).

Data placed from ck8's phase
  With the data placed for ``ck8`` 74 ps behind the bench clock, the ss_hot
  bench stopped on its own check: ``even`` and ``odd`` changed 24.3 ps from
  a ``ck8`` rise, where ``ck8`` lags by 112 ps. The clock path's short run
  now sets the place at each corner (82.8 ps at tt, 112.1 ps at ss_hot).

Composition by both neighbours
  A one adds h_ab for the bits a before and b after it, and a zero between
  two ones adds z_11. At codes (Q, P, tail c)

  ``h_ab = s(c) (main + Q pre + P post) + s(c)/s(c*) (h*_ab - s(c*) (main + Q* pre + P* post))``

  where starred values are at the stream codes and s is the unit current of
  a tail code over that of code 4, from ``spice/ffe_budget.sp``. Peak
  distortion runs once over the bits, oldest first, and keeps the extreme
  sum for each value of the latest two bits. The long run and the lane's
  comparison compose their waves the same way. A stream fixes only the sum
  of a one's dependence on the bit after it and the next one's dependence on
  the bit before it, so h_01 is held equal to h_00 and that share is carried
  by h_10. Every composed wave is the same either way.

  The pattern pulses start as the superposed pulse at the stream codes, and
  cursors -2 to +3 of h_00, h_10, h_11 and z_11 are fitted by least squares
  to the stream after its preamble. When the codes that the model then picks
  lie beyond the neighbours of the stream codes (more than one code of
  either tap), the stream is taken again at the new codes, once.

Set-bit pulses did not carry to other patterns
  Attempt 1 took the pattern pulses from set bits in the stream, a zero set
  to one in 00000, 01000 and 01010, as the released model took its two
  (tt, codes 2, 13, 4, code of 01f3eb0 with a stand-in ``serializer_back``
  of the same muxes and latch pairs, schematic). Their tails ran about a
  third above the lone pulses' (cursor 10: 2.10 mV lone, 0.72 mV more set
  in the stream), and the eye at 1e-12 at the stream codes fell from
  33.9 mV (superposition) to 19.9 mV, while the model's eye of the stream's
  own bits came to 86.7 mV against 92.6 mV on the transistors and 91.2 mV
  by superposition. Fitting the cursors near the peak to the whole stream
  with the set-bit tails kept did not help (88.4 mV). Leaving the preamble
  out of the fit, where the stream settles from its operating point, and
  keeping the superposed tails gave 90.0 mV with one stream and the eye at
  1e-12 at 31.9 mV. That is kept, and the three set-bit runs are gone,
  which also saves two stream runs.

A zero between ones
  At Q = 3 and P = 17 a zero between two ones sits at -52 units, as far
  from zero as a lone one. With only the ones' patterns fitted, the model's
  eye of the ss_hot stream's bits was 86.4 mV against 76.9 mV on the
  transistors (12.3 % high). Fitting z_11 as well brought it to 84.5 mV
  (9.8 %). z_11 itself is small (1 to 2 mV near the peak). The remaining
  error goes both ways for the same three bits (+11.7 and -8.7 mV for two
  lone ones in 01010 at ss_hot), so it comes from further back in the
  pattern, most likely the final mux's run-dependent edges, and a
  three-bit model can't hold it.

Tail scaling
  A tail code's pulses are taken to scale with its unit current. The lone
  one at tail code 3 peaks at 0.882 to 0.898 of tail code 4's (2.7 to 4.5 %
  above 55/64 = 0.859, every corner run), so the model reads the eyes of
  tail code 3 a few percent low: the bridge compresses less at the lower
  current.

Choice between two streams
  At ss_cold the stream at superposition's codes (2, 13, 4) sent the choice
  to (3, 17, 3), and the stream there sent it back to (2, 13, 4), beyond the
  neighbours of its own codes. The first run printed the second stream's
  choice, 26.4 mV at (2, 13, 4), which rests on pattern terms taken four
  codes away (run of 6f3b3cb). The pattern terms hold near their stream, so
  in that case each model's best among the neighbours of its own stream
  codes is now taken, and the taller of the two is kept: 24.9 mV at
  (3, 17, 3) in the run of 31fdaab.

Results
  ``signoff sim signoff/durbridge.toml model --corner C`` one corner at a
  time, schematic, estimated wire loads, 2^20 bits in the long run. tt,
  ss_hot and ff_cold ran the code of 6f3b3cb, ss_cold and ff_hot that of
  31fdaab, whose one change touches only the case that ss_cold met. The
  eyes and margins are the model's estimates at 1e-12 with its budget.

  .. list-table::
     :header-rows: 1

     * - Corner
       - Pre, post, tail code
       - Eye at 1e-12 (mV)
       - Timing margin (UI)
       - post_range_end (mV)
       - pre_range_end (mV)
       - Stream codes
       - PRBS31 margin (UI)
     * - tt
       - 3, 17, 3
       - 37.1
       - 0.373
       - -1.77
       - -4.02
       - 2, 13, 4 then 3, 17, 3
       - 0.451
     * - ss_hot
       - 3, 18, 3
       - 43.0
       - 0.446
       - -0.57
       - -6.13
       - 2, 13, 4 then 3, 17, 3
       - 0.462
     * - ss_cold
       - 3, 17, 3
       - 24.9
       - 0.319
       - -2.35
       - -3.23
       - 2, 13, 4 then 3, 17, 3
       - 0.445
     * - ff_cold
       - 1, 14, 4
       - 30.0
       - 0.323
       - -1.65
       - -4.38
       - 2, 13, 4
       - 0.354
     * - ff_hot
       - 3, 18, 3
       - 51.2
       - 0.411
       - -0.68
       - -6.04
       - 3, 17, 3
       - 0.463

  Every corner keeps both range figures under 2 mV, so neither tap's range
  is outgrown: one more post code would cost 0.6 to 2.4 mV and one more pre
  code 3.2 to 6.1 mV. The stream codes are those of the pulses that the
  choice rests on, after the first stream at (2, 13, 4) where it sent the
  choice away. ff_cold is the one corner left at tail code 4.

  The model's eye of the stream's own bits against the transistors' (each
  at its best phase, 127 bits after the preamble) is a check of the
  composition, though the fit reads the same stream:

  .. list-table::
     :header-rows: 1

     * - Corner
       - Transistors (mV)
       - Model (mV)
       - Model over transistors (%)
     * - tt
       - 73.3
       - 79.5
       - +8.5
     * - ss_hot
       - 76.9
       - 84.5
       - +9.8
     * - ss_cold
       - 58.6
       - 62.5
       - +6.8
     * - ff_cold
       - 89.8
       - 91.4
       - +1.8
     * - ff_hot
       - 91.9
       - 99.0
       - +7.8

Against the estimate
  The architecture's estimate with the peak current held (section Three-tap
  FFE) gave 38.4, 32.6 and 29.1 mV at tt, ss_hot and ss_cold at Q = 3,
  P = 18 and tail code 3, by plain superposition of the released slice's
  pulses. The model now gives 37.1 mV at tt, 43.0 mV at ss_hot and 24.9 mV
  at ss_cold, at (3, 17), (3, 18) and (3, 17), all at tail code 3: tt
  within 1.3 mV of the estimate, ss_hot 10.4 mV above it and ss_cold
  4.2 mV below. The estimate left out ff_hot and gave 48.2 mV at ff_cold
  without the peak held; the model gives 51.2 mV at ff_hot (3, 18, 3) and
  30.0 mV at ff_cold, where it stays at tail code 4 (1, 14).
  On the same pulses, the post tap alone (Q = 0, P up to 15, tail code 4)
  reads 32.5 mV at tt and 28.6 mV at ss_hot with the pattern terms, and
  plain superposition of the three taps reads 31.7 and 30.1 mV at (2, 13, 4).
  The three taps thus gain about 4.6 mV at tt and 14.4 mV at ss_hot over the
  post tap alone. ss_hot now reads above tt, where the released model had
  it 2.6 mV below. The pulses now pass the final muxes, and the pads see
  rfac = 1.15 there; this was not traced further.

Pulse bench CPU
  The model bench made four lone runs of 5.3 ns, one or two streams of
  15.3 ns and the clock path's run of 1.2 ns: 538.6 CPU s at tt (two
  streams), 339.5 s at ss_hot (two streams), 425.0 s at ff_cold (one
  stream), 365.8 s at ss_cold (two streams) and 342.7 s at ff_hot (one
  stream), while other benches shared the machine. The lane's
  training leaves out the run at tail code 3. The released bench took about
  300 CPU s a corner, so twelve pulse benches a CI run cost about 10 to 50
  CPU minutes more, most of it the second stream at the corners where the
  choice moves from tail code 4 to tail code 3.

Post-tap fault
  With tests/faults/post_tap_sign.patch planted in a scratch copy of
  68eb95a, the model bench at tt read -76.1 mV at 1e-12 (timing margin
  -0.129 UI) and chose Q = 7, P = 0, tail code 4: the post unit's pulse
  came out positive (+4.02 mV against -4.11 mV), so the model turns the
  post tap off, and the pre tap alone leaves the eye shut. ``model_eye_tt``
  (at least 10 mV) misses, as do ``model_eye_open`` and ``timing_margin``.

Three-tap serializer
--------------------

The 8 GHz stage is now a subcircuit of its own, ``serializer_back``, and
``serializer`` is the front and the back together. It holds three
``latch_mux_hs`` on the same ck8 and two ``latch_pair``. The pre mux sends
even then odd (the old main mux), the main mux sends odd_late then even (the
old post mux), and the post mux sends even_late then odd_late. A pair delays
its stream by one ck8 cycle, and the mux behind it takes that bit at the
next rising edge. The odd pair drives two mux inputs (the main mux's a and
the post mux's b), the even pair one (the post mux's a).

* The main tap now leaves one UI later than the old main mux, and in the
  other half of the ck8 cycle: a bit that the old main mux sent while ck8
  was high is now sent while it is low.
* ``txslice`` has the pins ``pre0`` to ``pre2`` and ``post4``, and gives
  ``dpre``, ``dmain`` and ``dpost`` to the driver in its port order. Every
  new pin and net carries its wire load.
* The ``dcc`` bench drives ``serializer_back`` itself, with even tied high
  and odd low, and reads the UI mismatch at ``dpre``, whose mux sees the
  inputs that the old main mux saw. The ``clockpath`` bench loads ck8 with
  the whole serializer as before.

Clock load
  The three muxes and two pairs load ck8 with one mux and one pair more
  than before. No cell was resized, because every stage kept 20 % of its
  bit (below) and the clock rows hold:

  * ``signoff sim signoff/durbridge.toml dcc`` on 5e3add5 (schematic):
    ``dcc_step`` 0.364 ps at ss_hot (0.358 ps in the clean-clone CI run of
    9596c02) and ``dcc_reach`` 17.07 ps at ff_cold (17.07 ps there). The
    code that cancels the bench's mismatch is 97.3 at ss_hot and 90.9 at
    ff_cold. With doubled loads the step at ss_hot is 0.474 ps, where the
    run of a7539f4 gave 0.457 ps, so 0.026 ps is left under the 0.5 ps
    limit there.
  * ``clockpath`` on 5e3add5: ck8 76.7 ps behind the bench clock with
    8.5 ps edges at tt, and 116.1 ps with 13.7 ps edges at ss_hot with
    doubled loads, inside the 15 ps of ``clkbuf8``. ck8's UI mismatch at
    tt with code 108 is 3.7 ps.

Serializer bench for three taps
  * Every stage is judged on its own outputs against its own inputs, as
    before, now with the pre, main and post muxes. An input behind a
    latch pair is read one ck8 period earlier.
  * The three 8 GHz muxes share one bisection bracket, and a trial passes
    only when ``dpre``, ``dmain`` and ``dpost`` are all right, so the
    figure is the worst of the three. The bench prints the errors of each
    mux at the last failing trial. Separate trials for the late paths, as
    in the post-path runs above, would take 17 transients a corner; the
    shared bracket takes 9, since a shift of ck8 moves every first capture
    of the 8 GHz stage (both pairs, the pre mux and the main mux's b input)
    against the same 4 GHz bits.
  * The replica of the late muxes now takes two bench streams, one on its
    a input and one on its b input, each with its own delay after ck8,
    bisected in the same runs. Its ck8 carries the serializer's load (three
    muxes, two pairs). Each pair's window is its delay against the inputs
    it drives: the odd pair against the earlier of the two latest changes
    and the later of the two earliest, the even pair against the a input.
  * The tap skew is read at every change of the 32 bits: the crossings of
    ``dmain`` and ``dpost`` against that of ``dpre`` less one and two UIs.
    ``dmain`` lies one ck8 half behind ``dpre``, so its spacing alternates
    between the high and low times of ck8. The bench prints the mean of the
    two kinds as the main tap's skew and half their difference as its duty
    term, which the duty loop removes at the pads. ``dpost`` lies a whole
    period behind and carries no duty term.
  * A corner and wire load takes 613 to 792 CPU s (table below). Tests on
    ideal stand-ins plant known delays, skews and windows and check that
    the bench reads them.

Serializer margins with three taps
  ``signoff sim bench/extended.toml serializer --corner C --at wfac=W``
  on 5e3add5 at every corner with W = 1.0 and 2.0 (schematic, DCC code
  108, two runs at a time, two, four and five predrivers on the pre, main
  and post taps) gives the margins below in ps, against 100 ps
  (first stage, at the budget's edges), 50 ps (4 GHz) and 25 ps (8 GHz
  muxes and pairs). The skew is each tap's crossing against ``dpre`` less
  its ideal spacing, negative when early.

  .. list-table::
     :header-rows: 1

     * - Corner
       - Wire loads
       - First stage setup / hold
       - 4 GHz setup / hold
       - 8 GHz muxes setup / hold
       - Odd pair delay, setup / hold
       - Even pair delay, setup / hold
       - Skew main / post
       - CPU s
     * - tt
       - x1
       - 198.75 / 123.75
       - 100 / 137.5
       - 37.5 / 68.75
       - 32.2, 72.4 / 34.1
       - 28.9, 75.8 / 36.4
       - -0.38 / -0.04
       - 656
     * - tt
       - x2
       - 173.75 / 123.75
       - 75 / 150
       - 31.25 / 62.5
       - 38.9, 61.7 / 40.8
       - 34.6, 66.0 / 47.8
       - -0.46 / -0.05
       - 622
     * - ss_hot
       - x1
       - 135 / 135
       - 62.5 / 150
       - 43.75 / 43.75
       - 44.9, 55.7 / 46.8
       - 40.0, 60.6 / 53.1
       - -0.58 / -0.04
       - 787
     * - ss_hot
       - x2
       - 135 / 135
       - 75 / 150
       - 43.75 / 37.5
       - 56.0, 32.4 / 63.5
       - 49.3, 39.2 / 62.4
       - -0.79 / -0.06
       - 761
     * - ss_cold
       - x1
       - 160 / 135
       - 87.5 / 137.5
       - 43.75 / 56.25
       - 37.1, 63.5 / 39.0
       - 33.4, 67.2 / 46.6
       - -0.21 / -0.02
       - 634
     * - ss_cold
       - x2
       - 135 / 135
       - 75 / 150
       - 37.5 / 50
       - 46.5, 50.0 / 54.0
       - 41.4, 55.1 / 54.6
       - -0.34 / -0.05
       - 613
     * - ff_cold
       - x1
       - 237.5 / 112.5
       - 100 / 137.5
       - 25 / 81.25
       - 24.0, 84.7 / 25.9
       - 21.6, 87.1 / 29.1
       - -0.31 / -0.05
       - 792
     * - ff_cold
       - x2
       - 237.5 / 112.5
       - 100 / 137.5
       - 25 / 81.25
       - 27.9, 80.9 / 29.8
       - 25.1, 83.6 / 32.6
       - -0.48 / -0.15
       - 782
     * - ff_hot
       - x1
       - 237.5 / 112.5
       - 100 / 137.5
       - 31.25 / 75
       - 29.6, 79.2 / 31.5
       - 26.5, 82.2 / 34.0
       - -0.60 / -0.10
       - 675
     * - ff_hot
       - x2
       - 237.5 / 112.5
       - 87.5 / 137.5
       - 25 / 75
       - 34.4, 70.3 / 36.2
       - 30.6, 74.0 / 38.1
       - -0.78 / -0.18
       - 628


  * Every stage keeps 20 % of its bit at every corner and both wire loads,
    and every run read 0 errors in 96 bits (32 at each tap) and 0 failed
    measurements. No stage needed mending.
  * The 8 GHz muxes keep 25 ps of setup at ff_cold (both loads) and at
    ff_hot with doubled loads, exactly 20 % of the bit, with 31.25 ps
    failing. At 31.25 ps only the pre mux fails at ff_cold with the
    estimated loads, and all three fail with doubled loads. The old main
    mux, with the pre mux's cell and inputs, read 25 ps there in the runs
    of da471c0.
  * The odd pair's setup at ss_hot with doubled loads, the weak spot of
    R24, is 32.4 ps (25.9 %), against 33.0 ps for the single pair of
    6707ec5. Its second mux input adds 0.6 ps to its delay there.
  * The odd pair's hold is set by the post mux's b input. That latch keeps
    its old bit when its input changes 1.9 ps before the edge (7.5 ps at
    ss_hot and ss_cold with doubled loads), where the a inputs keep theirs
    against a change 7.5 to 13.1 ps before it. The hold is smallest at
    ff_cold with the estimated loads, 25.9 ps (20.7 %), where the single
    pair held 30.8 ps. A longer pair delay would raise it and lower the
    ss_hot setup above.
  * The taps leave the muxes within 0.8 ps of their ideal spacing
    (``dmain`` 0.21 to 0.79 ps early, ``dpost`` within 0.18 ps). The main
    tap's duty term, 0.1 to 4.2 ps at DCC code 108, is the clock's UI
    mismatch at that code, which the duty loop removes.
  * At the predrivers' PMOS gates the taps part further, because the mux
    outputs drive two, four and five predrivers and each predriver drives
    3.5, 8 and 3.8 units. The main tap's gates lag the pre tap's by 0.4 to
    4.6 ps (duty term taken out) and the post tap's by 2.0 to 8.3 ps, the
    most with doubled loads at ss_cold and ss_hot.
  * The bench's CPU time is in the table, on a machine shared with other
    runs.

Predriver counts of the driver
  The driver as committed with the pre tap has one predriver on ``dpre``
  for 7 units, four on ``dmain`` for 32 and three on ``dpost`` for 19, so
  that each drives about 8 units, and the bench now loads the taps that
  way (ceeeaba). Its runs at tt with the estimated loads and at ss_hot,
  ss_cold and ff_cold with both, and at ff_hot with doubled loads, give the
  stage margins of the table above within 0.001 ps, and tap skews at the
  mux outputs within 0.01 ps of it, since a mux's output load does not
  reach its latches. tt and ff_hot at the other wire load were not run on
  ceeeaba. Each run read 0 errors
  in 96 bits and 0 failed measurements.

  * At the predrivers' PMOS gates the main tap now lags the pre tap by
    1.3 to 7.1 ps (duty term taken out) and the post tap by 1.5 to 5.7 ps,
    the most with doubled loads at ss_cold and ss_hot. The lag grows with
    the fan-out of each mux output (one, four and three predrivers) and
    with the units on each predriver; these runs do not separate the two.
  * The runs took 395 to 702 CPU s a corner (9 transients), 599 CPU s at
    ss_hot with doubled loads.

Bench trap: a vector element set after a run
  The bench first set the mux error counts of its failing trials as
  elements of a vector made before the runs (``let errors[1] = ...``).
  After a transient that assignment made a scalar in the new plot, and the
  later read failed with "indexing a scalar". Each count is now a scalar
  of its own, made before the runs.

Lane with three taps
--------------------

The lane writes the three taps with one FFE write ahead of DCC and CTRL, so
its bring-up keeps the two-tap lane's length. Beside its own runs it makes one
more: the same slice at the written codes, on the logic's PRBS7, into the
bench receiver's 2 x 50 ohm and 150 fF alone (``durbridge/refload.py``). The
lane prints that run's UI mismatch as ``ref_load_ui_mismatch_ps`` beside the
pads' ``ui_mismatch_ps``, so that what the slice does by itself can be told
from what a channel sends back (R34). Each lane also prints its codes
(``trained_pre_code``, ``trained_post_code``, ``trained_tail_code``), its
window start, and the pads' common mode about its fitted line over the
window (``cm_ac_pp_mv``, ``cm_ac_rms_mv``).

Lanes of efa3250 (schematic, wfac 1, 127 PRBS7 bits, first channel at
14.25 dB), from ``signoff sim signoff/durbridge.toml lane --corner C --at
wfac=1.0``:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - Codes (pre, post, tail, DCC)
     - 3, 17, 3, 90
     - 3, 18, 3, 92
   * - Bit errors
     - 0
     - 0
   * - Eye height (mV)
     - 72.4
     - 70.1
   * - Eye width (UI)
     - 0.81
     - 0.83
   * - UI mismatch at the pads (ps)
     - 0.322
     - 0.027
   * - UI mismatch into the reference load (ps)
     - 0.114
     - 0.457
   * - Pad term error (ps)
     - 0.262
     - 0.032
   * - Model agreement (%)
     - 9.87
     - 16.93
   * - Model eye at 1e-12 (mV)
     - 37.1
     - 43.0
   * - Energy (pJ/bit)
     - 0.343
     - 0.319
   * - CM drift over the window (mV)
     - 0.67
     - 0.93
   * - CM about its line, peak to peak and rms (mV)
     - 35.8, 6.48
     - 25.0, 4.99
   * - Window start (ns)
     - 28.26
     - 17.92
   * - CPU of the whole bench (s)
     - 1449
     - 925

Every lane row of the lock and the project held at both corners. The tt
lane cycles the enable, so its window opens 8 ns after the re-enable at
16.69 ns plus the latency; at ss_hot it opens at 17.92 ns, 3.56 ns after the
restart at the slice pins at 14.36 ns. The latency allowance grew by one UI
to 3.5625 ns, since the main tap leaves the serializer one UI after the pre
tap. The FFE write (4.67 ns) is the last bias event, and it is 13.2 ns
before the window.

Where the CPU went
  At tt the bench took 1449 CPU seconds in 19.3 minutes, with the other
  worktrees' runs on the machine. The lane's transient took 634 s
  (1.10 s a UI over 584 UI), 84 % of it in device evaluation, and 77 % of
  its simulated time (28.3 of 36.5 ns) lies before the window. The pad
  term took 170 s at two codes, the detector 20 s, and the reference load
  125 s beside the lane's own runs, so it added no wall time. The rest,
  about 490 s, went to the model's pulse runs, the logic's loop on the
  model and the small decks. At ss_hot the bench took 925 s in
  11.8 minutes: 269 s of transient (0.66 s a UI, 68 % before the window at
  17.9 of 26.2 ns), 106 s of pad term, 100 s of reference load and about
  430 s for the rest.

Reference load beside the pads
  The reference load is a separate run rather than a second load on the
  lane's pads, since the pads' crossings are what the lane must judge on
  the channel. It starts from the corner's own operating point as the pad
  term does, drives ``d`` through the kit buffers one word a clk2 period,
  and measures 127 bits, one PRBS7 period, from 0.5 ns after the first bit
  reaches the pads, at the lane's 2 ps step. Moving that start from 0 to
  1 ns moved the figure by at most 0.05 ps in a trial at tt, where 63 bits
  left classes of crossings at one parity only. It takes 9.9 ns of
  simulated time and cost 91 to 131 CPU seconds in the four trained lanes
  of this section (first and reflective channel, tt and ss_hot) and 183 s
  in a first trial with a 10.2 ns stop on a busier machine.
  On the first channel, which sends little back, the two figures still
  part by 0.21 ps at tt and 0.43 ps at ss_hot. The pad term zeroes the
  pads' mismatch with the channel's input as the load, and into 2 x 50 ohm
  with 150 fF the driver's edges are faster and less loaded, so the slice's
  own figure carries the load as well as the clock. Both stay far inside
  the 2 ps row.

Host with 35 outputs
  The first scratch lane with the FFE host (8c37079 with a working copy of
  the three-mux serializer, Q = 3, P = 18, tail code 3, DCC code 128, tt,
  wfac 1, schematic) stopped advancing at
  2.11 ns and spun for 7 CPU minutes, ngspice's main thread inside the
  Icarus bridge's step and Icarus waiting for its next advance. It was the
  first time that one of the top output bits moved. A bench of a counter
  behind d_cosim showed the limit: 32 outputs work, 33 hang the transient,
  and 35 ran but dropped the low bits. The host now sends 32 bits (``d``,
  ``pre``, ``post``, ``tail``, ``cm``, ``dcc``, ``en``, ``seen``,
  ``done``). ``swap`` and ``strobe`` stay inside, since the duty loop is
  idle while the DCC code is overridden, and the lane holds both low at the
  slice through the kit buffers, as the pad term does. ``wclk`` was read by
  nothing. The lane refuses a host of more than 32 outputs.

Detector sense after the pre mux
  With the main mux taking (odd_late, even) after the pre mux, the pads are
  high in the odd UI on the logic's 1010, where the two-tap slice had them
  high in the even UI. The pad term at tt (``signoff sim bench/extended.toml
  padterm`` of 5c17b19, Q = 3, P = 18, tail code 3, schematic) shows it:
  every node moves
  the same way with the DCC code (0.263 ps a code at the pads, zero at
  code 90.2) once the pads and ``dmain`` are read as low in the even UI.
  The logic's loop reads its comparator as high when the even UI is long on
  1010, so with the detector on (txp, txn) it would walk away from both
  trips and end flagged. The loop's model assumes that sense, so the lane
  would not have shown it. The slice's detector now takes the pads crossed,
  and the bring-up refuses a slice whose detector reads 1010 the other way.
  The lanes above found both trips in range (92 and 87 at tt, 92 and 91 at
  ss_hot, straight and swapped alike on the nominal comparator).

Fixed-code lanes before the model
  With Q = 3, P = 18, tail code 3 and the reset DCC code 128 the scratch
  lane at tt (the run of the 32-output host, a7baf30's lane with the same
  serializer copy, wfac 1, schematic) gave 0 errors, a 67.1 mV eye, 8.59 ps of UI mismatch at the
  pads and 8.82 ps into the reference load (the injected 6 ps and the
  slice's own, uncorrected), 2.21 mV of common-mode drift and 1.30 CPU
  seconds a UI. The drift was over the 2 mV row with the FFE written at
  4.66 ns and no enable cycle; the trained lanes above read 0.67 and
  0.93 mV.

Reflective channel
  ``python -m durbridge.channel --channel reflective`` hangs an open
  2.5 mm stub of 90 ohm differential from the launch via (a quarter wave
  near 15 GHz) and shortens the stripline to 170 mm. Its loss at 8 GHz is
  14.20 dB in ngspice's AC run against 14.25 dB for the first channel,
  whose netlist is byte-identical to before. A scratch lane on it at tt
  (3cf4833, wfac 1, schematic) with Q = 3, P = 18, tail code 3 and DCC
  code 90 read 0.70 ps at the pads and 0.12 ps into the reference load,
  0 errors and 71.9 mV of eye.

Trained lanes on the reflective channel
  ``make channel2`` ran the ss_hot lane on efa3250 and was ended by a
  signal from outside the bench 10 minutes into its tt lane, which printed
  nothing. The tt lane was run again by hand with the target's command on
  c18b920, whose code is efa3250's, and the record was written with the
  target's arguments (doc/second_channel.rst, schematic, wfac 1, 127 bits).

  * Both lanes run clean: 0 errors, 78.2 and 85.4 mV of eye at ss_hot and
    tt, agreement 9.0 and 6.9 %.
  * The loop's code moves with the channel at ss_hot, 89 against 92 on the
    first channel, since the pad term runs on the channel and its 1010 and
    0101 crossings carry the stub's echo. At tt it stays at 90.
  * The slice's own mismatch stays well inside the 2 ps limit: 0.77 ps at
    ss_hot (0.46 ps at the first channel's code) and 0.13 ps at tt. The
    pads read 0.29 and 0.78 ps.
  * The pad term misses the pads by 0.18 ps at ss_hot and 0.76 ps at tt,
    over the 0.5 ps of pad_term_prediction at tt. The pad term sees the
    stub's echo on 1010 and 0101 only, while PRBS7 puts it on every run
    length, which is what R34 foresaw. No CI row reads this channel.

Doubled wire loads on the pulse bench from the final muxes
  One attempt at each of the two pending doubled-load rows,
  ``pad_term_prediction_wire2x`` and ``model_agreement_wire2x``, with
  ``signoff sim signoff/durbridge.toml lane --corner ss_hot --at wfac=2.0``
  on c18b920 (code of efa3250, schematic, 127 bits). The model chose
  Q = 3, P = 17, tail code 3 and the loop DCC code 89. The lane gave
  0 errors, 74.3 mV of eye and 0.86 UI of width, 0.56 ps of UI mismatch at
  the pads and 1.04 ps into the reference load. The pad term predicted
  0.47 ps and missed the lane by 0.09 ps against the 0.5 ps of the row,
  where the two-tap slice missed by 0.67 ps. The model's eye for the same
  bits, 84.7 mV, is 13.9 % above the lane's against the 20 % of the row,
  where the two-tap slice read 21.3 %. Both figures now meet their rows at
  ss_hot, on this one attempt; ss_cold and the fast corners were not run
  with doubled loads.

Three-tap lanes at every corner
-------------------------------

With the five parts of the three-tap slice merged (f7e8ecc's tree, with the
pad term's change below), the lanes at ss_cold, ff_cold and ff_hot were run
one corner each (``signoff sim signoff/durbridge.toml lane --corner C --at
wfac=1.0``, schematic, 127 PRBS7 bits), beside the tt and ss_hot lanes of
efa3250 in the lane section above.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_cold
     - ff_hot
   * - Codes (pre, post, tail, DCC)
     - 3, 17, 3, 106
     - 1, 14, 4, 87
     - 3, 18, 3, 79
   * - Bit errors
     - 0
     - 0
     - 0
   * - Eye height (mV), width (UI)
     - 58.6, 0.81
     - 91.1, 0.84
     - 85.1, 0.80
   * - UI mismatch at the pads, into the reference load (ps)
     - 0.526, 0.260
     - 0.051, 0.114
     - 0.312, 0.068
   * - Pad term error (ps)
     - 0.439
     - 0.018
     - 0.276
   * - Model agreement (%)
     - 6.37
     - 0.01
     - 9.95
   * - Model eye at 1e-12 (mV)
     - 24.0
     - 28.7
     - 48.7
   * - Energy (pJ/bit)
     - 0.274
     - 0.393
     - 0.444
   * - CM about its line, peak to peak and rms (mV)
     - 42.4, 7.34
     - 41.9, 7.75
     - 36.0, 8.24

Every lane row held. The eye of the 127 compared bits fell at the slow
corners against the two-tap release (ss_hot 70.1 against 80.9 mV, ss_cold
58.6 against 76.6 mV), while the model's eye at 1e-12 rose (ss_cold 24.0
against 20.2 mV). The model picks the codes for the tallest eye at 1e-12,
where the longest runs of the data set the worst case, and holds the peak
current with tail code 3 (3.44 mA of main tap against 4.0 mA). PRBS7 has no
run longer than seven bits, so its eye gains less from the taps than it loses
from the smaller main tap. The model reads the same fall for those bits
(62.3 mV at ss_cold), so this is the choice working as designed, not a gap
between model and transistors.

Pad term at ss_cold
  The first ss_cold lane stopped in its pad term at DCC code 192. Source
  stepping from scratch at 25 C stalled, and so did the supply ramp that
  follows it, at 0.075 to 0.1 V (with 40 and with 160 steps). Code 64 solved
  by source stepping alone. The same deck with gmin stepping ahead of source
  stepping (``optran 0 1 1 0 0 0``) converged in 34 CPU s: gmin stepping
  failed, and source stepping then completed from where it left Newton. The
  pad term now tries that before the ramp, and the reference-load run, which
  shares the pad term's operating point, gains it too. The lane's own
  operating point was not changed.

Three-tap CI budget
-------------------

A clean clone of 6a501e8, with the shared folder beside it and an empty
HOME, ran ``.ci/run`` in 1801.6 s of wall time (30.0 minutes) on 8 cores and
12,316 CPU seconds (205.3 CPU minutes: 12,163 s user and 153 s system). No
other run was on the machine. The build, 810 tests and ``signoff run`` all
passed, and the run ended SIGNOFF OPEN: spec 70 of 70 items passed, faults 4
of 5, with ``flow_pins_dropped`` the listed miss on ``signoff/pending``. The
CPU is over the 200 minutes that CI aims at by 5.3 minutes, and the wall time
sits at its 30 minutes. A second clean-clone run, of c93d175 (one refactor of
the pad term's netlist reading and documents after 6a501e8), also on a quiet
machine, gave the same figures and took 1852.7 s (30.9 minutes) and 12,708
CPU seconds (211.8 CPU minutes), so the CPU of one whole run moved by about
3 % between two quiet runs of the same work.

Where the CPU went, from the ``rusage`` lines of that run's ngspice logs and
the benches' own CPU figures:

* The seven lane transients took 59.3 minutes (0.75 to 0.87 CPU s a UI; the
  tt lane 584 UI, the others 419 UI, 68 to 77 % of it bring-up before the
  window).
* The lanes' pad terms took 28.4 minutes (two transients a lane) and the
  reference-load runs 22.5 minutes, about 3.2 minutes a lane against the
  2 minutes planned.
* The pulse benches took 25.3 minutes in the five model benches (234 to
  362 CPU s a corner, two stream rounds at tt and the slow corners) and about
  as much again in the seven lanes' training.
* The rest, about 40 minutes by difference, went to the block benches, the
  flow and its two fault runs, the tests and the build.

The block benches that can't read the model's choice (``cm``, ``settle``,
the detector and comparator benches) run at the block codes, Q = 3, P = 18
and tail code 3. The lanes of that run chose P = 17 at tt and the slow
corners, P = 16 at ss_cold with doubled loads, and Q = 1, P = 14 with tail
code 4 at ff_cold, so the block codes sit one to four post codes above the
choice. They were not moved: they enable more units than any of the choices
(21 against 15 to 20), and ``cmloop`` runs the full codes as well.

The reference load (R34) and the second stream round (R38) are the new
costs. Taking the first stream nearer the final pair would save about two
minutes a corner at tt and the slow corners, and a shorter reference-load
record would save about one.

Doubled wire loads in that run
  The doubled-load lanes at the slow corners (schematic, 127 bits) chose
  Q = 3 at both, P = 17 and 16, tail code 3, and DCC codes 90 and 107. They
  gave 0 errors, eyes of 74.2 and 61.9 mV, and UI mismatch of 0.90 and
  0.42 ps at the pads and 1.33 and 0.65 ps into the reference load. The
  model's agreement was 12.9 and 5.6 %, within the 20 % of
  ``model_agreement``, so ``model_agreement_wire2x`` leaves the pending
  list. The pad term missed the lane by 0.69 ps at ss_hot and 0.33 ps at
  ss_cold, so ``pad_term_prediction_wire2x`` stays on it: the attempt on
  c18b920 read 0.09 ps at ss_hot at DCC code 89, this run 0.69 ps at code
  90, and no cause for the difference has been found.

Energy by block
---------------

The lane feeds each block of the slice from a source of its own at the
lane's supply voltage. It takes its own copy of the slice's levels, in which
the instances of each block are moved from ``vdd`` onto a supply net of their
own, and each such net is threaded up as a new port of ``clockpath``,
``serializer``, ``driver_core``, ``driver`` and ``txslice``. The product
netlists are not changed. The split is made before the parallel merge, so
identical units on one block's net still merge into one scaled instance. The
slice's own ``vdd`` pin stays on the lane's ``vdd`` source, and what it
still draws is printed as the unassigned part.

.. list-table::
   :header-rows: 1

   * - Figure
     - Instances on the block's source
   * - ``energy_clock_receivers_pj_per_bit``
     - ``Xreceive8``, ``Xreceive4``, ``Xreceive2`` in ``clockpath``
   * - ``energy_dcc_buffer_pj_per_bit``
     - ``Xadjust``, ``Xbuffer8`` in ``clockpath``
   * - ``energy_serializer_pj_per_bit``
     - ``Xfront``, ``Xback`` in ``serializer``
   * - ``energy_predrivers_pj_per_bit``
     - the eight predrivers in ``driver_core``
   * - ``energy_driver_pj_per_bit``
     - every other instance on ``vdd`` in ``driver_core`` (bridge units,
       ``tail_dac``, ``cmfb``, ``cm_ref``), which also carries the
       termination's current
   * - ``energy_detector_pj_per_bit``
     - ``xdetect``, ``xcompare`` in ``txslice``
   * - ``energy_unassigned_pj_per_bit``
     - the slice's own ``vdd`` pin

Each figure is the source's mean power from the window start to the end of
the run, divided by the bit rate, which is how the total has always been
taken. ``energy_pj_per_bit`` is now the sum of the seven sources, and
``energy_block_sum_error_pct`` is the unassigned part as a share of it
(row ``energy_block_sum``, at most 1 % at tt). Every source node carries the
simulator's ``rshunt`` of 100 Mohm, so the unassigned part reads the 7 nA of
the ``vdd`` node, and the total gains 42 nA for the six new nodes, about
2e-6 pJ/bit.

We ran ``signoff sim signoff/durbridge.toml lane --corner tt --at
wfac=1.0 --out build/lane.tt`` on d1617c6 (schematic, 127 PRBS7 bits). The
model chose Q = 3, P = 17 and tail code 3, and the loop DCC code 90. The lane
gave 0 errors and 72.3 mV of eye, and its window opened at 28.24 ns.

.. list-table::
   :header-rows: 1

   * - Block
     - pJ/bit
     - mW at 16 Gb/s
   * - Clock receivers
     - 0.00176
     - 0.028
   * - DCC and 8 GHz buffer
     - 0.0138
     - 0.221
   * - Serializer
     - 0.00408
     - 0.065
   * - Predrivers
     - 0.0505
     - 0.808
   * - Driver
     - 0.2661
     - 4.258
   * - Detector
     - 0.00030
     - 0.005
   * - Unassigned
     - 3.1e-7
     - 5e-6
   * - Total
     - 0.3366
     - 5.386

The total, 0.336616 pJ/bit, stands against 0.336615 pJ/bit in the
clean-clone CI run of c93d175 at tt (schematic, 127 PRBS7 bits, the same
codes and window start). The difference is the shunt current of the six new
nodes, so the split leaves the total as it was. The six blocks sum to it
within 9.1e-5 %.

Against the budgets of the architecture, at 16 Gb/s:

* The driver takes 4.26 mW against 4.3 mW for the driver, the CMFB and the
  bias together. Its 52 enabled units at tail code 3 carry about 5.6 mA
  (3.9 mW), so the bias, the CM reference and the loop take about 0.35 mW by
  difference against their 0.2 mW. That share was not measured apart.
* The predrivers take 0.81 mW against 1.5 mW.
* The serializer takes 0.065 mW against 2.0 mW. Its clock inputs are
  charged by the blocks that drive them, so its own source pays only for its
  data nodes and the final muxes' outputs into the predrivers.
* The clock receivers and the DCC with its buffer take 0.25 mW against
  1.5 mW. The bench clocks charge the receivers' inputs from their own
  sources, so that load is outside the slice's energy.
* The detector takes 5 uW, since the lane holds ``swap`` and ``strobe`` low.

The slice takes 5.39 mW against the 9.3 mW budget (0.58 pJ/bit), and the
driver is 79 % of it. Only the tt lane has been run with the split. The
other corners print the same figures, but no run of them has been made.

Logic pin placement
-------------------

The slice takes ``clk2out`` and its ``d`` inputs from the logic's left edge,
so ``clk2g`` and ``d[7:0]`` must lie on that edge of the routed block.
``flow/pins.tcl`` places them there. After routing, the flow bench reads
``6_final.def`` and prints, for each of these nine pins, its box and its
distance from the left edge, which is the x of the pin's nearest shape less
the x of the die's left edge, with the pin's placement and orientation
applied. ``slice_pin_edge_distance_um`` is the largest of the nine and
``slice_pins`` their count. A pin missing from the DEF, an unplaced pin, a
shape other than a rectangle, a pin outside the die or an unreadable line
stops the bench. Reading the DEF takes 0.03 CPU s.

Own row or part of the clock load
  The ``clk2out_load`` budget (2 fF) is for the logic's clock pin and its
  wire, and ``flow_clock_pin_load`` counts the wire inside the block from the
  extracted parasitics. A ``clk2g`` pin away from the left edge needs a
  top-level wire across or around the block to reach ``clk2out``. Earlier
  routed runs put 0.08 to 0.10 fF of ``clk2g`` wire on each um inside the
  block (1.16 fF over 11.2 um, 0.80 fF over 10.3 um), so about 9 um of
  top-level wire would spend the 0.88 fF of margin that the clean run keeps.

  We made the figure a row of its own, ``flow_slice_pin_edge`` with a limit
  of 0 um, and left the ``clk2g`` load as it was.

  * A pin on the left edge abuts the slice and needs no top-level wire,
    which is what the budget assumes. The row holds that assumption as it
    stands. A load figure would need a route estimated for a top level that
    has no floorplan, with its layer and its path guessed.
  * An estimate added to ``clk2g_load_ff`` would change what an existing row
    measures, from extracted wire to extracted wire plus a guess.
  * The ``d`` pins have no load row. A ``d`` pin off the edge adds a
    top-level wire that the interface budget's ``d`` window does not hold,
    and only a placement row sees it.
  * Pins and die lie on the DEF's grid, so a pin on the edge reads exactly
    0 and the limit needs no tolerance.

  The row judges the edge only. Where the pins sit along the edge is for the
  top level, and the position of ``clk2g`` still counts through the block's
  own wire in ``flow_clock_pin_load``.

Runs
  Both are ``signoff sim signoff/durbridge.toml flow --out build/flow.run``
  runs of the routed result with extracted parasitics, 3 threads, on a
  machine shared with other runs. The clean run is of e507567. The planted
  run is of a copy of e507567 without ``build/``, with
  ``tests/faults/flow_pins_dropped.patch`` applied by ``patch -p1``.

  .. list-table::
     :header-rows: 1

     * - Figure
       - Clean
       - Planted
       - Limit
     * - Worst setup slack, slow and fast
       - 16.6 and 85.9 ps
       - 7.6 and 85.8 ps
       - >= 0
     * - Worst hold slack, slow and fast
       - 38.1 and 16.9 ps
       - 37.0 and 10.0 ps
       - >= 0
     * - ``d`` setup slack, slow and fast
       - 32.8 and 85.9 ps
       - 33.5 and 85.8 ps
       - >= 0
     * - ``d`` hold slack, slow and fast
       - 105.0 and 16.9 ps
       - 92.9 and 10.0 ps
       - >= 0
     * - Route violations
       - 0
       - 0
       - 0
     * - Derate
       - 5 %
       - 5 %
       - >= 5 %
     * - ``clk2g`` port load (margin)
       - 1.120 fF (0.880 fF)
       - 1.773 fF (0.227 fF)
       - <= 2 fF (>= 0)
     * - ``slice_pin_edge_distance_um`` (9 pins)
       - 0
       - 20.256 um
       - <= 0
     * - Cells
       - 1668
       - 1663
       -
     * - Wall and CPU
       - 190 s, 325 CPU s
       - 202 s, 346 CPU s
       -

  In the clean run every one of the nine pins lies on the left edge of the
  23.6 um die, ``clk2g`` at 12.3 um up and ``d`` between 3.2 and 8.4 um.

Pins under the planted fault
  Without ``IO_CONSTRAINTS`` the flow's own pin placer left ``clk2g`` on the
  left edge, 21.9 um up the die, and moved every ``d`` bit to the bottom
  edge. The even bits went to 13.2 to 14.7 um from the left edge (``d[6]``,
  ``d[4]``, ``d[2]``, ``d[0]`` in that order) and the odd bits to 20.0 to
  20.3 um (``d[3]``, ``d[7]``, ``d[5]``, ``d[1]``), so ``d[1]`` gives the
  figure. Every other flow row was met, as in the run on a copy of c888ef2
  under Pin fault no longer caught. ``flow_slice_pin_edge`` misses by
  20.256 um with the bench exiting 0, so the ``flow_pins_dropped`` fault now
  aims at that row and has left ``signoff/pending``.

Datasheet
---------

We checked the datasheet generator on the clean-clone CI run of c93d175
(schematic, estimated and doubled wire loads, 127 bits a lane). Nothing was
simulated for it, and none of its output is committed.

* The run as it stands stops at the power table, because its tt lane prints
  only the total energy (0.337 pJ/bit) and none of the energy by block. That
  is the intended failure until the lane feeds each block from its own
  supply.
* With made-up energy-by-block lines added to a copy of the tt lane's log,
  in a copy of the run inside a scratch clone at c93d175, ``make datasheet``
  drew every plot and rendered every block, and docutils reported no message
  on the datasheet or on the margins document. The model of c93d175 writes
  no ``eye_map.csv``, so the eye map was drawn from a made-up one.
* ``make margins`` with that run, from a checkout of a later commit, stopped
  at the commit check before any simulation.
* The first render showed the Not met section as a definition list. Its
  "every row was met" sentence began on a new line with a space, which
  reStructuredText reads as a definition. The sentence now follows the
  verdict on the same line.
* The committed Margins document comes from runs of 9596c02 and a7539f4 and
  names no commit, so ``make datasheet`` refuses it. It must be made again
  with ``make margins RUN=<the release run>`` on the release commit first.

Pad term with doubled loads
---------------------------

With every wire load doubled the pad term missed the lane at ss_hot by
0.69 ps in the clean-clone CI run of c93d175 (DCC code 90, schematic,
127 bits), where ``pad_term_prediction`` allows 0.5 ps, and by 0.33 ps at
ss_cold (code 107). The printed error compares magnitudes. We read the
lane's record again with its crossings numbered from the bench clock, as the
pad term numbers them: the lane was at +0.90 ps and the pad term predicted
-0.21 ps, so the two parted by 1.11 ps. Attempt 1 (c18b920, ss_hot, wfac 2,
schematic) read 0.09 ps at code 89, and its log gives no sign for the lane's
figure, so we can't tell a close prediction from two figures of opposite
sign.

Adjuster weights
  Each bit n of the DCC adjuster switches a capacitor of (2^n - 1) x 150 aF
  onto the clock (bit 0 none, bit 7 0.1 fF less), and each switched node
  carries its own wire load. With the estimated 0.15 fF of wire every bit weighs exactly 2^n
  units. Doubled wire adds one unit to every bit, so a code's delay grows
  with its number of set bits as well as with its value. Scratch pad term
  runs of 0e744e5 on the CI run's cells and headers at wfac 2 (Q = 3, tail code 3,
  P = 17 at ss_hot and 16 at ss_cold, schematic) gave the pads' midpoint
  mismatch below, read over four whole periods from 1.25 ns (1010) and the
  last four periods of the record (0101).

  .. list-table::
     :header-rows: 1

     * - DCC code
       - Set bits
       - ss_hot (ps)
       - ss_cold (ps)
     * - 64
       - 1
       - -18.35
       - -16.16
     * - 78
       - 4
       - -7.27
       - -10.30
     * - 80
       - 2
       - -6.66
       - -9.98
     * - 86
       - 4
       - -1.79
       - not run
     * - 88
       - 3
       - -0.76
       - not run
     * - 91
       - 5
       - +2.32
       - not run
     * - 94
       - 5
       - +4.10
       - not run
     * - 106
       - 4
       - not run
       - -0.12
     * - 107
       - 5
       - not run
       - +0.56
     * - 108
       - 4
       - +13.20
       - +0.59
     * - 112
       - 3
       - +15.47
       - +1.75
     * - 192
       - 2
       - +72.16
       - +32.66

  A fit of offset, slope and set bits gives 0.703 ps a code and 0.36 ps a
  set bit at ss_hot, and 0.380 ps a code and 0.08 ps a set bit at ss_cold,
  with residuals within 0.6 ps. A bend alone does not explain the points (a
  quadratic leaves 0.7 ps). Codes 64 and 192 have one and two set bits and
  code 90 has four, so the line through them passed about 1 ps below code 90
  at ss_hot. The steps near the zeros are uneven too: 106 to 107 is 0.68 ps
  and 107 to 108 is 0.03 ps at ss_cold.

Window start
  With doubled loads the first bit reaches the pads at 0.96 to 1.01 ns at
  the slow corners, on the 1010 window's start at 1.0 ns, and the period
  after it is still 0.6 ps off. At code 192 at ss_hot the first period fell
  inside the window and moved the 1010 figure by 1.3 ps (the zero by
  0.27 code). At code 112 the first rise reached the pads 1.5 ps before the
  start, the window of exactly four periods held three rises, and the pad
  term stopped.

The lane
  The lane's four classes of crossings part by up to 2 ps on 127 bits
  (+1.18, +0.07, +0.38 and +1.97 ps at ss_hot in the CI run), so its figure
  carries a few tenths of a picosecond of the pattern. At code 90 the pad
  term's local line (codes 78 and 108) gives +0.92 ps against the lane's
  +0.90 ps, so the lane itself is not what missed.

Attempt 2
  * The pad term runs at codes 86 and 108. Both have four set bits, like
    most codes near the corners' zeros (79 to 107), and they lie close
    around those zeros. Code 78, the first choice, was dropped because its
    25 C operating point at ss_hot needed gmin stepping (about 38 CPU s
    more), where 86 and 108 solve by source stepping at both slow corners.
  * Each pattern is read over four whole periods from its first rise after
    1.25 ns (1010) and 2.85 ns (0101), and each window holds one period
    more than it reads. The switch of ``d`` stays at 1.85 ns, half a clk2
    period after the last clk2 rise in the 1010 window. The record grows by
    125 ps to 3.54 ns, 3.7 % of each pad term transient (about 3 CPU s a
    corner at ss_hot).

  Lanes of 8376239 (``signoff sim signoff/durbridge.toml lane``, schematic,
  127 bits, Q = 3, tail code 3):

  .. list-table::
     :header-rows: 1

     * - Corner
       - wfac
       - P
       - DCC code
       - Predicted (ps)
       - Lane (ps)
       - Error (ps)
       - Eye
     * - ss_hot
       - 2
       - 17
       - 89
       - +0.29
       - 0.59
       - 0.30
       - 74.2 mV
     * - ss_cold
       - 2
       - 16
       - 106
       - -0.14
       - 0.18
       - 0.04
       - 61.9 mV
     * - tt
       - 1
       - 17
       - 92
       - +0.13
       - 0.09
       - 0.04
       - 72.1 mV
     * - ss_hot
       - 1
       - 17
       - 92
       - +0.17
       - 0.00
       - 0.17
       - 74.5 mV
     * - ss_cold
       - 1
       - 17
       - 108
       - +0.18
       - 0.07
       - 0.11
       - 58.6 mV
     * - ff_hot
       - 1
       - 18
       - 79
       - -0.13
       - 0.31
       - 0.18
       - 85.1 mV
     * - ff_cold
       - 1
       - 14 (Q = 1, tail code 4)
       - 88
       - +0.04
       - 0.05
       - 0.01
       - 90.8 mV

  Read from the bench clock, the lanes' own mismatch was +0.59, -0.18,
  +0.09, +0.00, +0.07, -0.31 and +0.05 ps in the order of the table. The
  loop wrote codes 92, 108 and 88 at tt, ss_cold and ff_cold where the CI
  run wrote 90, 106 and 87, as the zeros moved by 1.2, 1.2 and 0.5 code,
  and the ss_cold lane's mismatch fell from 0.53 to 0.07 ps. The eyes are
  those of the CI run within 0.3 mV. At the estimated loads the error fell
  from 0.27, 0.38, 0.44, 0.28 and 0.02 ps to 0.04, 0.17, 0.11, 0.18 and
  0.01 ps. Both doubled-load corners meet 0.5 ps, so
  ``pad_term_prediction_wire2x`` is now a row at ss_hot and ss_cold and
  leaves the pending list.

What the pad term still misses
  Two codes can't carry the adjuster's steps beyond the count of set bits,
  which reach 0.6 ps at ss_hot with doubled loads, and the ss_hot lane at
  code 89 read 0.30 ps over the line. Running the pad term once more at the written code
  would remove them, at about 40 CPU s a corner, and was not done.

Signed pad term error
---------------------

The lane's ``ui_mismatch_ps`` numbers the pad boundaries from the start of
its window, so it can only be a magnitude. Compared with the pad term's
signed prediction it could not tell a close prediction from one of the
wrong sign. The comparison now takes the UI parity from the bench clock,
which the pad term and the lane share.

* The pad term prints ``pad_even_boundary_phase_ps``, the time from a
  ``clk8p_src`` rise to the pads' boundary that opens the even UI. On 1010
  that is the pads' fall and on 0101 their rise. The figure is the circular
  mean over both patterns and both DCC codes.
* The lane measures every pad crossing of its UI mismatch window against
  the latest ``clk8p_src`` rise. A crossing near that phase opens an even
  UI and one a UI away an odd UI. Crossings are then averaged by class as
  for ``ui_mismatch_ps``, which stays a magnitude.
* ``lane_signed_ui_mismatch_ps`` is the lane's even UI less odd UI, in the
  sign of ``predicted_ui_mismatch_ps``, and ``pad_term_error_ps`` is the
  magnitude of their difference.

Every lane crossing must lie within 16.25 ps of one of the two parity
phases, that is at least 15 ps from midway between them. Otherwise, or
when the pad term gave no phase, ``pad_term_error_ps`` has no value and
its row fails while the other lane figures still print.

Re-read of the CI run of c93d175
  We re-read the pad term and lane records of that run with the new code,
  without simulating (schematic, 127 bits, pad term at DCC codes 64 and
  192). The pad term phase and the lane's crossings agreed to within 3 ps
  at every corner but ss_hot (7.2 ps) and ss_hot with doubled loads
  (9.0 ps). The latter is mostly the pad term's own phase, which moved
  by 17.4 ps between codes 64 and 192.

  .. list-table::
     :header-rows: 1

     * - Corner
       - wfac
       - DCC code
       - Even phase (ps)
       - Predicted (ps)
       - Lane, signed (ps)
       - Error, signed (ps)
       - Error, as printed (ps)
     * - tt
       - 1
       - 90
       - 9.2
       - -0.08
       - -0.35
       - 0.27
       - 0.27
     * - ss_hot
       - 1
       - 92
       - 51.8
       - -0.39
       - +0.00
       - 0.39
       - 0.38
     * - ss_cold
       - 1
       - 106
       - 32.1
       - -0.09
       - -0.53
       - 0.44
       - 0.44
     * - ff_hot
       - 1
       - 79
       - 118.4
       - +0.04
       - -0.31
       - 0.35
       - 0.28
     * - ff_cold
       - 1
       - 87
       - 103.6
       - -0.03
       - -0.05
       - 0.02
       - 0.02
     * - ss_hot
       - 2
       - 90
       - 69.1
       - -0.21
       - +0.90
       - 1.11
       - 0.69
     * - ss_cold
       - 2
       - 107
       - 49.8
       - +0.09
       - +0.42
       - 0.33
       - 0.33

  The signs differ at ff_hot and at ss_hot with doubled loads, where the
  error grows from 0.28 to 0.35 ps and from 0.69 to 1.11 ps. At the other
  corners the two figures share their sign, or the lane's is near zero,
  and the error is unchanged. Taking the phase at the written code, on the
  line between the two codes, in place of the mean gave the same signed
  figures to 0.001 ps.

Lane at ss_hot with doubled loads
  We ran one lane on this change (``signoff sim signoff/durbridge.toml
  lane --corner ss_hot --at wfac=2.0``, schematic, 127 bits, pre code 3,
  post code 17, tail code 3, pad term at DCC codes 86 and 108). The loop
  wrote DCC code 89.

  .. list-table::
     :header-rows: 1

     * - Figure
       - Value
     * - Even phase, codes 86 and 108
       - 76.1 and 74.2 ps
     * - Farthest lane crossing from its parity phase
       - 2.9 ps
     * - ``predicted_ui_mismatch_ps``
       - +0.29 ps
     * - ``lane_signed_ui_mismatch_ps``
       - +0.59 ps
     * - ``ui_mismatch_ps``
       - 0.59 ps
     * - ``pad_term_error_ps``
       - 0.30 ps (at most 0.5)
     * - Eye height
       - 74.2 mV

  Both figures are positive here, so the signed error equals the one that
  the magnitude gave. The run was made before the lane printed
  ``pad_even_boundary_phase_ps``, and the phases above were read from its
  pad term records with the committed code.

Release of the three-tap slice
------------------------------

Logic image in a checkout with capitals in its path
  The first clean-clone CI run of 41e6c29, in a checkout at ``/work/relA``,
  ended with every lane failing at every corner ("the host never finished
  its writes"): the logic never moved, while the block benches and the model
  passed (spec 55 of 73 items). ngspice lowercases the ``sim_args`` of the
  ``d_cosim`` model, so the absolute path of ``build/rtl/lane_logic.vvp``
  named ``/work/rela/...``, which Icarus could not open. It only warned, and
  the transient ran to its end with the host's outputs held low. Earlier CI
  checkouts had lowercase paths. The lane now copies the image into its run
  folder as ``lane_logic.vvp`` and opens it by that relative name, since the
  run folder is ngspice's working folder. A short ``d_cosim`` deck run in a
  folder with capitals in its name read the host's outputs toggling.

Clean-clone CI run of the release
  ``.ci/run`` on a clean clone of 62217c1 at ``/work/relB``, with an empty
  HOME and nothing else on the machine, passed its 969 tests and ended
  SIGNOFF PASS: spec 73 of 73 items, faults 5 of 5, ``signoff/pending``
  empty. It took 1976 s of wall time (32.9 min) and 13,350 CPU s (222.5
  CPU min, user and system time of ``.ci/run``), over the 30 minutes and 200
  CPU minutes that CI aims at. Against the run of c93d175 (211.8 CPU min)
  the parts that we can read from the runs' own figures hardly moved: the
  seven lane transients 56.6 against 56.4 CPU min, the reference loads 14.2
  against 13.3, the five model benches' pulse runs 26.7 against 26.7, and
  the pad terms 27.7 against 26.9 min of ngspice time. The tests took 170 s
  against about 135 s. The rest of the 10.7 CPU minutes was not traced to
  a part. The cuts named in Three-tap CI budget were not tried.

Margins, release run and datasheet
  ``make margins RUN=build/signoff/durbridge`` ran in the checkout of the CI
  run above, on 62217c1, and met every row with every wire load doubled. The
  tightest figures were ``dcc_step`` at 0.474 ps against 0.5 ps and
  ``return_loss`` at -8.58 dB against -8 dB, and the pad term missed the
  doubled-load lanes by 0.30 ps at most (ss_hot). ``signoff run --release``
  on another clean clone of 62217c1 ended SIGNOFF PASS, beside the margins
  runs (53.7 min of wall time, 242.2 CPU min).

  ``make margins`` writes ``doc/margins.rst`` into the run's own checkout,
  which then counts as modified, so ``make datasheet`` refused that
  checkout's run. The document was copied into a second checkout, the
  run's checkout was restored, and the datasheet, its PNGs and the README's
  results were drawn there from the run of 62217c1.

Reflective channel on the release
  ``make channel2`` on 62217c1 gave 0 errors in 127 bits at ss_hot and tt,
  eyes of 78.5 and 85.1 mV and 0.079 and 0.874 ps of UI mismatch at the
  pads (schematic, outside CI). The signed comparison with the pad term gave
  no value at either corner. The stub's reflection moves single crossings
  up to 19.9 ps from the pad term's even-UI phase, past the 16.25 ps within
  which a crossing is given its parity, and the record marks both runs as
  failed on that figure. Numbering the boundaries by their folded mean, as
  ``ui_mismatch_ps`` does, and taking only their parity from the clock
  would serve on such a channel. It was not tried, and the item stands on
  ``signoff/pending``.

  ``make margins`` left out the ``first_stage`` deck, so the datasheet found
  no doubled-load figure for its five rows. The deck then ran with doubled
  loads by the same ``signoff sim`` command in the same checkout of
  62217c1 (met at every corner, ``first_stage_clkrx_budget`` the tightest at
  0.95 ps), the margins document was made again with it, and ``first_stage``
  is now one of the margins benches.

Swing under device mismatch
---------------------------

The specification's mismatch is a 10 mV sigma threshold offset on every
device. The benches drew it only in the cm bench, where the common-mode loop
hides an error of the tail current, and in the comparator bench, so no bench
saw the tail current's own matching. The swing bench now draws it on every
device of the driver, one copy a fixed seed 1 to 20, and takes each seed's
PRBS7 peak swing at the reset codes as its nominal run does (schematic,
PRBS7 of 127 bits a seed).

Lowest swing 193 mVppd at ss_cold
  With the tail DAC as it was (735 devices a copy, runs of d8b55d2) the
  lowest swing was 193.4 mVppd at ss_cold (seed 2, nominal 354.5, a spread
  of 33 % sigma over the seeds) and 281.1 mVppd at ss_hot (seed 1, nominal
  415.8), against 300. The tail current reached the units through single
  devices near threshold: NFIXED and NBIT0 to NBIT2 mirrored NREF (ten
  devices of 8 fins at 0.6 uA a fin), NPDIODE fed NPMIRROR, and NMAIN fed
  the single bottom source of each unit. Near 1 uA a fin gm/Id is about
  30 /V at ss_cold, so 10 mV moves one device's current by about 30 %. DC
  operating points of the driver at ss_cold (reset codes, data held each
  way, 20 seeds, offsets on one cell at a time) put the DC swing's spread at
  42.8 % with the tail DAC's offsets alone, 3.9 % with the bridge units'
  alone, 0.2 % with the CM loop and reference, and 0 with the predrivers,
  termination and pads.

Arrays of one-fin devices above threshold
  Each device draws its own offset, so a mirror side of K devices at gm/Id
  g spreads by about g x 10 mV / sqrt(K). Below threshold g is fixed and
  only the count helps; above it g falls as the current density rises, and
  for a given current the spread depends little on the count. The 50 uA
  from iref therefore sets a floor of about 3.5 % at ss_cold. The chain is
  now:

  * NREF: 4 devices of 1 fin, 12.5 uA a fin (gm/Id about 7 /V at ss_cold);
  * NFIXED and NBIT0 to NBIT2: 4, 1, 2 and 4 devices of 1 fin at the same
    density, 100 uA into the fold at code 4, with the code switches sized
    so that a bit's drain sits within about 20 mV of the fixed branch's;
  * NPDIODE and NPMIRROR: 25 and 32 devices of 1 fin at about 4 uA a fin,
    which leaves the branches 0.29 V at ss_cold;
  * NMAIN: 63 devices of 1 fin at the bottom sources' 2 uA a fin, one under
    the ratio's 64 so that the tt swing stays where it was;
  * each unit's bottom source: 4 devices of 16 fins, the same 64 fins;
  * the start-up detector: NKLOAD 1 fin and NKDET 10 fins, the same trip
    ratio at the fold's new density.

  DC swing spread at ss_cold over 40 seeds with offsets on one group at a
  time: NREF 3.1 %, code branches 2.1 %, fold 3.3 %, NMAIN 2.6 %, bottom
  sources 2.1 %; with every device, 5.5 % over 100 seeds (lowest DC swing
  260.5 mVppd against a nominal 305.6). Two lighter variants gave 6.1 %
  (two bottom-source devices a unit) and 5.7 % (twice the fold's and
  NMAIN's devices with two bottom-source devices a unit) over 100 seeds.

  The tail DAC now draws about 275 uA at code 4 where it drew about
  155 uA. The nominal DC swing at the reset codes moved from 369.0 to 369.7
  mVppd at tt, 294.6 to 305.6 at ss_cold, 372.9 to 368.4 at ss_hot, 363.8 to
  359.7 at ff_cold and 461.8 to 444.0 at ff_hot: with the reference above
  threshold the tail current follows temperature less.

Seeded swing after the change
  Swing bench on the new tail DAC (1027 devices a copy, circuit of ff3a455):
  lowest swing 335.9 mVppd at ss_cold (seed 14, nominal 365.3, spread 5.0 %)
  and 388.7 mVppd at ss_hot (seed 14, nominal 411.4, spread 3.3 %). In the
  CI run of b9b3d8f the bench took 1375 CPU s at ss_cold and 1294 at ss_hot,
  about 65 s a seed, where a seed took about 53 s with 735 devices. With
  doubled wire loads the bench runs its nominal swing only, as the seeded
  rows stand at the corners' own loads. Block benches run once each on the
  new circuit at one corner met their rows: cm at ss_cold (19.5 mV) and
  ff_hot (22.3 mV), settle at ss_hot (power-on 26.8 ns) and ss_cold, cmloop
  at ss_hot (50.7 deg with every unit on), rl at ff_cold (-8.66 dB) and
  deemph at ss_hot.

Seeds side by side in one folder
  The first seeded run at ss_cold stopped at seed 2: "Unknown model type
  bsimcmg_va" and "Unable to find definition of model nmos_lvt". Three
  seeds ran side by side in the corner's folder, and every ngspice run
  writes the folder's start-up file, which loads the kit's compiled model,
  before it starts, so one run read the file while another rewrote it. Each
  seed now runs in a folder of its own. The run at ss_hot, made the same
  way, happened to finish; its figures were taken again with the fix.

Merged arrays
  A merged array kept its first device's name (``NBOT[3]``), which
  ngspice's ``@device[parameter]`` can't reach, and the scaled copies of
  parallel units were made of the unmerged cell, so a merged unit carried
  four bottom-source devices. The headroom run stopped on "no such vector
  @n.xdriver.xcore.xmain0.nbot[vdssat]". A merged array now takes the
  array's name, and the scaled copies are made of the cell with its arrays
  merged.

Lane with the lowest-swing draw
  ``make seeded_lane SEED=14 CORNER=ss_cold`` runs the lane with every
  device of the driver drawn as the swing bench draws seed 14, the draw
  with the lowest swing at both slow corners; the logic trained on the
  nominal model (pre 3, post 17, tail code 3, DCC code 107). Schematic,
  127 PRBS7 bits compared: 0 errors, a far-end eye of 61.8 mV and
  0.84 UI, 0.19 ps of UI mismatch at the pads, the pad term within
  0.02 ps (run on the circuit of ff3a455, outside CI).

Clean-clone CI run
  ``.ci/run`` on a clean clone of b9b3d8f, with an empty HOME and nothing
  else on the machine, passed its 988 tests and ended SIGNOFF PASS: spec 76
  of 76 items, faults 5 of 5. The seeded rows read 335.9 mVppd at ss_cold
  and 388.7 at ss_hot. The run took 2271 s of wall time (37.9 min) and
  16,005 CPU s (266.8 CPU min), against 1976 s and 222.5 CPU min for
  62217c1, over the 30 minutes and 200 CPU minutes that CI aims at. The
  swing bench took 45.3 CPU min of it (1375 s at ss_cold, 1294 s at ss_hot
  and 46 s with doubled loads), which is the whole of the rise. Cuts not
  tried: fewer devices in the seeded copies (two bottom-source devices a
  unit would save about a tenth of each seed's run, for 6.1 % of spread
  where 5.5 % stands) and a 4 ps time step in the seeded runs.

Margins on b9b3d8f
  ``make margins RUN=build/signoff/durbridge`` in the checkout of that CI
  run (29.4 min, 149.3 CPU min, nothing else running) met every row that
  its runs measured with every wire load doubled. It exited 1 and listed
  swing as failed: with doubled loads the swing bench runs its nominal swing
  only (360.4 mVppd at ss_cold, 411.3 at ss_hot), so ``swing_seeds``,
  ``swing_seed_count`` and ``swing_seed_sigma`` have no doubled-load figure.
  That stands on ``signoff/pending`` as ``swing_seeds_wire2x``.
