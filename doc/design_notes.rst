Design notes
============

Each note is a failure met while building ARKOS, with its cause and the fix we kept.

Transmit switch
---------------

Charge-path PMOS fought the boost
   With its gate pull-up gated by vddh, the charge-path PMOS stayed on when boost started, its gate charged to vddh (5.5 V gate-source at ff_hot) and it fought the boost on the pulse edge.
   The pull-up from the boosted node to that gate is now gated by g7, so the gate follows the boosted node as soon as boost starts.

Charge-path gate kicked below vss
   When pre fell, the pull-down kicked a floating gate node to -0.67 V, which put 6.2 V on the charge-path PMOS. With the diode above the pull-down instead, a node sat at -0.33 V at -40 C and ngspice stalled.
   The pull-down now sits on the gate node, and a small NMOS on pre_b lifts the node outside precharge.

Charge-path gate decayed slowly through its diodes
   The next version pulled the charge-path gate down through two long diode-connected devices to one diode above vss. Coming out of power-down the node started high and decayed through the diodes at near zero current, so after 1 us it still sat at 1.6 V, and in the whole macro it rang at about 400 MHz in ngspice, which doubled the time points of the tt and ff_hot runs.
   The pull-down now goes to vdd, which gives the charge-path PMOS vddh - vdd of gate drive (2.5 to 3.9 V over the supply ranges, so at least 1.6 V under the 5.5 V limit), and settles at once.

Idle bottom plates followed txbus
   With MBT3 gated by the charge-path gate pg, which sits at vdd in precharge, MBT3 conducted in every idle channel while another channel transmitted, and the boost capacitor's bottom plate sat at about 0.46 V instead of vss. On the pulse's falling edge the top plate dipped by 0.5 V, and as it recovered it lifted g7 16 to 19 mV over vddh, which put 5.52 V on MG7P at vddh 5.5 V.
   MBT3 is now gated by bot_hold, which a follower on boost lifts to vddh less a threshold and MBL, gated by gate_off, holds at vss outside boost. So an idle bottom plate stays at vss, and no device sees more than vddh less a threshold from this path. In ``pulse`` at ff_hot (``signoff sim``, 2026-12-21) idle MG7P went from 5.516 V to 5.501 V. The paths through MBT3 and MBOT had also damped the cable a little: without them the element peak at ff_hot rose from 103.4 % to 109.4 % and the largest drain-source voltage at fs_cold from 9.74 V to 9.95 V, both within their limits.

Charge-path gate rise kicked g7
   When pre falls, MPGR lifts pg from vdd to vddh less a threshold in a fraction of a nanosecond, and through MCHG and MTG that kicked top and g7 13 mV over vddh, so the selected channel's MG7P read 5.513 V at ff_hot just before boost.
   MPGR is at L 4, so pg rises over a few ns and the kick is about 3 mV in a one-channel deck at ff_hot. It is not zero: a node that a PMOS holds at vddh with its gate at vss reads vddh plus whatever couples into it, so MG7P, with its source at vddh, exceeds 5.5 V at the 5.5 V corners by that much. The row stays open (pending list).

Devices held between the rails
   Three 5 V devices sit with their gate at one rail and their source at the other, so at vddh 5.5 V they read 5.500 V by construction and any coupling into their drain adds to it. In ``pulse`` at ff_hot on the extracted channel, in the CI run of 2026-12-21 on commit a6fe23d, they are the only 5 V devices over 5.4 V:

   .. list-table::
      :header-rows: 1

      * - Device
        - Held
        - Drain moved by
        - Largest gate voltage
      * - MG7P, every channel outside boost
        - gate boost_h at vss, source vddh
        - g7, through MTG and MPG from top, and from pg when pre falls
        - 5.512 V idle, 5.519 V selected
      * - MOFL, selected channel in boost
        - gate boost_h at vddh, source vss
        - gate_off, through MBOT and MOFF from the pulse edges
        - 5.516 V
      * - M2 of the rail clamp's inverter
        - gate trigger at vddh, source vss
        - nothing; its drain is the clamp gate at vss
        - 5.500 V

   MG7P and MOFL have a terminal that txbus moves, so they lack the 0.1 V to spare, and ``gate_source_stress`` is open with them (pending list).

