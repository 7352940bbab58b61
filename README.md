# durbridge

durbridge is a 16 Gb/s NRZ transmitter slice for the SerDes ports of a network switch, on ASAP7 low-threshold FinFETs at 0.7 V ±5 % and −40 to 125 °C. A 32-bit word at 500 MHz is geared down to 8 bits at 2 GHz, serialised by a half-rate CMOS latch-mux tree, and sent by a segmented bridge current-mode driver with an additive post-cursor tap. The output common mode is held by a feedback loop whose matched source-coupled sense pairs sum their currents against a reference, in place of a large resistive divider. The slice drives our own 14 dB channel model into a bench receiver.

```
            word[31:0] @500M   registers (APB)
                 |                 |
          +------v-----------------v-------------------------------+
 clk2g -->| txlogic: 32:8 gearbox, PRBS7/31, sequencer, duty loop   |--> wclk 500M
          +--+--------------------+-----------------+---------------+
             | d[7:0] @2G         | codes           | swap, strobe  ^ decision
  clk2 -->[clkrx]-+-> clk2out     |                 v               |
  clk4 -->[clkrx]-|-+             |    pads -->[duty_detect]-->[strongarm]
  clk8 -->[clkrx]-|-|->[dcc_adjust]->[clkbuf8]-+
                  v v                          v
   d -->[latch_mux x4 @2G]->[x2 @4G]-+-> E, O    ->[latch_mux_hs main]->[predriver main x4]
                                     +-> E, O late->[latch_mux_hs post]->[predriver post x4]
                                         (latch_pair)                       |
              iref -->[tail_dac]->[bridge main 32 units + post 1,2,4,8]<-[cmfb]<-[cm_ref]
                                   |  2 x (42.5 + 7.5) ohm termination, sense taps,
                                   |  centre damped by 30 ohm + 15 pF
                                 [pad 150 fF] -> channel (14.2 dB) -> [150 fF, 100 ohm] receiver
```

## Results

Every figure below comes from one clean-clone CI run of `signoff run` on commit 80c7bc0, whose figures are the same as those of the run of 95ec9d2 before it (schematic transistors with estimated wire loads; the model's figures are estimates from the pulse bench at the same corner; the flow's from OpenSTA on the routed logic). It ended SIGNOFF PASS with every row met. The planted faults are not built yet and stand in `signoff/pending` with the rows that run outside CI. Each lane compares 127 PRBS7 bits at the receiver with the post and DCC codes that the logic found on the model; a run this short proves no low error rate, and ngspice's devices carry no noise. The logic's `d` reaches the slice pins at the interface budget's late edge at ss (330 ps after clk2p), its early edge at ff (125 ps) and the middle of the typical window at tt (213.75 ps); the lanes measured 125.2 to 333.2 ps against those targets. The tt lane clears and sets the enable before its window. The lanes and the pulse runs step at 2 ps and the pad term at 1.25 ps (design notes, Lane time step).

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| PRBS7 errors in 127 bits (`lane`) | 0 | 0 | 0 | 0 | 0 | 0 |
| Far-end eye height (`lane`, slow corners judged) | ≥ 50 mV | 96.8 | 85.3 | 80.6 | 98.9 | 116.0 |
| Far-end eye width (`lane`, slow corners judged) | ≥ 0.5 UI | 0.83 | 0.81 | 0.83 | 0.83 | 0.83 |
| Even/odd UI mismatch, 6 ps injected (`lane`) | ≤ 2 ps | 0.00 | 0.07 | 0.14 | 0.21 | 0.02 |
| Trained DCC code (`lane`) | | 90 | 92 | 107 | 88 | 79 |
| Pad term's prediction against the lane (`lane`) | ≤ 0.5 ps | 0.04 | 0.04 | 0.07 | 0.17 | 0.03 |
| Pad common-mode drift over the window, fitted line (`lane`) | ≤ 2 mV | 0.77 | 1.21 | 1.53 | 1.42 | 0.72 |
| Same, over one pattern period (`lane`, printed) | | 0.18 | 1.11 | 0.90 | 0.01 | 0.07 |
| Energy, analog lane with clock buffers (`lane`) | ≤ 0.9 pJ/bit | 0.334 | | | | |
| Model eye against the lane, same bits (`lane`) | ≤ 20 % | 2.7 | 13.0 | 3.2 | 2.4 | 1.6 |
| Model eye at 1e-12, estimate with 0.5 ps rms jitter, 1 mV rms noise, 5 mV offset, 2 ps DCC residual (`model`) | ≥ 0 mV | 33.0 | 30.1 | 24.2 | 33.9 | 41.3 |
| Model timing margin at 1e-12, estimate (`model`, stretch) | ≥ 0.2 UI | 0.309 | 0.324 | 0.275 | 0.313 | 0.325 |
| Same from 2^20 PRBS31 bits with seeded jitter and noise, dual-Dirac tails (`model`, printed) | | 0.313 | 0.341 | 0.276 | 0.290 | 0.289 |
| Peak swing, P = 0 (`swing`, slow corners) | ≥ 300 mVppd | | 464.4 | 388.8 | | |
| CM error, 20 seeds × 4 codes (`cm`) | ≤ 30 mV | 15.8 | 19.6 | 21.4 | 21.3 | 23.3 |
| De-emphasis range / largest step (`deemph`) | ≥ 6 / ≤ 1 dB | 8.74 / 0.67 | 8.47 / 0.65 | 8.74 / 0.68 | 8.87 / 0.68 | 8.62 / 0.66 |
| Return loss to 8 GHz, every post code (`rl`) | ≤ -8 dB | -8.75 | -8.90 | -8.45 | -8.08 | -8.68 |
| Comparator offset at the pads (`strongarm`) | ≤ 3 ps a sigma | 1.24 | 1.28 | 1.57 | 1.22 | 1.01 |
| Power-on settling from a supply ramp (`settle`) | ≤ 30 ns | 21.2 | 28.1 | 26.8 | 20.0 | 18.8 |
| First stage: setup / hold margin at the budget's late / early edge (`first_stage`) | ≥ 100 ps | 199.1 / 129.2 | 154.2 / 145.0 | 160.4 / 145.6 | 244.1 / 118.2 | 244.1 / 118.0 |
| clkrx delay inside the budget (`first_stage`) | ≥ 0 ps | 2.73 | 2.21 | 3.79 | 0.65 | 1.51 |

