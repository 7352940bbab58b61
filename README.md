# durbridge

durbridge is a 16 Gb/s NRZ transmitter slice for the SerDes ports of a network switch, on ASAP7 low-threshold FinFETs at 0.7 V ±5 % and −40 to 125 °C. A 32-bit word at 500 MHz is geared down to 8 bits at 2 GHz, serialised by a half-rate CMOS latch-mux tree, and sent by a segmented bridge current-mode driver with an additive post-cursor tap. The output common mode is held by a feedback loop whose matched source-coupled sense pairs sum their currents against a reference, in place of a large resistive divider. The slice drives our own 14 dB channel model into a bench receiver.

```
            word[31:0] @500M   registers (APB)
                 |                 |
          +------v-----------------v------------------------------+
 clk2g -->| txlogic: 32:8 gearbox, PRBS7/31, registers            |--> wclk 500M
          +--+--------------------+--------------------------------+
             | d[7:0] @2G         | codes (kit buffers)
  clk2 -->[clkrx]-+-> clk2out     |
  clk4 -->[clkrx]-|-+             |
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

Figures at the typical corner (tt: 0.70 V, 25 °C), from schematic transistors unless stated. The lane figures come from one `make lane` run (the `lane` bench at tt, post code 15, DCC code 90) of 390 UI with 127 PRBS7 bits compared; a run this short proves no low error rate.

| Requirement | Limit | Result | Run |
|---|---|---|---|
| PRBS7 errors at the receiver, tt | 0 in ≥ 127 bits | 0 in 127 bits | `lane`, tt, schematic transistors |
| Far-end eye height, tt (the limit holds at the slow corners) | ≥ 50 mV | 103.4 mV | `lane`, tt, schematic transistors |
| Far-end eye width, tt (the limit holds at the slow corners) | ≥ 0.5 UI | 0.86 UI | `lane`, tt, schematic transistors |
| Even/odd UI mismatch, 6 ps injected | ≤ 2 ps | 0.24 ps | `lane`, tt, schematic transistors |
| Energy, analog lane with clock buffers | ≤ 0.9 pJ/bit | 0.327 pJ/bit | `lane`, tt, schematic transistors |
| Channel loss at 8 GHz | 14.0 to 14.5 dB | 14.245 dB | `channel`, channel model |
| Channel pulse against the inverse FFT of S21 | ≤ 2 % | 0.69 % | `channel`, channel model |

At the other four corners `signoff run` in CI gives 0 errors in 127 bits at each, and at ss_hot and ss_cold, where the eye limits hold, 95.9 and 79.0 mV and 0.81 and 0.84 UI (schematic transistors; table in `doc/design_notes.rst`, Lane at the corners). The UI mismatch at ss_cold, 3.70 ps, is over its 2 ps limit while the DCC code stays fixed at the value chosen at tt. Every other row of the specification (swing, common mode, de-emphasis, return loss, the model, the logic's bench and flow) is not met yet, or its bench is not built yet; `signoff/pending` lists each with its reason and best figure. The design benches of each block report more at tt (see `doc/design_notes.rst`).

![far-end eye at tt](doc/img/eye_tt.png) ![channel loss](doc/img/channel_loss.png)

## Getting started

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`), with ngspice 45, xschem, Icarus Verilog and Python 3.11; the ASAP7 kit lies under `$PDK_ROOT`. Its verdict is the last line of `signoff run`, and only SIGNOFF PASS is signed off.

```
make lane    # builds the cells, logic and channel, then runs the whole lane at tt
make test    # builds everything and runs the tests
```

`make lane` prints the lane's figures and each row's verdict at tt; its run folder is `build/signoff/durbridge.sim.lane/spec/lane/tt_wfac_1.0`. It exits with 1 while the row `model_agreement` has no value, since the model that it compares with is not built yet. `make plots` redraws the PNGs in `doc/img` from the channel model and that run. `.ci/run` does what CI does: build, test, `signoff run` on each configuration in `signoff/`, and print `signoff/pending`.

## Layout of the sources

| Path | Holds |
|---|---|
| `cells/` | xschem leaf cells, built into `build/cells/` by `make cells` |
| `xschem/` | the project's device symbols and xschemrc |
| `spice/` | the SPICE levels above the leaves: `clockpath`, `serializer`, `driver`, `txslice` |
| `rtl/` | SystemVerilog of the logic |
| `bench/` | benches: block decks, the `lane` and `channel` command benches, bench parts |
| `durbridge/` | Python: measurements, netlist rules, channel generator, lane deck |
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
| `clk2out` | out | buffered 2 GHz clock to the logic, never gated |
| `txp`, `txn` | out | pads |

`en` switches off only the driver's bias (tail mirror and common-mode loop). It never gates the 2 GHz receiver or `clk2out`, so the logic, which runs from `clk2out`, can always write `en` back to 1. The duty detector's `swap`, `strobe` and `decision` are not built yet.

## Registers

APB on `wclk`; `paddr[5:2]` selects the register.

| Address | Register | Fields (reset) |
|---|---|---|
| 0x00 | CTRL | enable [0] (1), pattern [2:1]: user, PRBS7, PRBS31, 1010 (PRBS7), restart pattern [3] (self-clearing), start calibration [4] (self-clearing) |
| 0x04 | STATUS | sequencer state [2:0], calibration done [3], failed [4], time-out [5]; read as 0 until the sequencer exists |
| 0x08 | TAIL | tail code [2:0] (4): main tap 2.0 to 5.5 mA |
| 0x0C | POST | post-cursor code [3:0] (0) |
| 0x10 | CM | common-mode code [1:0] (1): target VDD × (31 + code)/64 |
| 0x14 | DCC | code [7:0] (128), override [8] (0) |

The reset values reach the code outputs while reset is held, so the slice starts in its reset state.
