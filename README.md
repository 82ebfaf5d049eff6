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

The figures are from the CI run of 2026-12-21 on commit 560841d: `.ci/run` in a fresh clone with an empty HOME, which ran both configurations whole and took 28.1 min on 8 cores.
`signoff run signoff/arkos.toml` ended SIGNOFF FAIL there, on power_down_current at ss_hot, which the routed sequencer first met in that run and which is now on the pending list; `signoff run signoff/channel.toml` ended SIGNOFF PASS.
Every whole-macro bench simulates the channel from its extraction in all eight positions, and the transmit pad, rail clamp, bias divider and sequencer from their schematics, synthesised netlist or RTL; signoff reports such a mixed run as "on the schematic". The one-channel decks `leg_select` and `powerup_channel` simulate one extracted channel, and `leg_select` adds seven idle legs from their schematic.
Worst is the worst figure over the corners or samples that the row names; a stretch row gates nothing.

| Row | Limit | Worst | Corner | Channel | Status |
|---|---|---|---|---|---|
| tx_on_resistance | at most 60 ohm | 35.3 ohm | ss_hot | extracted | met |
| tx_pulse_amplitude | at least 90 % | 108.8 % | ss_hot | extracted | met |
| gate_source_stress | at most 5.5 V | 5.520 V | ff_hot | extracted | missed, pending |
| drain_source_stress | at most 10.5 V | 9.78 V | fs_cold | extracted | met |
| gate_droop | at most 10 % | 0.94 % | ff_hot | extracted | met |
| rx_bandwidth | at least 150 MHz | 172 MHz | ss_hot | extracted | met |
| rx_bandwidth_stretch | at least 250 MHz | 172 MHz | ss_hot | extracted | missed (stretch) |
| off_isolation_stretch | at least 60 dB | 62.5 dB | ff_hot | extracted | met |
| rx_node_disturbance | at most 100 mV | 43.3 mV | ss_hot | extracted | met |
| wake_ready | at most 1000 ns | 881.5 ns | ff_hot | extracted | met |
| wake_boost_charge | at most 5 % | 0.00005 % | ff_hot | extracted | met |
| wake_boost_charge_mismatch | at most 5 % | 0 % | tt, 10 samples | extracted | met |
| power_down_current | at most 5 uA | 9.13 uA | ss_hot | extracted, routed sequencer | missed, pending |
| idle_current | at most 300 uA | 49.5 uA | tt | extracted | met |
| function_tx_typical | at least 90 % | 109.0 % | tt | extracted | met |
| function_rx_typical | at least 90 % | 98.6 % | tt | extracted | met |
| function_tx | at least 90 % | 108.8 % | ss_hot | extracted | met |
| function_rx | at least 90 % | 97.4 % | ss_cold | extracted | met |
| channel_rx_bandwidth | at least 150 MHz | 226 MHz | ss_hot | extracted, alone | met |
| model_on_resistance | at most 10 % | 0.74 % | ff_hot | extracted and model | met |
| logic_bench | 0 failures | 0 | Icarus | RTL | met |
| logic_reset | 0 unknown outputs | 0 | Icarus | RTL | met |
| flow_setup_slow, flow_hold_slow | at least 0 ns | 12.61, 0.311 ns | slow | routed sequencer | met |
| flow_setup_fast, flow_hold_fast | at least 0 ns | 15.04, 0.139 ns | fast | routed sequencer | met |
| flow_routing | 0 violations | 0 | | routed sequencer | met |
| pulse_low_voltage (own) | at most 1.98 V | 2.042 V | ff_hot | extracted | missed, pending |
| abort_pd, abort_reset, abort_timeout low voltage (own) | at most 1.98 V | 2.032 V each | ff_hot | extracted | missed, pending |
| powerup_switch_gate (own) | at most 0.5 V | 0.23 V | fs_cold | extracted | met |
| powerup_clamp_release (own) | at most 5 uA | 0.81 uA | ff_hot | extracted | met |
| powerup_switch_gate_mismatch (own) | at most 0.5 V | 0.23 V | fs_cold, 10 samples | extracted | met |
| rx_move_mismatch (own) | at most 100 mV | 15.3 mV | tt, 10 samples | extracted | met |
| model_worst_on_resistance (own) | at most 60 ohm | 35.5 ohm | ss_hot | model | met |
| model_phase_droop (own) | at most 10 % | 1.13 % | ff_hot | model | met |

The drawn channel has no DRC error in the kit's KLayout deck or Magic's full rules, and LVS matches it to `spice/channel.spice` (signoff/channel.toml).
Four faults are written: the rail clamp's trigger with its resistor and capacitor swapped fails `idle_current`, a missing via array between the switch and the pad plate fails LVS, a release state of one clock in the sequencer fails the sequencer bench, and three shorted diodes of the switch's gate clamp.
The first three were caught in the CI run above. The fourth, three shorted diodes of the switch's gate clamp in the schematic and the layout alike, came after it: in a `signoff sim` run of the model bench at ff_hot on the patched copy it reads 11.4 % of phase droop against the own row's 10 %, but signoff takes no goal as the check that catches a fault, so it is not a `[[fault]]` yet and stands on the pending list.
ARKOS has no feedback amplifier and no self-biased block: vbias comes from a switched resistor divider.

