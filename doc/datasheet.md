# ARKOS datasheet

ARKOS is an eight-element transmit/receive switch and analog multiplexer, a hard macro on SKY130 for an ultrasonic thickness gauge that sits in the probe head.
It passes one off-chip unipolar pulse of 0 to 4.5 V to the selected piezo element through a bootstrapped 5 V NMOS switch, and returns that element's echo to one on-chip receive node, which the next stage biases at 0.9 V.
A 50 MHz sequencer on the 1.8 V rail runs power-down, wake-up, channel select and the precharge, boost and release of each transmit.

```
 txin ─ tx_pad ─ txbus ─┬─ tx_switch[0] ─ el[0] ─ element_pad[0] ─ core ─ rx_leg[0] ─┐
                        ├─ tx_switch[1] ─ el[1] ─ ...                  rx_leg[1] ─┼─ rx
                        ⋮                                                          ⋮
                        └─ tx_switch[7] ─ el[7] ─ ...                  rx_leg[7] ─┘
 clk rst_n pd sel[2:0] tx_req ─ arkos_sequencer ─ level shifters (pre, boost, iso) per channel
                                                ├─ dis, hold, rx (1.8 V)
                                                └─ bias_pd ─ bias_divider ─ vbias to every rx_leg
 rail_clamp and decoupling on vddh and vdd
```

Each channel is a transmit switch whose boost capacitor (two cap_mim_m3_1 units) is precharged to vddh and then switched between source and gate, three 1.8 V to 5 V level shifters, an element pad with its diodes and 40 ohm of series resistance, and a receive leg: a 5 V isolation switch, a discharge device, a hold switch to vbias and a 1.8 V CMOS T-switch in an isolated p-well.
One channel is drawn (187 x 86 um), and every figure below marked extracted comes from its capacitance extraction in all eight positions.

![channel layout](channel_layout.png)

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| txin | in | 0 to 4.5 V | transmit pulse from the pulser and cable |
| el[7:0] | in/out | 0 to 4.5 V | piezo element pads |
| rx | out | 0.9 V | receive node; the next stage loads it with 2 pF and biases it through 10 kohm |
| clk | in | vdd | 50 MHz clock |
| rst_n | in | vdd | reset, active low, asserted asynchronously and released synchronously |
| pd | in | vdd | power-down request, synchronous |
| sel[2:0] | in | vdd | channel, sampled when a transmit starts and in receive |
| tx_req | in | vdd | a rising edge starts a transmit, a falling edge ends it; the sequencer ends it after 512 clocks (10.24 us) |
| ready | out | vdd | boost capacitors charged, a transmit may be requested |
| armed | out | vdd | the selected switch is on, the pulse may be fired |
| vdd | supply | | 1.8 V logic, level shifter inputs and receive legs |
| vddh | supply | | 5 V boost precharge, level shifter outputs and pad diodes |
| vss | supply | | ground and substrate |

## Operating conditions

| Condition | Min | Typical | Max | Unit |
|---|---|---|---|---|
| vdd | 1.62 | 1.8 | 1.98 | V |
| vddh | 4.5 | 5.0 | 5.5 | V |
| temperature | -40 | 27 | 125 | C |
| clock | | 50 | | MHz |
| transmit pulse at txin, open circuit through 50 ohm | 0 | | 4.5 | V |
| echo at rx | | | 200 | mV peak |
| transmit phase | | | 10.24 | us |

The corners are tt (1.8 V, 5.0 V, 27 C), ss_hot (1.62 V, 4.5 V, 125 C), ss_cold (1.62 V, 4.5 V, -40 C), ff_hot (1.98 V, 5.5 V, 125 C) and fs_cold (1.62 V, 5.5 V, -40 C), with resistors and capacitors high at the slow corners and low at ff_hot.
The pulse comes through 50 ohm and 1.5 m of 50 ohm coax modelled as ten sections of 38 nH and 15 pF, and each element is a Butterworth-Van Dyke model (0.7 pF, with 5 kohm, 2.14 mH and 0.07 pF in series, 13 MHz).
There is no trim, so every figure is untrimmed.

## Results

The figures come from the CI run of commit 560841d (`.ci/run` in a fresh clone, 2026-12-21), which ran `signoff run` on both configurations whole.
Typical is the tt figure; worst is the worst over the corners that the row names, with the corner where it falls.
Extracted means the drawn channel's extraction in all eight positions, with the transmit pad, rail clamp and bias divider from their schematics and the sequencer from its RTL, or from its routed netlist in the power-down row. Model means the Verilog-A model fitted at that corner.

