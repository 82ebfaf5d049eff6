* Time-step limit through a transmit pulse

* ngspice takes one maximum step for a whole run, and its truncation-error control alone
* overstates the pulse peak, because the cable ladder's top modes ring near its 422 MHz cutoff.
* A 1.4 GHz sine across 1 pF on a node of its own holds the step near 0.1 ns from `start`
* for about 80 ns, through both pulse edges; it touches no other node.
.subckt step_limit start=0
vpace pace 0 sin(0 1 1.4g {start} 5.8e7)
cpace pace 0 1p
.ends step_limit