### Run cost

Each run is one ngspice thread, so its time from deck to closed log in its run folder is its core time.
The CI run above was alone on the machine; its simulations took about 9,870 core-seconds, against the budget of 11,000, and the whole of `.ci/run` 28.1 min on 8 cores, of which the OpenROAD flow takes about 4.5 min in `make test`.
On 2 cores the simulations alone would take about 82 min, within CI's 120 minutes; we have not run it on such a machine.

| Bench | Runs | Seconds a run | Core-seconds |
|---|---|---|---|
| pulse | 5 | 495 to 504 | 2,494 |
| function | 5 | 318 to 328 | 1,625 |
| wake (5 corners, 10 mismatch samples) | 15 | 61 to 84 | 1,134 |
| abort_timeout | 2 | 398 to 418 | 815 |
| abort_pd | 2 | 396 to 404 | 800 |
| abort_reset | 2 | 387 to 411 | 798 |
| power_down | 2 | 358 to 382 | 740 |
| powerup | 2 | 212 to 221 | 433 |
| model (its decks, from first to last file) | 5 | 56 to 82 | about 348 |
| droop | 2 | 95 to 98 | 192 |
| powerup_channel (10 mismatch samples) | 10 | 14 to 19 | 171 |
| ron | 5 | 25 to 32 | 139 |
| leg_select (10 mismatch samples) | 10 | 8 to 12 | 105 |
| rx_bandwidth | 5 | 6 to 10 | 39 |
| isolation | 5 | 4 to 8 | 30 |
| idle | 1 | 9 | 9 |
| all simulations of arkos.toml | 78 | | about 9,870 |

The drawn channel's own configuration adds DRC, LVS, extraction and five runs of `channel_bandwidth`, under a minute in all; the logic and reset benches run in Icarus in a few seconds.
The CI run of commit 159fba0, before the model, the flow and the routed sequencer, took 20.5 min and 8,742 core-seconds. The one before it, on commit 89c5486, took 40.3 min and 17,287 core-seconds: on the extracted channel the cable ladder's modes near its cutoff set a step of 0.26 to 0.31 ns in every whole-macro deck.
The decks now take a clock whose edges set no breakpoints, `wake` has a lossless line in place of the ladder since no pulse travels there, `function` and the abort decks use gear integration, `pulse` holds its step for 40 ns in place of 80 at each fast event, and the time-out lands 9 us sooner; the design notes compare every figure with the run before.

### Crossed corners outside CI

`make crossed` runs each block's shortest bench once at five crossings of the specification's ranges that the locked corners leave out (`signoff/crossed.toml`): slow and cold with the high supplies (ss_cold_high: ss, -40 C, 1.98 V, 5.5 V), fast and hot with the low supplies (ff_hot_low: ff, 125 C, 1.62 V, 4.5 V), and the passives at the opposite extreme of the transistors (ss_hot_low_rc, ff_hot_high_rc, fs_cold_low_rc).
The table is from the run of 2026-12-21 on the extracted channel of commit 8e818b6, on three cores beside two other workers' runs.
No binding row was missed there, and the stretch off isolation meets 60 dB at every crossing. The run before, on commit a6fe23d, missed nothing binding either and read 56.0 to 74.7 dB of off isolation.

| Bench, figure | ss_cold_high | ff_hot_low | ss_hot_low_rc | ff_hot_high_rc | fs_cold_low_rc |
|---|---|---|---|---|---|
| ron, max_ohm (ohm) | 19.6 | 32.8 | 36.1 | 28.4 | 19.7 |
| droop, droop_pct (%) | 0.14 | 0.75 | 0.44 | 0.80 | 0.17 |
| rx_bandwidth, bw_mhz (MHz) | 275 | 211 | 181 | 238 | 203 |
| isolation, attenuation_db (dB) | 62.0 | 63.8 | 67.6 | 62.5 | 80.5 |
| leg_select, rx_move_mv (mV) | 65.8 | 53.9 | 42.4 | 38.3 | 41.8 |
| idle, current_ua (uA) | 49.7 | 49.5 | 49.6 | 45.9 | 53.6 |
| powerup_channel, gate_max_v (V) | 0.21 | 0.097 | 0.13 | 0.094 | 0.23 |
| wake, ready_ns (ns) | 881.4 | 880.7 | 881.1 | 880.6 | 881.5 |
| wake, cap_error_pct (%) | 0 | 0.00004 | 0 | 0.00005 | 0 |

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
| arkos_channel | `model/arkos_channel.va`, `model/arkos_model.spice` | Verilog-A model of one channel, fitted by the `model` bench, and eight of them as the macro for long records |

The channel is drawn in Magic by one short Tcl script a cell, which places the kit's devices and paints the wiring (`make layout`); the build fails on any line that Magic or the kit's generators write to stderr.
It is 187 x 86 um.
Every whole-macro bench simulates the channel from its extraction (capacitance only) in all eight positions, and the rest of the macro from the schematics.
The netlist it simulates is Magic's extraction with two changes made by `arkos/extracted.py`: the kit diodes get the `rs_int=0` that the schematics give them, and the fingers of each MOS are joined into one device with `nf` fingers.

