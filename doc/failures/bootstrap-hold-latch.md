# Bootstrap gate stuck halfway in hold

In the first cut, control was pulled back to top in hold only by a PMOS gated by the sampling gate. bootstrap_stress at tt printed droop_mv 972 and vdd_current_ua 19. After a normal track the gate stayed at 0.65 V and top at 1.1 V through the whole hold, so the sampling device stayed partly on and the held value ran off.

xfollow, whose gate is the sampling gate, kept control on the grounded bottom plate, so xgate_on stayed on and fed the gate from top against the discharge path. The PMOS on control needed the gate low to turn on, and the state held itself.

An nfet_01v8 from vdd to control, gated by sample_n, broke the loop at tt. The same state came back at slow and 1.4 V (droop_mv 134, pedestal_mv 416, vdd_current_ua 0.71) with a 0.42/0.15 PMOS release against xfollow at 0.42/1, because at ss and 0 C the PMOS was no stronger than the NMOS. xrelease is now a 0.5/0.15 pfet_01v8 gated by sample and xfollow is 0.42/2. The bench then holds at slow down to 1.25 V.
