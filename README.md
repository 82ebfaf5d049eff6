# ARKOS

ARKOS is an eight-element transmit/receive switch and analog multiplexer, a hard macro on SKY130 for an industrial ultrasonic thickness gauge that sits in the probe head.
It passes one off-chip unipolar pulse of 0 to 4.5 V to the selected piezo element through a bootstrapped 5 V NMOS switch, and returns that element's echo to one on-chip receive node biased at 0.9 V by the next stage.
Because the probe cable carries only four lines, the relay multiplexer moves from the instrument into the head.

```
 txin ─ tx_pad ─ txbus ─┬─ tx_switch[0] ─ el[0] ─ element_pad[0] ─ core ─ rx_leg[0] ─┐
                        ├─ tx_switch[1] ─ el[1] ─ ...                  rx_leg[1] ─┼─ rx (2 pF, 0.9 V bias)
                        ⋮                                                          ⋮
                        └─ tx_switch[7] ─ el[7] ─ ...                  rx_leg[7] ─┘
 clk rst_n pd sel[2:0] tx_req ─ arkos_sequencer ─ level_shifter x3 per channel (pre, boost, iso)
                                                ├─ dis, hold, rx (1.8 V, direct)
                                                └─ bias_pd ─ bias_divider ─ vbias to every rx_leg
 rail_clamp and decoupling on vddh and vdd
```

RESULTS_TABLE

## Blocks

| block | source | what it is |
|---|---|---|
| tx_switch | `xschem/tx_switch.sch` | bootstrapped nfet_g5v0d10v5 switch with its cap_mim_m3_1 boost capacitor |
| level_shifter | `xschem/level_shifter.sch` | 1.8 V to 5 V latch with 5 V input inverters on vdd and follower-driven outputs, skewed to power up low |
| rx_leg | `xschem/rx_leg.sch` | 5 V isolation switch, element discharge and hold, 1.8 V CMOS T-switch in an isolated p-well, 250 kohm input bleed to vbias |
| element_pad, tx_pad | `xschem/element_pad.sch`, `xschem/tx_pad.sch` | P+/n-well and native N+/p-well diode pads, with a 60 ohm res_high_po on the element side |
| rail_clamp | `xschem/rail_clamp.sch` | RC-triggered 5 V rail clamp |
| bias_divider | `xschem/bias_divider.sch` | vdd/2 for idle elements, parked at vss in power-down |
| channel, arkos | `spice/channel.spice`, `spice/arkos.spice` | the macro above the leaf cells, with estimated wire loads and decoupling |
| arkos_sequencer | `rtl/arkos_sequencer.sv` | power-down, wake, channel select, precharge, boost and release, at 50 MHz |

The benches are plain ngspice decks in `benches/`, one for each figure of the specification's rows.
`pulse`, `function`, `wake` and the three `abort_*` decks run the whole macro with the sequencer inside ngspice through d_cosim (Icarus).
`power_down` runs the macro with the synthesised sequencer as the kit's standard-cell transistors.
The measurement code that a `.meas` cannot do is the Python package `arkos/`, with its tests in `tests/`.
The design review is in `doc/design_review.rst` and the failures met on the way are in `doc/design_notes.rst`.

## Use

The project needs the sign-off command `signoff`, which is installed on the design machines and is not part of this repository.
It runs every bench at the corners of `signoff/arkos.limits.toml` and holds each figure to the specification.
Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.
It also needs ngspice 45 with d_cosim, xschem, Icarus Verilog 13, Yosys with read_slang, and the sky130A PDK under `PDK_ROOT`.

```
make                                   # netlists, sequencer, synthesis, save lists
make test                              # the test command: builds, then pytest
signoff run signoff/arkos.toml         # the whole sign-off, about SIGNOFF_MINUTES minutes on 8 cores
signoff sim signoff/arkos.toml pulse --corner tt   # one bench at one corner while designing
```

`.ci/run` installs what CI needs, builds, runs `make test` and `signoff run` whole, and prints `signoff/pending`.
