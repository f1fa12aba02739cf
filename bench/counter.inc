* Event counter for runs that end on a count of events, not at a time. v(events) rises by about
* 1 V at each rising edge of the P1 command (S1ON, 0 to VOUT) after count_from, and the bench's
* control block ends the run with 'stop when v(events) > N - 0.1' in the Nth such edge, after the
* edge has passed half of VOUT where the measurement marks an event start. It reads node voltages
* only and loads no node of the macro. A run that reaches its end time first keeps fewer events,
* and its measurement fails on the count.
Bevents 0 events I = 1e-12 * max(ddt(v(xdut.s1on) / v(vout)), 0) * (time > {count_from} ? 1 : 0)
Cevents events 0 1p
Revents events 0 1T
