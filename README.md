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

## Results

All figures are from the schematic netlists (nothing is drawn yet), in the last of three CI runs of 2026-12-21, on commit f56a1a5: `.ci/run` in a fresh clone with an empty HOME, alone on the machine, `signoff run signoff/arkos.toml` whole, which ended SIGNOFF OPEN; `.ci/run` took 25.4 min on 8 cores, of which the sign-off took 25.2.
Worst is the worst figure over the corners that the row names; a stretch row gates nothing.

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| tx_on_resistance | at most 60 ohm | 35.8 ohm | ss_hot | met |
| tx_pulse_amplitude | at least 90 % | 103.4 % | ff_hot | met |
| gate_source_stress | at most 5.5 V | 5.533 V | fs_cold | missed, pending |
| drain_source_stress | at most 10.5 V | 9.74 V | fs_cold | met |
| gate_droop | at most 10 % | 0.66 % | ff_hot | met |
| rx_bandwidth | at least 150 MHz | 163 MHz | ss_hot | met |
| rx_bandwidth_stretch | at least 250 MHz | 163 MHz | ss_hot | missed (stretch) |
| off_isolation_stretch | at least 60 dB | 98.2 dB | ss_hot | met (stretch) |
| rx_node_disturbance | at most 100 mV | 44.0 mV | ss_hot | met |
| wake_ready | at most 1000 ns | 880.8 ns | tt | met |
| wake_boost_charge | at most 5 % | 0.0001 % | ff_hot | met |
| wake_boost_charge_mismatch | at most 5 % | 0 % | tt, 10 samples | met |
| power_down_current | at most 5 uA | 3.16 uA | ff_hot | met |
| idle_current | at most 300 uA | 49.5 uA | tt | met |
| function_tx_typical | at least 90 % | 104.1 % | tt | met |
| function_rx_typical | at least 90 % | 98.2 % | tt | met |
| function_tx | at least 90 % | 103.4 % | ff_hot | met |
| function_rx | at least 90 % | 97.0 % | ss_hot | met |
| model_on_resistance | at most 10 % | | | not built, pending |
| logic_bench | 0 failures | 0 | Icarus | met |
| logic_reset | 0 unknown outputs | 0 | Icarus | met |
| flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast, flow_routing | | | | not built, pending |
| abort_pd, abort_reset, abort_timeout low voltage (own) | at most 1.98 V | 2.115 V | ff_hot | missed, pending |
| powerup_switch_gate (own) | at most 0.5 V | 0.18 V | fs_cold | met |
| powerup_clamp_release (own) | at most 5 uA | 0.78 uA | ff_hot | met |

The sequencer decks run with ngspice's default truncation tolerance and hold the time step near 0.05 ns at transmit entry and through the pulse (see the design notes). Against the first cut's integration this moved the pulse peak from 104.6 % to 103.4 % at ff_hot, closer to a finer reference, and the largest 1.8 V device voltage in the abort decks by 2 to 36 mV.
ARKOS has no feedback amplifier and no self-biased block: vbias comes from a switched resistor divider.

### Run cost

Each run is one ngspice thread, so its time from deck to closed log in its run folder is its core time, here with up to eight runs sharing the cores.
The plan's budget for all simulations of a whole run is 11,000 core-seconds, against the 14,400 that 30 minutes on 8 cores or CI's 120 minutes on 2 would give.

| Bench | Runs | Seconds a run | Core-seconds |
|---|---|---|---|
| function | 5 | 477 to 523 | 2,530 |
| pulse | 5 | 454 to 485 | 2,334 |
| wake (5 corners, 10 mismatch samples) | 15 | 112 to 134 | 1,792 |
| abort_timeout | 2 | 789 to 804 | 1,593 |
| abort_pd | 2 | 309 to 336 | 645 |
| abort_reset | 2 | 297 to 322 | 619 |
| power_down | 2 | 220 to 227 | 447 |
| powerup | 2 | 126 to 138 | 264 |
| droop | 2 | 90 to 93 | 183 |
| ron | 5 | 31 to 35 | 161 |
| rx_bandwidth | 5 | 5 to 11 | 43 |
| isolation | 5 | 6 to 11 | 41 |
| idle | 1 | 9 | 9 |
| all simulations | 53 | | 10,661 |

The logic and reset benches run in Icarus in a few seconds and are not counted.

The first cut took 54 and 65 minutes on 8 cores for the same run, and about 19,000 core-seconds, summed from the seconds per deck that this README gave then.
We have not run it on a 2-core machine. At 10,661 core-seconds the simulations would take about 90 minutes there if each run took as long as it did here, which is within CI's 120 but not by much; the runs here shared the memory of eight busy cores, so we expect them to be somewhat faster there.

### Corner sweep outside CI

Rows that name fewer corners were also run at all five corners by `make corners` on 2026-12-21, alone on the machine. The abort decks were run again at tt, ss_cold and fs_cold after the step was held at transmit entry; their ss_hot and ff_hot figures come from the CI run.