The kit draws no 16 V NMOS at its model's length
   MPRE and MOFF were nfet_g5v0d16v0 at L 0.7. The kit's model has that device only at L 0.7 (and at 2.2 for W 20), but its Magic generator clamps L to at least 1.05 um, both DRC decks want 1.055, and the drawn device extracts as an nfet_g5v0d10v5 with source and drain joined.
   Both are nfet_g5v0d10v5, whose 10.5 V drain rating covers the 9.5 V on the boosted gate. At L 0.5, MOFF's off current with 9.5 V across it drained the boosted gate by 8 % over a transmit phase at ff_hot (``droop``), so MOFF is at L 1 and W 20, which gives 0.95 %.

Bottom plate floated during charge sharing
   While the boost capacitor charged the gate, the bottom plate floated to -0.5 V and the bottom pull-down saw 5.99 V gate-source.
   A second device (MBT3, now gated by bot_hold as above) anchors the bottom plate to txbus, the boost starts only after boost_b falls, and the bottom pull-down gate is one threshold below vddh.

Release drained the boost capacitor
   The level shifter's boost_b rises about 1 ns before boost falls, so the gate pull-down drained the capacitor through the top-to-gate PMOS.
   g7 is now lifted by boost_b as well, so that PMOS closes first.

Idle gates kicked by txbus edges
   In unselected channels the txbus edges kicked the grounded switch gate by +-0.3 V, which put 5.8 V on its pull-down.
   The pull-down is wider (10 um) and is driven through a follower, one threshold below vddh.

Junction gate clamp did not converge
   A stack of p+/n-well diodes needs about 25 junctions for 50 nA at 125 C with the kit's recombination current, and the stack did not converge.
   The clamp is seven diode-connected PMOS in their own wells and one diode-connected NMOS. Its knee is 8.0 V at ff_hot and 10.7 V at ss and -40 C, so cold it conducts only above the 10.5 V limit.

Level shifter overshoot past the rails
   The first shifter's 1.8 V input inverters overshot vdd by 10 to 15 mV with a 0.5 ns input edge, and a long-channel buffer let in_buf fall to -0.18 V, so at ff_hot a 1.8 V device saw 2.13 V in a transmit. Its output inverters' gate-drain feedthrough moved the outputs 9 to 17 mV past a rail, which put 5 V devices over 5.5 V gate-source at vddh 5.5 V.
   The input inverters are now 5 V devices on vdd, the latch nodes reach the pull-downs through diode-connected PMOS so that they stay 0.86 V above vss, the pull-downs switch at their sources, and each output is first moved off its rail by a source follower before the holding device lets go. The cell's own edges now stay within 0.4 mV of the rails.

Level shifter cascodes and keeper
   PMOS cascodes with their gate on vdd held the latch nodes near 3.5 V through body effect and slowed the shifter to 8 to 12 ns, and a strong keeper blocked the flip at fs_cold.
   Diode-connected PMOS with their well on vddh replaced the cascodes, and the keeper is long (L 8) so that it only sets the power-up state.

Receive leg and pads
--------------------

Leg out_gate dipped below vss
   When hold rises at the start of a transmit, the shunt pulls the T middle node from 0.96 V to vss in under 1 ns, and through the out NMOS it dragged out_gate 138 mV below vss, as the 2 um transmission gate NMOS held it only weakly. At vdd 1.98 V the transmission gate's PMOS then saw 2.12 V. A one-channel deck at ff_hot showed a second node, the stack node of the hold_on gate, kicked to -0.14 V when hold_b fell and then left floating.
   Mout_tg_n is now 8 um and Mrx_2_n 12 um, which holds out_gate within 50 mV of vss, and Mhold_on_3n is 0.42 um, which halves the stack node's kick. In ``pulse`` at ff_hot the largest voltage on a 1.8 V device went from 2.124 V to 2.05 V, now at a gate of the shunt driver at the return to receive (see the note on the return below). What is left is the overshoot of a 1.8 V gate's output past its rail when its input switches, which any finite input edge gives. At vdd 1.98 V, the top of the supply range, it puts every such device a few tens of mV over 1.98 V, so the own 1.98 V goals remain open (pending list).

Receive bandwidth was set by the pad resistor
   At ss_hot the receive bandwidth was 163 MHz. Doubling either T-switch pair lowered it (158 and 162 MHz), because their capacitance grew faster than their resistance fell, and doubling the isolation switch gave 172 MHz.
   The pad resistor is six 240 ohm units (40 ohm) instead of four, and the isolation switch is 160 um, which gives 190 MHz at ss_hot and at least 190 MHz at every corner on the schematic (``rx_bandwidth``, ``signoff sim``, 2026-12-21), and 173 MHz at ss_hot on the extracted channel (CI run of 2026-12-21).