| Row | Limit | Typical | Worst | Corner of worst | Source | Status |
|---|---|---|---|---|---|---|
| Transmit on-resistance, 0 to 4.5 V | at most 60 ohm | 24.1 ohm | 35.3 ohm | ss_hot | extracted | met |
| 38 ns pulse at the element | at least 90 % | 108.9 % | 108.8 % | ss_hot | extracted | met |
| Gate-source voltage of a 5 V device in transmit | at most 5.5 V | 5.013 V | 5.520 V | ff_hot | extracted | missed by 20 mV |
| Drain-source voltage of a 5 V device in transmit | at most 10.5 V | 9.25 V | 9.78 V | fs_cold | extracted | met |
| Boosted gate droop over 10 us at 125 C | at most 10 % | | 0.94 % | ff_hot | extracted | met |
| Receive bandwidth from 50 ohm | at least 150 MHz | 244 MHz | 172 MHz | ss_hot | extracted | met |
| Receive bandwidth, stretch | at least 250 MHz | 244 MHz | 172 MHz | ss_hot | extracted | missed (stretch) |
| Off isolation at 16 MHz, stretch | at least 60 dB | 62.7 dB | 62.5 dB | ff_hot | extracted | met |
| Receive node move during its own pulse | at most 100 mV | 27.7 mV | 43.3 mV | ss_hot | extracted | met |
| Power-down release to ready | at most 1000 ns | 880.7 ns | 881.5 ns | ff_hot | extracted | met |
| Boost capacitor at ready, distance from final | at most 5 % | 0 % | 0.00005 % | ff_hot | extracted | met |
| Same, 10 mismatch samples | at most 5 % | 0 % | 0 % | tt | extracted | met |
| Power-down current at 125 C | at most 5 uA | | 9.13 uA | ss_hot | extracted, routed sequencer | missed |
| Idle current, one channel selected | at most 300 uA | 49.5 uA | 49.5 uA | tt | extracted | met |
| Whole circuit, pulse at the element | at least 90 % | 109.0 % | 108.8 % | ss_hot | extracted | met |
| Whole circuit, echo at rx over echo at the pad, 13 MHz | at least 90 % | 98.6 % | 97.4 % | ss_cold | extracted | met |
| Receive bandwidth of the channel alone | at least 150 MHz | 310 MHz | 226 MHz | ss_hot | extracted | met |
| Sequencer bench failures | 0 | 0 | 0 | Icarus | RTL | met |
| Outputs unknown after reset | 0 | 0 | 0 | Icarus | RTL | met |
| Model against transistors, on-resistance at 0.75, 2.25 and 3.75 V | at most 10 % | 0.10 % | 0.74 % | ff_hot | model and extracted | met |
| Setup and hold slack, slow corner (ss, 100 C, 1.60 V) | at least 0 ns | | 12.61 and 0.311 ns | slow | routed sequencer | met |
| Setup and hold slack, fast corner (ff, -40 C, 1.95 V) | at least 0 ns | | 15.04 and 0.139 ns | fast | routed sequencer | met |
| Routing violations | 0 | | 0 | | routed sequencer | met |

The power-down row reads 4.02 uA at ff_hot but 9.13 uA at ss_hot, all but 0.19 uA of it on vdd, on the routed sequencer, against 1.46 uA at ss_hot on the synthesised one; something of the routed logic toggles at the slow corner, and the cause is not found yet.
The gate-source row is missed by MG7P of the selected channel, a PMOS held with its gate at vss and its source at vddh, whose drain the pulse edges lift over vddh; the analysis and three attempts are in the design notes.
Our own rows add these:

| Row | Limit | Typical | Worst | Corner of worst | Source | Status |
|---|---|---|---|---|---|---|
| Any 1.8 V device, transmit | at most 1.98 V | 1.875 V | 2.042 V | ff_hot | extracted | missed |
| Any 1.8 V device, pd, reset or time-out mid-pulse | at most 1.98 V | | 2.032 V | ff_hot | extracted | missed |
| Transmit switch gate while the rails ramp | at most 0.5 V | | 0.23 V | fs_cold | extracted | met |
| Same, 10 mismatch samples | at most 0.5 V | | 0.235 V | fs_cold | extracted, one channel | met |
| Rail clamp current once vddh settles | at most 5 uA | | 0.81 uA | ff_hot | extracted | met |
| Receive node move on selecting a channel, 10 mismatch samples | at most 100 mV | | 15.3 mV | tt | extracted, one channel | met |
| On-resistance at the end of a 10.24 us phase, pad at 4.5 V | at most 60 ohm | 24.2 ohm | 35.5 ohm | ss_hot | model | met |
| Gate droop at the end of a 10.24 us phase, pad at 4.5 V | at most 10 % | 0.40 % | 1.13 % | ff_hot | model | met |

At ff_hot vdd is 1.98 V itself, so the edge overshoot of any 1.8 V gate's output past its rail breaks the 1.8 V rows; it is 40 to 60 mV there (design review R33).

## Curves

The curves are made by `make datasheet-plots` (`scripts/plot_datasheet.py`) from the run folders of the same CI run. The on-resistance is the `ron` bench's four levels at each corner; in the wake-up run the boost capacitor starts charged, because the operating point of power-down already holds it at vddh, so vbias sets the wait.

![on-resistance against input level](datasheet_on_resistance.png)

![receive response](datasheet_receive_response.png)

![transmit pulse at the element](datasheet_transmit_pulse.png)

![wake-up](datasheet_wake.png)

## Long records on the model

`make model_burst` and `make model_scan` run the fitted model where the transistors would take too long (README). At ff_hot six transmit phases of 10.24 us, 400 ns apart, each droop by 1.18 % and end at 28.9 ohm, and the boost capacitor recharges fully between them; the scan passes 98.9 % of each channel's echo to rx at ff_hot and 97.7 % at ss_cold. Those figures are from runs of 2026-12-21 outside CI, on the extraction of commit 159fba0 with the model as committed in b28f74f.
