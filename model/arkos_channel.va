// ARKOS channel: boosted transmit switch, its gate droop and the receive leg, for long runs

`include "disciplines.vams"

module arkos_channel(txbus, pad, rx, boost, receive, vss);
    inout txbus, pad, rx, vss;
    input boost, receive;
    electrical txbus, pad, rx, boost, receive, vss;
    electrical stored;

    // on-resistance from txin to the element pad at the start of a transmit phase, a cubic in the
    // input level, with the switch boosted at 0 V
    parameter real ron_0 = 21.0 from (0:inf);
    parameter real ron_1 = 1.0;
    parameter real ron_2 = 0.0;
    parameter real ron_3 = 0.0;
    parameter real off_resistance = 1e9 from (0:inf);

    // boosted gate: droop rates at 0 V and at droop_level, in V/s
    parameter real boosted_vgs = 4.6 from (0:inf);
    parameter real threshold = 1.0 from [0:inf);
    parameter real droop_rate_low = 1e3;
    parameter real droop_rate_high = 1e3;
    parameter real droop_level = 4.5 from (0:inf);
    parameter real recharge_time = 150e-9 from (0:inf);

    // receive leg and element hold
    parameter real receive_resistance = 150.0 from (0:inf);
    parameter real pad_capacitance = 1e-12 from [0:inf);
    parameter real rx_capacitance = 0.3e-12 from [0:inf);
    parameter real hold_resistance = 2e3 from (0:inf);
    parameter real hold_level = 0.9;

    // logic controls
    parameter real logic_threshold = 0.9;
    parameter real logic_width = 0.03 from (0:inf);

    // The stored gate-source voltage lives on an internal node scaled by this capacitance. We keep it
    // small so that its currents stay near the circuit's own and inside the simulator's tolerances.
    parameter real stored_scale = 1e-12 from (0:inf);

    real on, receiving, holding;
    real level, ron, droop_rate, overdrive;

    analog begin
        on = 0.5 * (1.0 + tanh((V(boost, vss) - logic_threshold) / logic_width));
        receiving = 0.5 * (1.0 + tanh((V(receive, vss) - logic_threshold) / logic_width));
        holding = (1.0 - on) * (1.0 - receiving);
        level = 0.5 * (V(txbus, vss) + V(pad, vss));

        // The gate-source voltage that the boost capacitor gives droops while boosted and recharges in
        // between. A boosted gate has no DC level of its own, so take the operating point with boost
        // low, as the sequencer starts.
        droop_rate = droop_rate_low + (droop_rate_high - droop_rate_low) * level / droop_level;
        I(stored, vss) <+ stored_scale * ddt(V(stored, vss));
        I(stored, vss) <+ stored_scale * on * droop_rate * V(stored, vss) / boosted_vgs;
        I(stored, vss) <+ -stored_scale * (1.0 - on) * (boosted_vgs - V(stored, vss)) / recharge_time;

        // transmit switch
        ron = ron_0 + level * (ron_1 + level * (ron_2 + level * ron_3));
        overdrive = max(V(stored, vss) - threshold, 0.0) / (boosted_vgs - threshold);
        I(txbus, pad) <+ V(txbus, pad) * (on * overdrive / ron + 1.0 / off_resistance);

        // receive leg, and the hold to its bias level outside transmit and receive
        I(pad, rx) <+ V(pad, rx) * (receiving / receive_resistance + 1.0 / off_resistance);
        I(pad, vss) <+ holding * (V(pad, vss) - hold_level) / hold_resistance;
        I(pad, vss) <+ pad_capacitance * ddt(V(pad, vss));
        I(rx, vss) <+ rx_capacitance * ddt(V(rx, vss));
    end
endmodule