1.8 V pass gates do not conduct cold
   With 0.9 V on the switch, 1.62 V on the gate and the body at vss, a 50 um nfet_01v8_lvt measured 2.9 kohm at ss_cold (threshold 0.81 V against 0.72 V of drive) and a 50 um pfet_01v8 45 kohm.
   The series NMOS of the T-switch now sit in an isolated p-well (deep n-well at vdd) tied to the T middle node, so they have no body effect, and the PMOS are pfet_01v8_lvt. A first version with 5 V series devices driven from vddh met the bandwidth but broke the specification's 1.8 V T-switch and moved rx by up to 147 mV when it toggled.

Wells at vbias coupled idle echoes into rx
   With the T-switch wells and shunt tied to vbias, every idle element's echo reached vbias through its hold device and the junctions coupled it into rx (40 dB of isolation at tt), and in power-down, with vbias parked, the PMOS wells forward-biased against rx (18 uA a leg at ff_hot).
   The p-well follows the T middle node, the shunt goes to vss and the PMOS wells sit at vdd.

T middle node charged from rx
   With the shunt to vss the T middle node and its p-well sat at 0 V, so turning the T on charged them from rx and the element.
   When hold falls the mid-side pair closes first, with the hold device still on, so the middle node charges from vbias one clock before rx rises.

lvt NMOS at L 0.15 limits the bandwidth cold
   At -40 C the lvt NMOS at L 0.15 held the bandwidth near 150 MHz at ss_cold.
   At L 0.25 the same device has about 40 % lower resistance times width cold and leaks 13 times less at ff_hot, which gives 170 to 185 MHz.

PMOS charge does not cancel the NMOS charge
   In the kit model the pfet_01v8_lvt overlap capacitance is 0.02 fF/um against 0.24 fF/um for the lvt NMOS, so the PMOS width cannot cancel the NMOS charge on rx.
   The rx-side NMOS is kept narrow, and the gate drivers are skewed so that both gates cross mid-rail within 70 ps.

Kit diodes inject false current
   The diodes' series resistance parameter becomes about 1e-11 ohm at pad areas, which left about 15 uA of numerical current per diode and pulled vbias to 0.46 V.
   Each diode instance sets ``rs_int=0``.

Pad diode stopped the transient below ground
   After the pulse the cable rings the pad and txbus to about -0.1 V. The kit's pw2nd_05v5 diode model has a sidewall built-in potential (0.2 V) below its area potential (0.729 V), and in ngspice its charge steps where the sidewall capacitance changes formula, at half the sidewall potential. The whole-circuit run stopped there with "timestep too small" at tt, ss and fs corners, and a one-diode deck stopped at the same 0.1 V.
   Both pads use the native-Vt N+ to p-well diode (pw2nd_05v5_nvt), whose sidewall potential is above its area potential; the one-diode deck then runs on to 1.03 V of forward bias.

Input bleed coupled idle echoes into rx
   While we looked for the cause above, a 250 kohm bleed from each leg input to vbias went in, in case the isolated element lacked a DC path. In the selected leg it joined rx to vbias, which carries every idle element's echo through its hold device, and the off isolation fell from 92 to 109 dB to 41 to 60 dB over the corners.
   The bleed is gone. The element already has a DC path in every state: the switch, the discharge device or the hold device.

``m`` ignored on resistor wrappers
   ngspice drops ``m`` through the nested res_high_po_5p73 wrapper, so the pad resistor came out at 240 ohm.
   The pad resistor units are separate instances.

pfet_01v8 at L 0.15 leaks
   About 0.2 uA/um at ff_hot, or 1.1 uA per leg and 1.3 uA in the divider.
   The inverters and the hold device use L 0.25 and the divider switch L 0.35.

Inverter saw 1.986 V at ff_hot
   Coupling from the leg input through the discharge device lifted an inverter output above vdd.
   The discharge device went from 10 um to 6 um and its driver pull-down to 8 um.

