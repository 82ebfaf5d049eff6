Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan.
Each row below is a case that breaks the plan, with its fix and the run that shows the fix.
Rows R14 to R16 come from a second reading of the plan, R17 to R21 are changes we made to the plan while building it, R22 to R27 come from a reading of the first cut together with the plan for the drawn channel, R28 to R33 are cases and changes of our own from closing the corners, and R34 comes from the extracted channel's abort runs.
The status of each run is in the README's results table and in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 32 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At 5.5 V on vddh (ff_hot, fs_cold) a gate tied to a rail sits exactly at 5.5 V, so a few mV of coupling from txbus or an element through an off switch lifts it over the limit.
     - high
     - Ideal supplies at the macro pins with decoupling inside the macro. Every 5 V gate that txbus or an element can couple into keeps 0.2 V of headroom (the charge-path PMOS gate is pulled down to vdd, see R18). The bench names the five most stressed devices.
     - ``pulse`` at ff_hot and fs_cold; not met: MG7P, which holds g7 at vddh with its gate at vss, reads vddh plus its coupling (pending list)
   * - R2
     - A boost ratio near 0.98 holds 5.39 V on the switch at 5.5 V, and on the falling edge the element lags txbus by about 0.15 V, which gives 5.54 V gate to txbus.
     - high
     - Boost ratio between 0.89 and 0.93, so the static Vgs stays at or under 5.1 V and under 5.3 V with the lag.
     - ``pulse`` at ff_hot and fs_cold
   * - R3
     - A forward-diode gate clamp drops about 0.2 V per junction at 10 nA and 125 C but 0.75 to 0.9 V at -40 C. A clamp that holds under 5.5 V cold drains the boost capacitor in about 100 ns hot.
     - medium
     - The clamp is sized for 50 nA or less at 125 C, and its knee is recorded. The boost ratio bounds Vgs, not the clamp.
     - ``droop`` at ss_hot and ff_hot
   * - R4
     - The element comes back from transmit at 0 V and is tied to rx at 0.9 V, so charge sharing pulls rx down by 0.25 to 0.34 V on the early echoes. Switching rx and hold on one edge can also short rx to vss.
     - high
     - Idle elements and the leg's middle node are held at vbias (vdd/2, parked at vss in power-down). The element is recharged to vbias before the leg closes, and hold and rx change on separate clocks. The disturbance is measured until 200 ns after the return to receive.
     - ``pulse`` at every corner, ``function`` across the channel change
   * - R5
     - In release, and for one clock at transmit entry, the element touches only off devices while its motional branch rings at about 50 uA, so it swings by about 0.4 V and forward-biases the pad diode.
     - low
     - iso falls on the edge where boost rises, and the discharge device holds the element at vss in release.
     - ``pulse``, element voltage through release
   * - R6
     - pd, reset or the time-out can release the switch while txbus is at 4.5 V. The element stays near 4 V, and when iso closes the 1.8 V devices see 2 to 4 V.
     - high
     - A discharge device from the leg input to vss, on in release and power-down. iso closes two clocks after boost falls, once the element is discharged. Reset goes straight to the release levels.
     - ``abort_pd``, ``abort_reset`` and ``abort_timeout`` at ff_hot and ss_hot (1.8 V devices under 1.98 V), and the sequencer bench check that iso rises two clocks or more after boost falls
   * - R7
     - The power-down row counts the logic, but a d_cosim model draws no current. About 60 flops leak about 1 uA at 100 C and a free-running 50 MHz clock adds about 12 uA.
     - high
     - The sequencer gates its own clock in power-down, and ``power_down`` simulates the synthesised sequencer as kit standard cells. Budget 2.5 uA analog and 2 uA logic.
     - ``power_down`` at ss_hot and ff_hot
   * - R8
     - With vddh up and vdd at 0 V both level shifter inputs sit at 0 V and the latch settles by mismatch, so pre and boost can both come up high. Fixed bridge levels also drove 1.8 V at the 1.62 V corners.
     - medium
     - Level shifters are skewed to power up low on vddh alone. Every 1.8 V control enters through a transistor inverter on vdd, and the bridges' high level follows vdd.
     - ``powerup`` in both rail orders at fs_cold and ff_hot, every switch gate under 0.5 V
   * - R9
     - A model compared at the levels it was fitted on scores 0% and can never fail.
     - low
     - Fit at 0, 1.5, 3 and 4.5 V and compare with fresh transistor runs at 0.75, 2.25 and 3.75 V.
     - ``model`` at every corner (not built yet)
   * - R10
     - The bandwidth budget put all capacitance on rx. The pad node, the leg's middle node and the T-switch middle node add about 0.13 ns, and the lvt T-switch needs 40 um or more at 1.62 V and -40 C, so the row fails above about 68 um per device.
     - medium
     - An Elmore budget of 0.95 ns summed over every node at ss_cold and fs_cold, with the T-switch width stated.
     - ``rx_bandwidth`` at ss_cold and fs_cold
   * - R11
     - About 60 runs plus fault reruns at 3 minutes each need 240 to 315 core-minutes, more than 8 cores give in 30 minutes.
     - medium
     - Whole-macro decks within 60 s and block decks within 20 s, and each planted fault reruns only its own row.
     - the timed whole sign-off run in the README
   * - R12
     - In the kit's combined models sf is NMOS fast and PMOS slow, so an sf_cold corner is not the level shifter's worst case.
     - low
     - The fifth corner is fs_cold (1.62 V, 5.5 V, -40 C).
     - level shifter delay and ``rx_bandwidth`` at fs_cold and ss_cold
   * - R13
     - At ss_hot with 4.5 V of body bias the switch needs about 3 kohm um, so a 200 um switch is twice the width needed, loads txbus and the element, and raises the boost ratio.
     - low
     - 40 ohm budget at ss_hot, switch width from ``ron``, then the boost capacitor from the real gate node.
     - ``ron`` at ss_hot
   * - R14
     - The power-down row is judged on a synthesised netlist without the clock tree or wiring, and one clock buffer with its wire switches about 60 fF, or 6 uA at 50 MHz and 1.98 V.
     - high
     - The clock gate sits at the sequencer's clock input ahead of every flop, so only the pd synchroniser and the gate see the free-running clock. The routed netlist with wire capacitance is not built yet, so this row stays open.
     - ``power_down`` at ss_hot and ff_hot on the synthesised netlist; the routed netlist is on the pending list
   * - R15
     - The 38 ns pulse is half a period of the element, so both edges add and the motional branch rings at about 50 uA with a 0.86 us time constant. Closing the leg four clocks after release lets about 40 uA into about 2.4 kohm, which alone moves rx by about 100 mV.
     - high
     - The leg stays on hold for RING_CLOCKS clocks (50, or 1 us) after the element is recharged, so the ring has fallen to about a third before rx is connected.
     - ``pulse`` at every corner (``rx_move_mv``)
   * - R16
     - The droop bench left txbus at 0 V, where the charge-path PMOS and its well leak into the boosted node and hide the loss. At 4.5 V the node is near 9.6 V and the same paths leak out.
     - medium
     - ``droop`` holds txbus at 0 V for one 10 us phase and at 4.5 V for another, and reports the larger fall.
     - ``droop`` at ss_hot and ff_hot
   * - R17
     - With vbias parked by the pd pin itself, a pd that rises during a transmit parks vbias before the sequencer has released the switch.
     - low
     - The sequencer drives the bias divider's pd through its own ``bias_pd`` output, which follows its power-down state.
     - ``abort_pd``
   * - R18
     - The charge-path PMOS gate pulled to one diode above vss through two long diode-connected devices decays at near zero current, so coming out of power-down it sat at 1.6 V after 1 us and rang in simulation.
     - medium
     - The gate is pulled to vdd instead, so tx_switch has a vdd port. The PMOS gets vddh - vdd of gate drive, 2.5 to 3.9 V over the supply ranges, at least 1.6 V under the 5.5 V limit.
     - ``wake`` and ``pulse`` at every corner
   * - R19
     - With 0.9 V on the T-switch, 1.62 V of gate drive and the body at vss, the 1.8 V devices barely conduct at -40 C (50 um lvt NMOS 2.9 kohm at ss_cold), so the receive bandwidth fails cold.
     - high
     - The series NMOS (nfet_01v8_lvt, L 0.25) sit in an isolated p-well tied to the T middle node, so they have no body effect; the PMOS are pfet_01v8_lvt with their wells at vdd. The mid-side pair closes one clock before rx, with hold still on, to charge the middle node from vbias.
     - ``rx_bandwidth`` at ss_cold and fs_cold, ``pulse`` (``rx_move_mv``)
   * - R20
     - A 1.8 V inverter on vdd overshoots its rail by 10 to 15 mV with a 0.5 ns input edge, which at vdd 1.98 V is over the 1.98 V rating, and plain 5 V output inverters overshoot by up to 17 mV, which at vddh 5.5 V is over 5.5 V gate-source.
     - medium
     - The level shifter's input inverters are 5 V devices on vdd, and each output moves off its rail through a source follower before its holding device lets go.
     - ``pulse`` at ff_hot and fs_cold (``vgs_max_v``, ``low_voltage_max_v``)

   * - R21
     - After the pulse the cable rings the element and txbus about 0.1 V below ground, and the kit's standard N+ pad diode model stops ngspice there.
     - medium
     - Both pads use the native-Vt N+ diode. No bleed on the leg input: in the selected leg it would join rx to vbias, which carries the idle echoes.
     - ``pulse`` and ``function`` at every corner, ``isolation``
   * - R22
     - The whole-macro decks step about 0.13 ns from start to end, so ``pulse`` alone took 14 minutes at ff_hot and the whole run 54 to 65 minutes on 8 cores. A damped integration (xmu 0.45) cuts the steps but moves the pulse peak by 2.9 points.
     - high
     - The cable ladder stays as specified. The sequencer decks keep ngspice's default truncation tolerance (``set xtrtol=7``), which the XSPICE models had lowered to 1, and hold the step near 0.05 ns at transmit entry and through each pulse. Every cure is compared figure by figure with the old integration and with a reference at trtol 1 and about 0.02 ns, and lies within 1 % of each limit of the reference (see the design notes). The plan's 60 s for a whole-macro deck gives way to the budget of R23, because the ladder still sets a step of about 0.27 ns wherever a kick has passed, and a deck of 1 to 12 us then needs 4,000 to 20,000 steps of about 25 ms each.
     - ``pulse`` at ff_hot three ways, and the seconds per bench of a whole run in the README
   * - R23
     - 30 minutes on 8 cores and 120 minutes on 2 are both about 14,400 core-seconds, and the first cut's decks with their mismatch samples need about 18,700 before the build, the flow and any extracted netlist.
     - high
     - A budget of 11,000 core-seconds for all simulations of a whole run, each bench's share in the README. One extracted ``pulse`` is timed as soon as the channel is drawn.
     - the whole ``signoff run``, summed from its run folders (README); one extracted ``pulse`` at ff_hot took 940 s, against 454 to 485 s a run on the schematic in the CI run of commit f56a1a5. The CI run of commit 159fba0, after the changes of the design notes' run-cost table, took 20.5 min and 8,742 core-seconds
   * - R24
     - In an idle channel MG7P holds g7 with its gate at vss and its source at vddh, so it reads 5.500 V at the 5.5 V corners by construction, and each femtofarad of coupling from txbus into g7 adds about 20 mV.
     - high
     - Every 5 V device with a terminal that txbus or an element moves keeps 0.1 V to spare. Devices held statically between the rails are named in the design notes.
     - ``pulse`` at ff_hot and fs_cold on the extracted channel; idle bottom plates now stay at vss, and the devices held between the rails are named in the design notes; the row is open (pending list)
   * - R25
     - The kit's Magic generator draws a cap_mim_m3_1 of at most 30 um a side and clamps a larger one with a single line on stderr, so the 36 um boost capacitor would be drawn at 1.82 pF against 2.62 pF in the schematic.
     - medium
     - Boost capacitor units of at most 30 um a side in the schematic and the layout alike, and the layout script fails on any generator message. The leaf cells stay listed so that LVS finds the channel's subcircuits.
     - LVS of the drawn channel in ``signoff run signoff/channel.toml``, ``ron`` and ``pulse`` on its extraction
   * - R26
     - The model is refitted at each corner on whatever netlist it is given, so a smaller boost capacitor moves the transistors and the model together, and a planted circuit fault aimed at the agreement row would not be caught.
     - medium
     - The model fault is aimed at a figure that the model prints and that carries the design (on-resistance or droop at the end of the longest burst), held to the specification's limit by an own goal, with its expected figure worked out before the fault is built.
     - own rows ``model_worst_on_resistance`` and ``model_phase_droop`` on the ``model`` bench, at 60 ohm and 10 %, and the fault ``tests/faults/gate_clamp_shorted_diodes.patch`` (three clamp diodes shorted, 11.4 % phase droop at ff_hot in ``signoff sim``), which is not yet a ``[[fault]]`` entry because signoff takes no goal as its check (pending list)
   * - R27
     - Clock-tree synthesis puts a root buffer on the free-running clock, and a clkbuf_4 with its wire takes about 2.7 uA at 50 MHz and ff_hot, which with today's 3.16 uA breaks 5 uA.
     - medium
     - The clock tree is built on the gated clock only, the free-running root stays unbuffered, and ``power_down`` runs on the routed netlist.
     - ``power_down`` at ss_hot and ff_hot on the routed netlist, whose clock tree drives only the gated flops, and the ``flow`` bench's five rows. In the CI run of commit 560841d it read 4.02 uA at ff_hot but 9.13 uA at ss_hot, which is open (pending list)
   * - R28
     - The locked corners pair slow transistors with low supplies and high resistance. A block may fail where the specification's ranges cross otherwise: slow and cold with the high supplies, fast and hot with the low supplies, or the passives at the opposite extreme of the transistors.
     - medium
     - Each block's shortest bench (``ron``, ``droop``, ``rx_bandwidth``, ``isolation``, ``leg_select``, ``idle``, ``powerup_channel``, ``wake``) is run at five crossings by ``make crossed``, outside CI. The locked corners stay as they are.
     - ``make crossed`` of 2026-12-21 (README); no row missed there
   * - R29
     - A level shifter's power-up state is set by the matching of its latch. A shifter that powers up high on boost would boost a switch gate while the rails ramp.
     - medium
     - The latch is skewed to power up low. Ten fixed-seed mismatch samples of ``powerup_channel`` at fs_cold, gated by an own goal of 0.5 V on the switch gate.
     - own row ``powerup_switch_gate_mismatch``
   * - R30
     - The charge that the T-switch injects into rx, and the divider's vbias that the element brings to rx, both depend on matching, so one sample of the schematic does not bound the receive node's move.
     - medium
     - The T-switch pairs are drawn mirrored about the middle node. Ten fixed-seed mismatch samples of ``leg_select``, a one-channel deck with the divider and seven idle legs, at tt, gated by an own goal of 100 mV.
     - own row ``rx_move_mismatch``
   * - R31
     - With estimated wire loads the receive bandwidth was 163 MHz at ss_hot, and the drawn pad, isolation switch and T-switch add capacitance. The T-switch was not what set it: doubling either pair lowered the bandwidth.
     - high
     - The plan's 60 ohm pad resistor becomes 40 ohm (six units) and the isolation switch 160 um, which gives at least 190 MHz at every corner on the schematic.
     - ``rx_bandwidth`` at every corner; ``channel_rx_bandwidth`` on the extracted channel
   * - R32
     - The plan's nfet_g5v0d16v0 at L 0.7 (MPRE, MOFF) has a model but cannot be drawn: the kit's generator and both DRC decks want L of at least 1.05 um, and the drawn device extracts as a 10 V device.
     - medium
     - Both are nfet_g5v0d10v5, whose 10.5 V drain rating covers the boosted gate's 9.5 V. MOFF is at L 1 and W 20, since at L 0.5 it drained the boosted gate by 8 % in a transmit phase at ff_hot.
     - ``droop`` at ff_hot and ss_hot; LVS of the drawn channel
   * - R33
     - The plan holds every 1.8 V device under 1.98 V. At ff_hot vdd is 1.98 V itself, so any node of a 1.8 V gate that moves past its rail while its input switches breaks the bound, and every CMOS output does so by a few mV to tens of mV for a finite input edge.
     - medium
     - The large excursions are removed in three steps: the leg's out_gate dip (138 mV), the hold_on gate's stack node left floating in transmit (now held by a keeper), and the isolation switch's charge that pulled vbias and every idle mid to -0.28 V at power-down (now cancelled by a dummy switch, R34). The pulse deck's figure is gated by an own goal as well. What is left is the edge overshoot itself, 40 to 60 mV at ff_hot, and stays open with its figure.
     - own rows ``pulse_low_voltage`` and the three abort rows; open (pending list)
   * - R34
     - When pd or reset lands during a transmit, the seven idle legs' 160 um isolation switches turn off together and their charge drives vbias and every idle mid to -0.28 V at ff_hot, so the hold switches see 2.26 V.
     - high
     - A dummy 5 V NMOS on mid, driven by the iso shifter's complement, cancels the charge; the hold_on stack node gets a keeper, and the hold pair's strips keep their metal on their own bands, which also brings the off isolation over 60 dB.
     - ``abort_pd`` and ``abort_reset`` at ff_hot and ss_hot; ``isolation`` at every corner

