DAC layout: swapped switch gates shorted on the planted fault
=============================================================

With the planted fault that gives the MSB group's switches each other's gates, the
rebuilt DAC failed LVS with ``code5`` shorted to ``code5_b``. The switch band took for
granted that the run of heads driven by the port (the ``SN`` fingers) lies left of the
run driven by the inverter. The output line ran at the head height from the rightmost
head to the inverter, and once the fault put the port's run on the right, the output
line crossed the input run's riser.

Every run now leaves from its head nearest the inverter. The input's line stays at the
height of the cell's A pin, and an output run that lies left of the input climbs above
that line before it turns to the Y pin. The planted fault now builds a layout that
matches its patched netlist, as the channel's fault needs, and the drawing as meant is
unchanged in its devices and nets.