Isolation switch's charge pulled vbias below vss
   When pd or reset lands during a transmit, the seven idle legs' iso gates fall from 5.5 V together while the divider parks vbias, and the channel and overlap charge of each 160 um Miso landed on mid, which the hold switches tie to vbias. vbias and every idle mid went to -0.28 V at ff_hot, so Mhold_p saw 2.258 V and Mhold_n 2.26 V gate to source. At transmit entry the same charge moved the selected mid from 0.97 to 0.80 V.
   A dummy 5 V NMOS of W 80 and L 1, with source and drain on mid, is driven by the iso shifter's complement (a new leg port, iso_b), and cancels the net charge on mid at ff_hot. vbias now stays 0.16 V above vss at power-down. Delaying the dummy's gate through 8 or 16 kohm made it worse (-0.07 and -0.12 V), because vbias reaches its minimum at Miso's own edge. L 1 gives more cancelling charge for the capacitance that the off dummy adds to mid in receive, which costs 2 MHz of receive bandwidth.

hold_on gate's stack node floated in transmit
   In transmit all three pull-down devices of the hold_on gate are off, so its stack node floated, and the falling iso_h (0.1 fF of wiring) and rx_enable (1 fF) kicked it to -0.067 V. Mhold_on_1n then saw 2.049 V at ff_hot.
   The hold_b device now sits at the output with the other two below it, so the node charges from hold_on before hold_b falls, and a minimum NMOS keeper from vdd, gated by hold_gate, holds it a threshold below vdd whenever hold is high. It leaks about 1 nA a leg at ff_hot.

Off isolation lost to the hold pair's own strips
   The extracted channel read 56.4 dB of off isolation at ff_hot against 98 dB on the schematic, through 7.6 fF between the leg's vbias and mid bands. A vss shield between the bands gained only 0.15 fF: 5.8 fF was the hold pair's own full-length metal1 strips, which alternate mid and vbias.
   Each strip now keeps its metal1 on its own band's half, with the shield between the bands, which brought the coupling to 3.1 fF and the isolation to 62.5 dB at ff_hot (``signoff sim``, 2026-12-21). In the generator's partial via coverage a "+" anchors the strip's metal at the bottom and a "-" at the top; with the signs the wrong way round the mid strips first had no contact under their band.

Layout
------