![channel layout](doc/channel_layout.png)

The plot is made by `make doc/channel_layout.png` (`scripts/plot_layout.py`, KLayout).

The benches are plain ngspice decks in `benches/`.
`pulse`, `function`, `wake` and the three `abort_*` decks run the whole macro with the sequencer inside ngspice through d_cosim (Icarus).
`power_down` runs the macro with the routed sequencer as the kit's standard-cell transistors, with each net's routed wire capacitance to ground. The routed sequencer comes from the stock ORFS flow on sky130hd (`flow/run_flow.sh`), which also times it at a slow and a fast corner for the `flow` bench.
`leg_select` and `powerup_channel` are one-channel decks with logic-level controls and no cable, for the mismatch samples.
The measurement code that a `.meas` cannot do is the Python package `arkos/`, with its tests in `tests/`.
The design review is in `doc/design_review.rst` and the failures met on the way are in `doc/design_notes.rst`.

### Channel model

The model (`model/arkos_channel.va`, compiled by OpenVAF into `build/model/arkos_channel.osdi`, which `signoff/arkos.toml` loads) has the ports txbus, pad, rx, boost, receive and vss.
Its switch conducts from txbus to the pad with

    ron = (ron_0 + ron_1 v + ron_2 v^2 + ron_3 v^3) (boosted_vgs - threshold) / (vgs - threshold)

where v is the mean of the txbus and pad voltages and vgs is the gate-source voltage held on an internal node (`n.<instance>#stored` in ngspice).
While boost is high, vgs falls at the droop rate, interpolated between its values at 0 V and at 4.5 V and scaled by vgs / boosted_vgs.
While boost is low, it returns to boosted_vgs with the recharge time constant.
With receive high, the pad reaches rx through receive_resistance, and the pad and rx carry their own capacitance (two poles with the source and the receive load).
Outside transmit and receive, the pad is held at 0.9 V through 2 kohm.

The `model` bench (`python3 -m arkos.model`) fits it at each corner from decks on the extracted channel in all eight positions, with channel 7 driven as in `ron`, `droop` and `rx_bandwidth`:

| Parameter | Taken from |
|---|---|
| ron_0 to ron_3 | cubic through the on-resistance at 0, 1.5, 3 and 4.5 V, boosted with the pad at 0 V and read by +-0.5 mA steps averaged over one period of the element's 13 MHz ring |
| boosted_vgs | gate-source voltage 200 ns after the boost, pad at 0 V |
| droop_rate_low, droop_rate_high | straight-line fits over 0.8 us at 0 V and at 4.5 V, with a rising gate taken as zero droop |
| recharge_time | 10 to 90 % time of the boost capacitor's return to vddh after a release, over ln 9 |
| receive_resistance, pad_capacitance, rx_capacitance | two-pole fit to the AC response from a 50 ohm source at the pad to rx, up to twice its bandwidth, and rx_capacitance is one eighth of what the fit puts on rx beyond the 2 pF load |

It then runs the model and fresh transistor decks at 0.75, 2.25 and 3.75 V and prints `ron_error_pct`, the largest gap relative to the transistors.
It also prints the fitted figures, the transistors' and the model's receive bandwidth, and the model's worst on-resistance (`model_ron_worst_ohm`) and droop (`model_droop_pct`) at the end of a 10.24 us transmit phase with the pad held at 4.5 V.
The card it fitted is `arkos_fitted.spice` in its run folder.

## Use

The project needs the sign-off command `signoff`, which is installed on the design machines and is not part of this repository.
It runs every bench at the corners of the locked limits and holds each figure to the specification.
Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.
It also needs ngspice 45 with d_cosim, xschem, Magic, netgen, KLayout, Icarus Verilog 13, Yosys with read_slang, OpenVAF, OpenROAD-flow-scripts under `FLOW_HOME` with its sky130hd platform, and the sky130A PDK under `PDK_ROOT`.
The Python packages of `requirements.txt` are installed by the first command.

```
make test       # installs the Python packages, builds everything, runs the tests
make signoff    # builds everything, then signs off signoff/arkos.toml and signoff/channel.toml, each whole
```

While designing, `signoff sim signoff/arkos.toml pulse --corner tt` runs one bench at one corner, `make corners` runs the benches whose rows name fewer corners at all five, and `make crossed` runs each block's shortest bench at the crossings of the specification's ranges (`signoff/crossed.toml`).
Two records on the model are too long for the transistors and stay outside CI. Each first fits the model with the `model` bench at `RECORD_CORNER` (ff_hot unless given) and then runs `python3 -m arkos.records`.
`make model_burst` runs six transmit phases of 10.24 us, 400 ns apart, with the pad held at 4.5 V, and holds each phase's droop to 10 % and the gate at each boost to within 1 % of the first.
`make model_scan` puts each channel in receive in turn with a 13 MHz echo on its element, and holds each echo at rx to 90 % of the echo at its pad.
`.ci/run` installs what CI needs, runs both commands and prints `signoff/pending`.