The `flow` bench routes the logic with the kit's stock OpenROAD flow (LVT cells, 1,550 cells, 0 detailed-route violations) and times it with OpenSTA at the kit's slow and fast Liberty with a 5 % derate early and late. Worst setup slack is 27.1 ps at slow and 84.4 ps at fast, worst hold slack 39.4 ps at slow and 9.5 ps at fast; the `d` paths set the worst setup at slow and the worst hold at fast, and their `clk2g`-to-`d` arrival is 228.9 to 286.9 ps at slow and 126.5 to 157.6 ps at fast. The logic's clock port presents 1.74 fF against the budget's 2 fF.

With every wire load doubled, the same run gives at ss_hot and ss_cold 0 errors in 127 bits, eyes of 76.9 and 78.0 mV and 0.97 and 0.61 ps of UI mismatch, a swing of 464.0 and 387.4 mVppd, a return loss of −8.01 dB at ff_cold and unchanged de-emphasis. `doc/margins.rst` lists every row's worst figure and margin at both wire loads from the CI run of 9596c02 and doubled-load runs of a7539f4, before the first stage moved to the rising edge of ck2. The serializer bench (`signoff sim` runs of da471c0 on the first stage of this run, outside CI) gives every retiming stage 20 % of its bit at every corner and both wire loads, the 4 GHz muxes at least 75 ps of setup and the latch pair at least 30.8 ps of hold and 33.0 ps of setup, except for the post path's hold at ss_hot, which the bench does not resolve and which stands in `signoff/pending`. The logic bench (29 tests, 0 failures) and the reset test (45 outputs, none unknown) pass. The channel's loss at 8 GHz is 14.245 dB and its pulse is within 0.69 % of the inverse FFT of S21 (`channel`, channel model). The run took 38 min 13 s on 8 cores and 264 CPU minutes (user and system time of `.ci/run`), over the 30 minutes and 200 CPU minutes that CI aims at. The runs of 95ec9d2 and a757d32, on the same benches, took 36 min 5 s and 251 CPU minutes and 28 min 49 s and 205 CPU minutes (design notes, CI budget).

The eye below is the tt lane of that run (schematic, 127 bits, after a re-enable), drawn by `durbridge.plots` from the CI run's folder (`make plots` draws it from the last `make lane`).

![far-end eye at tt](doc/img/eye_tt.png) ![channel loss](doc/img/channel_loss.png)

The bathtub below is the model's PRBS31 long run at the slow corners (2^20 bits, estimate with 0.5 ps rms jitter and 1 mV rms noise), from `model` runs of the code of ac21143, drawn by `make plots`.

![PRBS31 bathtub at ss_hot and ss_cold](doc/img/bathtub.png)