| Deck, figure | tt | ss_hot | ss_cold | ff_hot | fs_cold |
|---|---|---|---|---|---|
| droop, droop_pct (%) | 0.030 | 0.062 | 0.019 | 0.66 | 0.021 |
| idle, current_ua (uA) | 49.5 | 37.4 | 40.5 | 60.7 | 40.2 |
| power_down, current_ua (uA) | 1.36 | 1.43 | 1.13 | 3.16 | 1.20 |
| powerup, gate_max_v (V) | 0.13 | 0.093 | 0.16 | 0.072 | 0.18 |
| powerup, vddh_settled_ua (uA) | 0.009 | 0.18 | 0.005 | 0.78 | 0.008 |
| abort_pd, low_voltage_max_v (V) | 1.926 | 1.730 | 1.735 | 2.115 | 1.765 |
| abort_reset, low_voltage_max_v (V) | 1.926 | 1.730 | 1.735 | 2.115 | 1.765 |
| abort_timeout, low_voltage_max_v (V) | 1.926 | 1.730 | 1.738 | 2.115 | 1.765 |
| abort_pd, vgs_max_v (V) | 5.024 | 4.652 | 4.629 | 5.525 | 5.519 |
| abort_reset, vgs_max_v (V) | 5.045 | 4.652 | 4.629 | 5.557 | 5.547 |
| abort_timeout, vgs_max_v (V) | 5.026 | 4.652 | 4.629 | 5.527 | 5.524 |

The 5 V gate stress in the abort decks is over 5.5 V at the two corners with vddh at 5.5 V, as in `pulse`; it is the same open item.

## Blocks

| block | source | what it is |
|---|---|---|
| tx_switch | `xschem/tx_switch.sch`, `layout/tx_switch.tcl` | bootstrapped nfet_g5v0d10v5 switch with its boost capacitor in two cap_mim_m3_1 units |
| level_shifter | `xschem/level_shifter.sch`, `layout/level_shifter.tcl` | 1.8 V to 5 V latch with 5 V input inverters on vdd and follower-driven outputs, skewed to power up low |
| rx_leg | `xschem/rx_leg.sch`, `layout/rx_leg.tcl` | 5 V isolation switch, element discharge and hold, 1.8 V CMOS T-switch in an isolated p-well |
| element_pad | `xschem/element_pad.sch`, `layout/element_pad.tcl` | P+/n-well and native N+/p-well diodes on the pad, 40 ohm of res_high_po to the leg |
| channel | `spice/channel.spice`, `layout/channel.tcl` | one switch, three level shifters, one element pad and one leg, drawn |
| tx_pad | `xschem/tx_pad.sch` | diodes on the transmit input |
| rail_clamp | `xschem/rail_clamp.sch` | RC-triggered 5 V rail clamp |
| bias_divider | `xschem/bias_divider.sch` | vdd/2 for idle elements, parked at vss in power-down |
| arkos | `spice/arkos.spice` | eight channels, the transmit pad, clamp, divider, estimated wire loads and decoupling |
| arkos_sequencer | `rtl/arkos_sequencer.sv` | power-down, wake, channel select, precharge, boost and release, at 50 MHz |

The channel is drawn in Magic by one short Tcl script a cell, which places the kit's devices and paints the wiring (`make layout`); the build fails on any line that Magic or the kit's generators write to stderr.
It is 187 x 86 um.
Every bench simulates the channel from its extraction (capacitance only) in all eight positions, and the rest of the macro from the schematics.
The netlist it simulates is Magic's extraction with two changes made by `arkos/extracted.py`: the kit diodes get the `rs_int=0` that the schematics give them, and the fingers of each MOS are joined into one device with `m` fingers.

![channel layout](doc/channel_layout.png)

The plot is made by `make doc/channel_layout.png` (`scripts/plot_layout.py`, KLayout).

The benches are plain ngspice decks in `benches/`.
`pulse`, `function`, `wake` and the three `abort_*` decks run the whole macro with the sequencer inside ngspice through d_cosim (Icarus).
`power_down` runs the macro with the synthesised sequencer as the kit's standard-cell transistors.
`leg_select` and `powerup_channel` are one-channel decks with logic-level controls and no cable, for the mismatch samples.
The measurement code that a `.meas` cannot do is the Python package `arkos/`, with its tests in `tests/`.
The design review is in `doc/design_review.rst` and the failures met on the way are in `doc/design_notes.rst`.

## Use

The project needs the sign-off command `signoff`, which is installed on the design machines and is not part of this repository.
It runs every bench at the corners of the locked limits and holds each figure to the specification.
Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.
It also needs ngspice 45 with d_cosim, xschem, Magic, netgen, KLayout, Icarus Verilog 13, Yosys with read_slang, and the sky130A PDK under `PDK_ROOT`.
The Python packages of `requirements.txt` are installed by the first command.

```
make test       # installs the Python packages, builds everything, runs the tests
make signoff    # builds everything, then signs off signoff/arkos.toml and signoff/channel.toml, each whole
```

While designing, `signoff sim signoff/arkos.toml pulse --corner tt` runs one bench at one corner, `make corners` runs the benches whose rows name fewer corners at all five, and `make crossed` runs each block's shortest bench at the crossings of the specification's ranges (`signoff/crossed.toml`).
`.ci/run` installs what CI needs, runs both commands and prints `signoff/pending`.