Native diode left floating in the extraction
   Magic 8.3, extracting element_pad from GDS with the kit's tech file, joined only one native-Vt diode (pw2nd_05v5_nvt) to the pad net: the first it met scanning from the top. A second stripe of the same diode, or a pd2nw diode placed above it on the same net, left its cathode on a floating net, and LVS failed. The same cell saved as a Magic cell and reloaded extracted correctly.
   The native diode is one stripe of 63.05 x 0.95 um (59.9 um2 and 128 um, 0.17 % under the schematic's area) along the top of element_pad, and element_pad sits at the top of the channel, so that nothing else on the pad net lies above it.

Generator width is per finger
   The kit's MOS generator takes w as the width of one finger, so the switch drawn with w 100 and nf 10 had 1000 um of gate. The scripts pass W/nf.

Guard ring corners
   With ring metal on all four sides, the diode generators draw overlapping contact rows at the ring corners (mcon.2, met1.1). element_pad keeps ring metal on top and bottom and joins the cathode rows with its own metal1 bars. The 5 V guard rings' bottom metal runs past the ring corners, so the straps from a ring to the vss rail cover the full ring width.

Contacts on the generators' strips
   The generators' source and drain metal1 strips are 0.23 um wide, narrower than a via1 needs. The scripts widen each strip to 0.26 um where a via1 lands and stop the via column short of the strip ends.

One-ended poly on a wide driver
   Mout_drv_p is one 24 um finger. Contacted at one end, its poly would add about 100 ps to out_gate_b, against a skew budget of about 70 ps between out_gate and out_gate_b. The gate is contacted at both ends, which brings it to about 30 ps (estimated from the poly's sheet resistance, not simulated).

Extracted diodes lost their series resistance setting
   Magic's extraction writes the kit diodes without ``rs_int=0``, so the pad diodes came back with the kit's series resistance of about 1e-11 ohm. ``powerup_channel`` on the extracted channel had not finished after 10 minutes, against 15 s on the schematic, and a 3 us stretch of it took 85 s even with every extracted capacitor removed.
   The channel is simulated from our own copy of the extraction (``arkos/extracted.py``, made by ``make pex``), which adds ``rs_int=0`` to each kit diode as the schematic does. signoff checks that it matches the schematic and holds Magic's capacitance. The same deck then takes 25 s.

Each finger extracted as a device
   Magic writes every finger of a multi-finger MOS as its own device, so the extracted channel held 283 MOS against 151 in the schematic.
   The copy joins the fingers of each device, those with the same nets, gate, body, w and l, into one device with ``nf`` fingers, the total width and each terminal's total junction area and perimeter, as the schematic draws it, which gives the schematic's 151. Joined with ``m`` instead, the tt runs of ``pulse`` and ``wake`` stopped at the first time point ("Timestep too small").

Off isolation fell on the extracted channel (open)
   The stretch off isolation, from an unselected element to rx at 16 MHz, read 98 dB on the schematic and 56.4 dB at ff_hot and 56.7 dB at tt on the extracted channel (CI run of 2026-12-21). In plain ngspice on the ``isolation`` deck at tt, with the extracted coupling capacitances removed by halves, most of the loss comes from one of them: 7.6 fF between vbias and mid in the leg, where the vbias band runs beside the mid band. An unselected leg ties its element to vbias through iso and hold, so vbias carries the idle echoes at nearly full size, and in the selected leg that capacitance puts them on mid, the receive path. Without that one the deck reads 75.2 dB, and without every coupling capacitance between signal nets 97.6 dB.
   The fix is a vss shield or more distance between the vbias and mid bands in the leg, or a stiffer vbias; it is not drawn yet (pending list).

Sequencer
---------

Wide d_cosim port hangs ngspice
   A d_cosim port wider than 32 bits hangs the Icarus shim of ngspice 45.
   The outputs are split into two vectors of 32 and 19 bits.

Slow gated clock in the gate-level run
   The clock-gating cell alone drove about 80 clock pins with a 1.95 ns edge, and the timer flops raced, so ready came 7 clocks early.
   A clock buffer follows the gate in synthesis, and pd crosses to the gated clock through one flop.

Stock clock tree buffered the free-running clock
   With the flow's default arguments, CTS found three clock nets: clk into the gate, clk into the two pd synchroniser flops, and the gate's output. It put five clkbuf_16 on the first two and three more as delay to match the gated side's latency, so eight clkbuf_16 sat on clk, where they would toggle at 50 MHz through power-down.
   ``CTS_ARGS`` in ``flow/config.mk`` now names the gate's output alone, so clk runs unbuffered from its port to the gate and the two flops. Hold repair covers the 0.4 ns (fast corner) to 1.2 ns (slow) by which the gated flops then lag, for example with a delay cell from pd_sync[1] to pd_level.

The gate's clock buffer does not survive placement
   Timing-driven global placement runs ``remove_buffers``, which took out the clkbuf_8 that ``arkos_clock_gate.sv`` puts after the gate, along with 13 of Yosys's buffers.
   We let it go. CTS drives the 78 gated clock pins through its own clkbuf_16 and eight clkbuf_16 leaves, so the slow edge of the note above does not come back in the routed netlist.

write_cdl's netlist does not fit the deck
   OpenROAD's ``write_cdl`` sorts the ports by name with their bus brackets (``boost[5]``), escapes inner names (``channel\[0\]``) and writes the tap cells after ``.ENDS``, so the ``power_down`` deck's instance line no longer matched it.
   ``scripts/routed_to_spice.py`` puts the ports in the RTL's order, taken from the flow's Yosys netlist, renames the nets as ``verilog_to_spice.py`` does, keeps the tap cells inside the subcircuit and adds each net's total from the SPEF as a capacitor to vss.

Benches
-------

Measures of an expression
   ``meas tran x find v(a)-v(b)`` fails in ngspice ("no such vector").
   The benches form the difference with ``let`` first.

Maximum time step
   With only a time step given, ngspice limits the step to it, so the on-resistance deck took 131 s on 9639 points.
   Every transient gives its own maximum step.

Whole-macro decks took small steps
   The whole-macro decks advanced about 0.13 ns a step from start to end, and a trtol option changed nothing. ngspice lowers trtol from 7 to 1 for the whole circuit as soon as any XSPICE model is in it, and says so only in the log ("Reducing trtol to 1 for xspice 'A' devices"), so every deck with the sequencer ran at a seventh of the usual truncation tolerance. What it then resolves is the cable ladder's top modes, at 400 to 417 MHz just under the ladder's 422 MHz cutoff (an AC run of the cable alone), which the pulser's 50 ohm hardly damps. In the wake deck at tt, run with the cable's nodes saved, the 13 mV kick at txin when the eight channels wake still rang at 50 uV a microsecond later, with a time constant of about 400 ns.
   The sequencer decks now set ``xtrtol=7``, the default of every other deck. With that alone the pulse peak read 108.2 % at ff_hot against 104.6 % before, because truncation-error control follows the ringing's phase poorly: in plain ngspice, with the ladder driven from 50 ohm into 3 pF, 35 ohm and one element, it put the peak 1.6 % high at trtol 1 and 6.8 % high at 7, against a run with a 0.01 ns step. So each pulse deck also holds the step near 0.1 ns for 80 ns from the pulse (``benches/lib/step_limit.spice``). The table compares three runs of the ``pulse`` deck at ff_hot, as ``signoff sim`` writes it, in plain ngspice side by side on this machine on 2026-12-21: the old integration, the new one, and a reference with trtol 1 and the same 2.8 GHz window as the decks now use, which at trtol 1 holds the step near 0.02 ns.

   .. list-table::
      :header-rows: 1

      * - Run
        - Steps
        - Seconds
        - element_pct
        - vgs_max_v
        - vds_max_v
        - low_voltage_max_v
        - rx_move_mv
      * - old: trtol 1
        - 24,431
        - 739
        - 104.59
        - 5.5188
        - 9.600
        - 2.124
        - 33.55
      * - new: trtol 7, 0.1 ns through the pulse
        - 11,356
        - 365
        - 103.56
        - 5.5161
        - 9.554
        - 2.113
        - 33.68
      * - reference: trtol 1, 0.02 ns through the pulse
        - 28,235
        - 872
        - 103.39
        - 5.5159
        - 9.546
        - 2.124
        - 33.48

   Seconds are wall time with two to six other runs on the machine. The new integration lies within 0.2 % of each limit of the reference, except low_voltage_max_v, which it read 11 mV (0.55 % of the limit) lower. The old one read element_pct 1.2 points (1.3 % of the limit) high, so its pulse peak, and vds_max_v, which follows it, were slightly pessimistic. In the same way, ``function`` at tt gave tx_pct 104.24 % against 105.0 %, and ``wake`` at tt gave ready_ns 880.81 against 880.78.

   The largest voltage on a 1.8 V device comes from the leg's sub-ns switching at transmit entry (1301 ns) or at the release, and the new tolerance moved it by up to 52 mV in the abort decks (``make corners``, abort_timeout at ss_cold). Held near 0.1 ns, the same dip still moved by 26 to 48 mV against a reference held near 0.02 ns. So the pulse and abort decks hold the step near 0.05 ns at transmit entry, from 1295 ns, and every deck with a pulse holds it there through the pulse. ``abort_pd`` then compares as below with the old integration and with the reference, trtol 1 and 0.02 ns through both windows (``signoff sim`` and plain ngspice on the same decks, 2026-12-21):

   .. list-table::
      :header-rows: 1

      * - Run
        - ss_cold low_voltage_max_v
        - ss_cold vgs_max_v
        - ff_hot low_voltage_max_v
        - ff_hot vgs_max_v
      * - old: trtol 1
        - 1.771
        - 4.670
        - 2.124
        - 5.527
      * - new: trtol 7, 0.05 ns at transmit entry and through the pulse
        - 1.735
        - 4.629
        - 2.115
        - 5.525
      * - reference: trtol 1, 0.02 ns at both
        - 1.748
        - 4.628
        - 2.125
        - 5.525

   The new integration reads the dip 10 to 13 mV (0.5 to 0.7 % of the limit) under the reference, and the old one read it up to 23 mV over. Outside the held windows the default tolerance still leaves about 20 mV of spread on such sub-ns peaks: in the two CI runs of 2026-12-21, before and after the window at transmit entry, the selected MG7P at fs_cold read at most 5.512 V and then 5.533 V at the release, 80 ns after the pulse. That is under 1 % of its limit, and the row is open either way. With the pulse window at 0.05 ns, as the decks now stand, the CI run gives element_pct 103.42 % at ff_hot, against 103.39 % for the reference of the first table, and function's tx_pct 104.08 % at tt. The steps in the saved runs bear out the held values: a median of 0.094 ns through the pulse with the 1.4 GHz window at trtol 7, 0.047 ns with the 2.8 GHz one, and 0.020 ns for the references.

   The ladder still sets a step of about 0.27 ns wherever it rings, and it stays as specified.

The cable ladder set the step on the extracted channel
   The first CI run on the extracted channel took 40.3 min and 17,287 core-seconds of simulation, against a budget of 11,000. ``rusage`` on the wake deck gives 71 % of the time in device loading, 2.7 iterations a step and 6,968 equations, so the cost is the number of steps. Between clock edges every whole-macro deck stepped 0.26 to 0.31 ns. Counted in accepted steps, ``wake`` at tt took 4,216 with the ladder, 2,826 with a lossless line in its place, 2,069 with the cable shorted, 2,532 with gear integration, and 2,329 with the ladder on the schematic channel. So the ladder's modes near its cutoff, which the extracted channel's coupling keeps ringing, set the step, and each clock edge, as four breakpoints a period, adds about nine steps.
   We kept a change only where every figure of the deck moved by less than 1 % of its limit against the run before, at tt and ff_hot, or at the deck's own two corners. Each line below is one ``signoff sim`` run of the deck at a corner on the extracted channel of commit 89c5486, against the clean-clone CI run of that commit.

   .. list-table::
      :header-rows: 1

      * - Deck
        - Change
        - Corners
        - Largest move
        - Kept
      * - pulse
        - ``xmu=0.45``
        - ff_hot
        - rx_move_mv 31.85 to 25.02, element_pct 108.94 to 108.26
        - no
      * - pulse
        - gear
        - ff_hot
        - low_voltage_max_v 2.049 to 2.071, rx_move_mv 31.85 to 30.04
        - no
      * - pulse
        - tanh clock and device bypass
        - tt
        - low_voltage_max_v 1.879 to 1.910, at a release dip (1521 ns) outside the held windows
        - no
      * - pulse
        - tanh clock, device bypass, held windows of 40 ns in place of 80
        - tt, ff_hot, ss_cold
        - rx_move_mv 37.45 to 37.04 at ss_cold (0.4 % of the limit); accepted steps after 1.15 us 11,812 to 8,163 at ff_hot
        - yes
      * - function
        - tanh clock, gear, device bypass
        - tt, ff_hot
        - tx_pct 108.92 to 108.97 at tt; accepted steps 16,957 to 8,955 at ff_hot
        - yes
      * - wake
        - tanh clock, lossless line
        - tt, ff_hot
        - ready_ns 880.81 to 881.56 at tt; accepted steps 4,216 to 1,954
        - yes
      * - abort_pd, abort_reset
        - tanh clock, gear
        - ff_hot, ss_hot
        - vgs_max_v 4.7415 to 4.7442 at ss_hot
        - yes
      * - abort_timeout
        - 500 MHz clock for 1 us of the transmit, gear
        - ff_hot, ss_hot
        - low_voltage_max_v 2.049 to 2.068 at ff_hot (0.94 % of the limit), vds_max_v 9.887 to 9.819
        - yes

   The clock is ``{vdd} * 0.5 * (1 + tanh(14 * sin(2 * pi * 50e6 * t)))``: its edges take 0.5 ns from 10 to 90 %, as the test conditions ask, but a behavioural source sets no breakpoints. Only the sequencer's input bridge sees it. The lossless line stands in for the ladder only in ``wake``, where no pulse travels on the cable; in ``power_down`` it made the run slower (257 s against 195 s), so the ladder stays there. In ``abort_timeout`` the time-out now lands 9 us sooner because 450 of the 512 clocks pass at 500 MHz: the analog circuit sees a transmit of about 1.2 us in place of 10.24 us, which only shortens the gate's droop (0.95 % at ff_hot over the full phase), and the sequencer bench checks the count of 512. Gear and bypass stay out of ``pulse`` because they moved its sub-ns peaks, and the lead-in before each transmit stays as it was: starting the transmit one clock after ready, with vbias less settled, moved rx_move_mv at ff_hot from 31.8 to 41.1 mV.

Return to receive read high at the cable's step
   After the leg changes above, ``pulse`` at ff_hot put a 1.8 V device at 2.23 V at the return to receive (2561 ns), where the step was the cable's 0.27 ns, and at 2.08 V in the run before, with no change in the leg. The same run in plain ngspice with the step held near 0.05 ns from 2535 ns read 2.05 V, and every other figure moved by less than 0.2 % of its limit (rx_move_mv from 34.46 to 34.29).
   ``pulse`` holds the step there as well.

Digital clock for the sequencer decks
   A clock from XSPICE's d_osc, straight into the sequencer model, would have removed the four breakpoints a period of the analog clock. Icarus behind d_cosim then reported "time reversal in Icarus Shim VPI" when ngspice rejected a step after a clock event, which voids the run, and the analog clock through its bridge never caused it. The analog clock stays.

Bench order did not set the start order
   Listing the longest benches first in the configuration changed nothing: signoff starts the runs in the order of the rows, the locked rows first, so abort_timeout, whose row was the last own row, started 16 minutes into the run and set its end.
   Its row now leads the own rows, and the whole run ended 9 minutes sooner.

Sparse solver
   ``klu`` gives the same figures as the default solver and runs the on-resistance deck 30 % faster. Device bypass moved figures when it was first tried, so it stays off except in the two decks where the table above shows it harmless.

Raw files of 300 MB
   Saving every node of a whole-macro transmit wrote 2615 vectors.
   ``make`` writes the list of MOS terminals and bench nodes, and the transmit decks save only those.

Model
-----

Planted clamp fault was weaker than estimated
   We planted a gate-clamp fault for the model's phase-droop row and estimated it first: with two of the eight drops shorted, 4.98 V over six drops is 0.83 V each at ff_hot, which we took to clamp the gate near 3.7 V, a droop of about 25 %. The model bench read 3.12 % on the patched copy, still within the specification, because each thick-oxide diode of 0.42 by 1 um carries only tens of nA at 0.83 V (about 26 nA from the droop).
   The fault patch now shorts three diodes, five drops at about 1.0 V each, and reads 11.4 % at ff_hot against the row's 10 % (``signoff sim``, 2026-12-21). As a ``[[fault]]`` aimed at the goal it stopped the CI run of commit 22997c6 with "fails = 'goals' is not a check that can catch a fault", so the entry is out and the fault waits on the pending list for a binding row to aim at.

On-resistance depends on the level the switch was boosted at
   The first check deck held the pad at 0.75 V from the start, so the switch was boosted there, and it read 1.5 to 2.8 % above the cubic fitted on a deck boosted at 0 V. The boosted gate follows its source only partly, so the gate-source voltage at a level depends on the level at the boost as well: the same seven levels read 0.4 to 0.8 ohm higher when swept down from 4.5 V than up from 0 V at tt.
   Every on-resistance deck now boosts the switch with the pad at 0 V, as it rests behind the pulser, and steps to its levels afterwards. The gap fell to 0.10 % at tt and 0.74 % at ff_hot.

``analysis("static")`` reads false in OpenVAF
   A first model set the stored gate-source voltage with ``V(s) <+`` under ``analysis("static")`` and integrated the droop otherwise. In ngspice the operating point took the transient branch, so the node had no DC path and came out at -0.01 V.
   The stored voltage now relaxes to boosted_vgs through the recharge time constant whenever boost is low, which gives it a DC level, and the operating point is taken with boost low, as the sequencer starts.

The gate rises at 0 V after the boost
   With the pad at 0 V the transistor gate keeps rising for microseconds after the boost while the charge sharing settles: from 4.88 to 5.07 V over the first microsecond at ff_hot (97 mV/us in the fitting window) and 2 mV/us at tt. As a rate, this would have lifted the model's gate by about 1 V over a 10.24 us phase.
   A negative rate is taken as zero droop in the model and printed as measured, and the longest-phase figures hold the pad at 4.5 V, where the gate droops at every corner.

A short window overstates the droop at 4.5 V
   The droop slows after the pad steps to 4.5 V: at tt the fitting window gives 1.7 mV/us, while ``droop`` measures 0.78 mV/us on average over 10 us. Two 10 us windows would add about 70 s at each corner, because the elements' 13 MHz ring holds the step near 10 ns.
   The window stays at 0.8 us, starting 300 ns after the step, so the model errs high (0.40 % of droop over the longest phase at tt against 0.18 % in ``droop``, and 1.13 % at ff_hot against 0.95 %).

No recharge to fit at the start of a run
   In the release state the operating point already holds the boost capacitor at vddh, and an ``.ic`` of 0 V on its top plate charged it to 4.5 V through the charge-path PMOS's body diode before pre rose.
   The deck now releases the switch after its droop windows and precharges it as the sequencer does, so the capacitor returns from the 4.49 V that the charge sharing left to vddh.

Too few points on the recharge
   The return takes about 20 ns, and a log-linear fit over 60 to 99 % of it found only three time points at ff_hot.
   The time constant is now the 10 to 90 % time over ln 9, from interpolated crossings, and comes out at 5 to 11 ns over the corners.

Internal node of a model inside a subcircuit
   ``write`` found no vector ``xdut.nchannel_7#stored``. ngspice names an OSDI instance's internal node with the instance's type letter in front, ``n.xdut.nchannel_7#stored``, and the raw file lists it as ``v(n.xdut.nchannel_7#stored)``.
