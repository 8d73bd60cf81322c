# d_cosim stalls on a 39-bit output port

With the trim outputs added, the logic's d_cosim wrapper had 39 outputs. The first comparator
clock never came in the transistor calibration bench, and ngspice ran for minutes without
passing the falling edge of cycle 3. A bare deck with the wrapper, ideal sources and no analog
block stalled the same way. The same deck with the output port cut to 32 bits ran in 0.4 s,
and with 33 bits it stalled again, so Icarus behind d_cosim does not take an output port wider
than 32 bits. A second d_cosim instance for the data pins was no way out: ngspice refused it
with "This VVP simulation has already run and can not be reused", since one ngspice process
hosts one Icarus simulation.

Fix: the wrapper has two output ports, the 28 analog controls with the trim and the 10 data bits
with valid, and d_cosim takes them in order as one output vector of 39 nodes. A bare deck with
both ports ran 62 us in 2.6 s with the search, valid and data where they belong.
