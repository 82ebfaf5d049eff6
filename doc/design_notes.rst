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
   The pull-down now sits on the gate node with two diode-connected devices below it, and a small PMOS on pre_b lifts the node outside precharge.

Bottom plate floated during charge sharing
   While the boost capacitor charged the gate, the bottom plate floated to -0.5 V and the bottom pull-down saw 5.99 V gate-source.
   A second device (gated by pg) anchors the bottom plate to txbus, the boost starts only after boost_b falls, and the bottom pull-down gate is one threshold below vddh.

Release drained the boost capacitor
   The level shifter's boost_b rises about 1 ns before boost falls, so the gate pull-down drained the capacitor through the top-to-gate PMOS.
   g7 is now lifted by boost_b as well, so that PMOS closes first.

Idle gates kicked by txbus edges
   In unselected channels the txbus edges kicked the grounded switch gate by +-0.3 V, which put 5.8 V on its pull-down.
   The pull-down is wider (10 um) and is driven through a follower, one threshold below vddh.

Junction gate clamp did not converge
   A stack of p+/n-well diodes needs about 25 junctions for 50 nA at 125 C with the kit's recombination current, and the stack did not converge.
   The clamp is seven diode-connected PMOS in their own wells and one diode-connected NMOS. Its knee is 8.0 V at ff_hot and 10.7 V at ss and -40 C, so cold it conducts only above the 10.5 V limit.

Level shifter latch overshoot
   The latch nodes went 0.24 V below and 0.11 V above the rails when one pull-down released before the other took over.
   The second pull-down is driven from a buffered copy of the input, and both pull-down gates rise fast and fall slowly.

Receive leg and pads
--------------------

1.8 V pass gates do not conduct cold
   With 0.9 V on the switch, 1.62 V on the gate and the body at vss, a 50 um nfet_01v8_lvt measured 2.9 kohm at ss_cold (threshold 0.81 V against 0.72 V of drive) and a 50 um pfet_01v8 45 kohm.
   See the receive leg in the datasheet for the T-switch that replaced them.

Kit diodes inject false current
   The diodes' series resistance parameter becomes about 1e-11 ohm at pad areas, which left about 15 uA of numerical current per diode and pulled vbias to 0.46 V.
   Each diode instance sets ``rs_int=0``.

``m`` ignored on resistor wrappers
   ngspice drops ``m`` through the nested res_high_po_5p73 wrapper, so the pad resistor came out at 240 ohm.
   The pad resistor is four separate instances.

pfet_01v8 at L 0.15 leaks
   About 0.2 uA/um at ff_hot, or 1.1 uA per leg and 1.3 uA in the divider.
   The inverters and the hold device use L 0.25 and the divider switch L 0.35.

Inverter saw 1.986 V at ff_hot
   Coupling from the leg input through the discharge device lifted an inverter output above vdd.
   The discharge device went from 10 um to 6 um and its driver pull-down to 8 um.

Sequencer
---------

Wide d_cosim port hangs ngspice
   A d_cosim port wider than 32 bits hangs the Icarus shim of ngspice 45.
   The outputs are split into two vectors of 32 and 19 bits.

Slow gated clock in the gate-level run
   The clock-gating cell alone drove about 80 clock pins with a 1.95 ns edge, and the timer flops raced, so ready came 7 clocks early.
   A clock buffer follows the gate in synthesis, and pd crosses to the gated clock through one flop.

Benches
-------

Measures of an expression
   ``meas tran x find v(a)-v(b)`` fails in ngspice ("no such vector").
   The benches form the difference with ``let`` first.

Maximum time step
   With only a time step given, ngspice limits the step to it, so the on-resistance deck took 131 s on 9639 points.
   Every transient gives its own maximum step.

Raw files of 300 MB
   Saving every node of a whole-macro transmit wrote 2615 vectors.
   ``make`` writes the list of MOS terminals and bench nodes, and the transmit decks save only those.
