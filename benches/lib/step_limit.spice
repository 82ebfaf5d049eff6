* Time-step limit through a fast event

* ngspice takes one maximum step for a whole run, and its truncation-error control alone
* misreads fast peaks: the pulse peak, where the cable ladder's top modes ring near its
* 422 MHz cutoff, and the leg's sub-ns switching at transmit entry and release. A 2.8 GHz
* sine across 1 pF on a node of its own holds the step near 0.05 ns from `start` for
* about 80 ns, or about 40 ns with decay=1.2e8.
.subckt step_limit start=0 decay=5.8e7
vpace pace 0 sin(0 1 2.8g {start} {decay})
cpace pace 0 1p
.ends step_limit