## Getting started

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`), with ngspice 45, xschem, Icarus Verilog and Python 3.11; the ASAP7 kit lies under `$PDK_ROOT`, and the logic's flow needs the OpenROAD flow scripts under `$FLOW_HOME` with Yosys, OpenROAD and OpenSTA (`sta`). Its verdict is the last line of `signoff run`, and only SIGNOFF PASS is signed off.

```
make lane    # builds the cells, logic and channel, then trains and runs the whole lane at tt
make test    # builds everything and runs the tests
make flow    # routes the logic with the stock OpenROAD flow and times it at slow and fast
```

`make lane` runs the `lane` bench at tt: the pulse bench and the model choose the post code, the pad term and the detector bench give the logic's model of the duty loop, the RTL's loop finds the DCC code on that model in cocotb, and the whole transistor lane then runs with the logic writing both codes. Its run folder is `build/signoff/durbridge.sim.lane/spec/lane/tt_wfac_1.0`. `make flow` runs the `flow` bench, whose flow and timing reports go to `build/flow`. `make plots` redraws the PNGs in `doc/img` from the channel model and that run. `.ci/run` does what CI does: build, test, `signoff run` on each configuration in `signoff/`, and print `signoff/pending`. Sweeps too long for CI run from `bench/extended.toml`: `make sweeps` (the serializer's stage margins and the pad term at every corner and both wire loads, a run folder each under `build/sweeps`) and `make crossed` (each block's shortest bench at four crossed corners). `make margins` runs every bench with a corner again with every wire load doubled and writes `doc/margins.rst` from those runs and the last `signoff run` of the checkout.

## Layout of the sources

| Path | Holds |
|---|---|
| `cells/` | xschem leaf cells, built into `build/cells/` by `make cells` |
| `xschem/` | the project's device symbols and xschemrc |
| `spice/` | the SPICE levels above the leaves (`clockpath`, `serializer`, `driver`, `txslice`) and the interface budget between the logic and the slice (`interface.sp`) |
| `rtl/` | SystemVerilog of the logic |
| `flow/` | the logic's stock OpenROAD flow: its configuration, constraints, pin placement and timing script |
| `bench/` | benches: block decks and command benches (`transmitter.py` serves as `model` and `lane`; at tt the lane also clears and sets the enable), the logic's cocotb cases, bench parts, `extended.toml` |
| `durbridge/` | Python: the model, the lane deck and its bring-up on the model, the pad term, measurements, netlist rules, channel generator, code levels from the logic |
| `signoff/` | sign-off configuration, the locked limits and `pending` |
| `doc/` | design notes, review table and plots |

## Ports

| `txslice` port | Dir | Description |
|---|---|---|
| `vdd`, `vss` | supply | one 0.7 V analog supply |
| `clk8p/n`, `clk4p/n`, `clk2p/n` | in | phase-aligned rail-to-rail clocks |
| `iref` | in | 50 µA reference current, sunk into a diode |
| `d0`…`d7` | in | data at 2 Gb/s from the gearbox, `d0` first |
| `post0`…`post3`, `tail0`…`tail2`, `cm0`, `cm1`, `dcc0`…`dcc7`, `en` | in | codes from the registers |
| `swap`, `strobe` | in | duty detector's input swap and comparator clock, from the duty loop |
| `clk2out` | out | buffered 2 GHz clock to the logic, never gated |
| `decision` | out | comparator output to the duty loop |
| `txp`, `txn` | out | pads |

`en` acts in the predrivers: it holds every bridge switch on, so the pads carry no swing while the bias and the common-mode loop keep running. It never gates the 2 GHz receiver or `clk2out`, so the logic, which runs from `clk2out`, can always write `en` back to 1.

## Registers

APB on `wclk`; `paddr[5:2]` selects the register. A read returns the register as it stood at the end of the setup phase, since the read data is registered on that edge.

| Address | Register | Fields (reset) |
|---|---|---|
| 0x00 | CTRL | enable [0] (1), pattern [2:1]: user, PRBS7, PRBS31, 1010 (PRBS7), restart pattern [3] (self-clearing), start calibration [4] (self-clearing) |
| 0x04 | STATUS | sequencer state [2:0]: 0 power-on wait, 1 settle, 2 calibrate, 3 mission, 4 disabled; calibration done [3], failed [4], time-out [5] |
| 0x08 | TAIL | tail code [2:0] (4): main tap 2.0 to 5.5 mA |
| 0x0C | POST | post-cursor code [3:0] (0) |
| 0x10 | CM | common-mode code [1:0] (1): target VDD × (31 + code)/64 |
| 0x14 | DCC | code [7:0] (128), override [8] (0) |

The reset values reach the code outputs while reset is held, so the slice starts in its reset state. The sequencer waits 40 ns after reset and 8 ns after every enable, POST, TAIL or CM write; a calibration request waits them out, and one made while disabled is dropped. The duty loop sends 1010 and then 0101, finds the comparator's trip code with the detector's inputs straight and swapped on each by a binary search (a majority of 7 strobes a step, 16 `wclk` cycles for the detector), and writes the mean of the four trips unless the DCC override is set. A trip at code 0 or 255, or 2048 `wclk` cycles without a result, ends the calibration flagged.
