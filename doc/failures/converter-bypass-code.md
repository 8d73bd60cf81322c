# Converter code moved by device bypass

With `.option bypass=1` ngspice skips the evaluation of a device whose terminal voltages moved
less than the tolerances since the last iteration, which should spare the kit buffers that switch
once a conversion. On a three-conversion cut at tt it saved 17 % of the CPU time, and with
`xtrtol=7` a whole converter_dc run at tt saved another sixth, but the +0.05 V input came out
548 against 549 from every run without bypass. A bypassed device keeps the currents of an
earlier iteration, and the preamplifier's input pair moves by microvolts before the clock edge,
which is enough near a transition. The converter decks do not use bypass. In comparator_offset it
saved 12 % and moved an offset by one bisection step, so it was left out there as well.
