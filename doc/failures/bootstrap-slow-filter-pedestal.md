# Bootstrap pedestal stepping with a slow sample filter

A 40 kOhm and 100 fF filter on sample (about 4 ns) brought pair_max_v at fast to 1.9514 V. Over 10 seeds at fast, 3 reached 1.962 to 1.968 V, and a scratch deck sampling DC levels at slow showed a pedestal of -0.53 and -0.56 mV at 0.25 and 0.425 V but -0.06 mV from 0.775 V up, a 0.5 mV step in the transfer.

On the slow falling edge xrelease and xkick conducted together. At fast their current charged bottom, and with it gate, by up to 0.1 V above an out at 0. At slow the local inverter reset bottom before control had risen, so xkick held control on the falling bottom plate, the switch stayed on for about 5 ns, and xbottom_in drew up to 4.6 mV out of in through the 1 kOhm source. Whether the switch opened inside that dip depended on the input level.

A wider inverter PMOS fixed the seeds but not the step, and a stronger xrelease raised pair_max_v to 2.08 V. The filter is now 15 kOhm and 100 fF (about 1.5 ns). The pedestal varies by at most 0.11 mV between the two sides at slow, and pair_max_v at fast stays between 1.9534 and 1.9536 V over 10 seeds.
